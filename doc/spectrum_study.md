# Output spectrum study

## The design

The output chain is `pg_ring` → `pg_buffer` → `pg_filter` → `out`, into 50 Ω with 150 fF of pad. The ring's monitor `mon` drives two inverters, `b1` and then `b2`, into a tristate last stage (the first inverter is now drawn inside `pg_ring`, where its output is named `monb`, see `doc/ring_study.md`) that drives `bo` only while `start` is high and `cal` is low. Outside a burst a return switch holds `bo` at the mid-rail node `mid`. A twin-T notch and a second-order RC high-pass take `bo` to `out`.

The stage was chosen on the chain of `benches/study/chain.py` with the extracted netlists of `pg_ring`, `pg_glitch`, `pg_bank` and `pg_start` from `signoff extract`, so that every candidate is judged on the bursts that the drawn cells make (R20). The buffer and filter are the schematics that `make views` writes. The run that judges the design is

    python3 benches/study/chain.py s8_final build/spice/pg_buffer.spice 'LADDER' 8 --cells build/extracted --trim --cal --cores 2,3,4,5,6,7

with the ladder of the filter below. It trims `vctrl` in `cal` mode on those cells (0.7043 V, 0.5707 V and 0.8039 V for 5.010, 5.002 and 4.988 GHz at `tt`, `ss` and `ff`), runs 8 periods at each code and judges the last.

| Row | Limit | `tt` | `ss` | `ff` |
|---|---|---|---|---|
| `psd_mask` | at least 0 dB | 2.91 dB (code 1, 1.0 GHz) | 2.11 dB (code 0, 1.6 GHz) | 1.24 dB (code 3, 1.0 GHz) |
| `psd_peak` | at least −50 dBm/MHz | −45.77 | −45.70 | −48.19 |
| `bw10` | at least 500 MHz | 1,442 MHz | 1,101 MHz | 1,958 MHz |
| `energy` | at most 10 pJ | 6.45 pJ | 7.66 pJ | 6.09 pJ |
| `pulse_settled` (project) | at most 1 % | 0.12 % | 0.32 % | 0.04 % |
| `cal_mask` (project) | at least 0 dB | 31.76 dB (15.0 GHz) | 29.59 dB (15.0 GHz) | 34.30 dB (15.0 GHz) |
| balance, largest over the codes | | −173 ps·V | −356 ps·V | −75 ps·V |

Both binding rows are met at every corner with at least 1 dB of mask margin and a peak above −49 dBm/MHz, which were the aims, and the filter holds 1.47 pF of MIM. The peak comes from code 3 at every corner.

The table above was made with a tie ring around every logic array. With one tie ring a row in `pg_glitch` and `pg_start` (`doc/glitch.md`, "Layout"), the same command, run with `--cores 1,2,3`, printed the following. It trimmed to the same `vctrl` at every corner, and a rerun on the earlier cells gave the table above again, within 0.01 dB and 0.01 pJ.

| Row | Limit | `tt` | `ss` | `ff` |
|---|---|---|---|---|
| `psd_mask` | at least 0 dB | 2.75 dB (code 0, 1.0 GHz) | 1.99 dB (code 0, 1.6 GHz) | 0.86 dB (code 3, 1.0 GHz) |
| `psd_peak` | at least −50 dBm/MHz | −45.78 | −45.77 | −48.21 |
| `bw10` | at least 500 MHz | 1,441 MHz | 1,110 MHz | 1,961 MHz |
| `energy` | at most 10 pJ | 6.45 pJ | 7.74 pJ | 6.14 pJ |
| `pulse_settled` (project) | at most 1 % | 0.13 % | 0.32 % | 0.04 % |
| `cal_mask` (project) | at least 0 dB | 31.75 dB (15.0 GHz) | 29.59 dB (15.0 GHz) | 34.28 dB (15.0 GHz) |
| balance, largest over the codes | | −175 ps·V | −357 ps·V | −76 ps·V |

Every binding row still holds, but the mask margin at `ff` is 0.86 dB, which misses the 1 dB aim by 0.14 dB. Code 3's `start` pulse at `ff` is as wide as before (774.6 against 774.5 ps), and code 0's is 11.3 ps wider (211.8 against 200.5 ps). The filter was not searched again for the new cells.

### With the first stage in the ring

The first buffer stage has since moved into `pg_ring` (`doc/ring_study.md`, "The first buffer stage in the ring", attempt 15), and `pg_buffer` starts from `monb`. On the extracted cells of that commit, with one tie ring a logic row, `python3 benches/study/chain.py s8_ring_stage build/spice/pg_buffer.spice 'LADDER' 8 --cells build/extracted --trim --cal --cores 0,1,2,3,6,7` printed the following. It trimmed to 0.7078, 0.5871 and 0.8062 V.

| Row | Limit | `tt` | `ss` | `ff` |
|---|---|---|---|---|
| `psd_mask` | at least 0 dB | −2.32 dB (code 1, 1.0 GHz) | −1.41 dB (code 0, 1.6 GHz) | −2.71 dB (code 3, 1.0 GHz) |
| `psd_peak` | at least −50 dBm/MHz | −47.97 | −51.99 | −49.41 |
| `bw10` | at least 500 MHz | 1,479 MHz | 1,019 MHz | 2,100 MHz |
| `energy` | at most 10 pJ | 6.56 pJ | 7.57 pJ | 6.17 pJ |
| `cal_mask` (project) | at least 0 dB | 32.50 dB | 30.39 dB | 35.05 dB |
| balance, largest over the codes | | −289 ps·V | −482 ps·V | −142 ps·V |

`psd_mask` is missed at every corner and `psd_peak` at `ss`. The `start` widths are within 6 ps of the run before the move, and the trims within 17 mV, so the bursts are as long as before. What changed is the duty on `bo`. The balance at code 3 went from −175, −357 and −76 ps·V to −289, −482 and −142 ps·V, and at `tt` `mid` fell from 0.546 V to 0.504 V and the swing of `bo` from 0.62 V to 0.54 V. The drawn first stage drives 3.9 fF of wiring on `monb` and pulls up through its header and a Metal5 strap, so `monb` rises later than on the schematic and `bo` is held low longer. This is the duty sensitivity that the choice of the stage had found.

A sweep of the first stage's PMOS and the second stage's PMOS, at 4 periods with `vctrl` fixed at those trims (`--vctrl tt=0.7078,ss=0.5871,ff=0.8062`), gave the figures below. Each first-stage width was drawn and extracted in `pg_ring` on its own. Margin is the least over the codes, in dB.

| First stage PMOS | Second stage PMOS | `tt` | `ss` | `ff` | Balance, largest (ps·V) | f0 at `ss` |
|---|---|---|---|---|---|---|
| 1.8 µm (as drawn) | 4 µm | −2.42 | −1.52 | −2.71 | −503 | 5.632 GHz |
| 1.8 µm | 3.2 µm | 0.09 | −0.18 | −2.66 | −414 | |
| 1.8 µm, second stage NMOS 2.6 µm | 4 µm | −0.86 | −1.24 | −3.33 | −451 | |
| 2.4 µm | 4 µm | 0.43 | 0.52 | −1.26 | −211 | 5.628 GHz |
| 2.4 µm | 3.2 µm | −0.94 | −0.50 | −2.15 | +157 | |
| 3.0 µm | 4 µm | −0.33 | −0.80 | −1.14 | +225 | 5.624 GHz |
| 3.0 µm | 3.2 µm | −1.81 | −0.41 | −2.58 | +352 | |
| 3.6 µm | 4 µm | −1.23 | −0.77 | −1.58 | +354 | 5.620 GHz |

A wider first-stage PMOS restores part of the margin, and 2.4 µm is the best of these at `tt` and `ss`, but no point meets the mask at `ff`, where code 3 puts its worst line at 1.0 GHz even with the balance within 60 ps·V of zero. So the duty is not the whole loss, and the ring's changes in the same work (the start switch, the stage-1 feedback switch in stage 3's array, the denser straps) are not separated from it yet. The drawn stage stays at 1.8 µm, as the ring study characterised it, and the miss is listed in `signoff/pending`. It is the first thing for the buffer's layout to mend, with the extracted buffer and filter in the chain.

### With the buffer and filter drawn

`pg_buffer` and `pg_filter` are drawn (`doc/output.md`), and the chain now runs on every drawn cell: the upstream cells, the buffer and the filter as `signoff extract` writes them. The command of the kept design is

    python3 benches/study/chain.py s8_drawn build/extracted/pg_buffer.spice 'LADDER' 8 --cells build/extracted --filter build/extracted/pg_filter.spice --trim --cal --cores 2,3,4,5,6,7

It trimmed to 0.7078, 0.5824 and 0.8051 V (4.986, 5.001 and 5.011 GHz) and printed the following.

| Row | Limit | `tt` | `ss` | `ff` |
|---|---|---|---|---|
| `psd_mask` | at least 0 dB | 4.04 dB (code 3, 1.0 GHz) | 3.76 dB (code 3, 1.0 GHz) | 5.26 dB (code 3, 1.0 GHz) |
| `psd_peak` | at least −50 dBm/MHz | −47.17 | −46.23 | −50.02 |
| `bw10` | at least 500 MHz | 1,503 MHz | 1,231 MHz | 2,094 MHz |
| `energy` | at most 10 pJ | 6.86 pJ | 8.23 pJ | 6.54 pJ |
| `pulse_settled` (project) | at most 1 % | 0.10 % | 0.29 % | 0.03 % |
| `cal_mask` (project) | at least 0 dB | 26.91 dB (15.0 GHz) | 24.99 dB (15.0 GHz) | 29.31 dB (15.0 GHz) |
| balance, largest over the codes | | −79 ps·V | −231 ps·V | −37 ps·V |

The mask is met by at least 3.76 dB at every corner, and `psd_peak` at `tt` and `ss`. At `ff` the highest line is 0.02 dB under the limit, and that miss is listed in `signoff/pending`. The rows are judged again on the extracted top cell, whose wiring between the blocks is not in this run.

The drawn buffer and filter first cost far more. The runs below took the sizes of the design above step by step. Runs named `p4` ran 4 periods with `vctrl` held at 0.7078, 0.5871 and 0.8062 V, the others 8 periods. Margin and peak are the least and the highest line over the codes at each corner, in dB and dBm/MHz.

| Run | First stage (in `pg_ring`) | Second stage | Buffer | Filter | Margin `tt`, `ss`, `ff` | Peak `tt`, `ss`, `ff` |
|---|---|---|---|---|---|---|
| `s8_buffer_sch` | 1.2/1.8 µm | 2/4 µm | schematic of the drawn buffer | ladder, R = 660.7 Ω | −2.39, −1.55, −2.84 | −47.99, −52.00, −49.48 |
| `s8_buffer_drawn` | 1.2/1.8 µm | 2/4 µm | extracted, second stage in the middle of the row | ladder | −4.70, −1.68, −5.82 | −59.86, −64.48, −55.82 |
| `s8_drawn2` | 1.2/1.8 µm | 2/4 µm | extracted, second stage at the ring's side | extracted | −2.68, −4.09, −4.28 | −56.70, −63.24, −54.33 |
| `p4_candA` | 1.2/1.8 µm | 4/8 µm | extracted | extracted | −3.27, −4.51, −5.66 | −60.11, −64.51, −55.83 |
| `p4_candB` | 1.2/2.4 µm | 4/8 µm | extracted | extracted | −3.81, −4.29, −6.54 | −50.77, −52.71, −52.40 |
| `p4_candC` | 1.2/2.4 µm | 6/12 µm | extracted | extracted | −3.32, −4.54, −7.67 | −51.93, −55.07, −53.55 |
| `p4_candD` | 2.4/3.6 µm | 4/8 µm | extracted | extracted | −0.52, −3.41, −0.56 | −50.11, −56.65, −50.76 |
| `p4_candE` | 2.4/4.8 µm | 4/8 µm | extracted | extracted | 4.96, −1.06, 3.98 | −46.90, −47.08, −49.45 |
| `p4_candF` | 2.4/6.0 µm | 4/8 µm | extracted | extracted | 5.04, −0.68, 5.08 | −46.68, −45.64, −49.38 |
| `s8_drawn` | 2.4/6.0 µm, two fingers | 4/8 µm | extracted | extracted, R = 580 Ω | 4.04, 3.76, 5.26 | −47.17, −46.23, −50.02 |

Moving the dummies of the last stage's stacks off `sn` and `sp` onto the rails changed nothing (`s8_buffer_sch` against the run before the layout). The wiring did. A transient of the extracted buffer alone at `tt`, driven on `monb` by a 5 GHz square with 30 ps edges into the ladder, 50 Ω and 150 fF (a one-off deck, not kept), gave 29.9 mV peak to peak on `out` against 40.7 mV for its schematic. Removing the wiring capacitors of one net at a time gave 37.6 mV for `b2`, 33.5 mV for `bo`, 30.9 mV for `monb` and 30.4 mV for `sn` and `sp` together, and removing all of them 40.7 mV. Shorting every wire resistor gave 33.3 mV. So the 11.9 fF on `b2` slowed the 2/4 µm second stage, and the 1.2/1.8 µm first stage, which pulls up through its `cal` header, was slowed in turn by the 4/8 µm stage that mends `b2`. Only both together (`p4_candE`, `p4_candF`) brought back the peak and most of the mask margin.

The last loss was the drawn filter's. `p4_candE` with the ideal ladder in place of the extracted filter gave 1.58 dB at `ss` code 0 (1.6 GHz) against −1.06 dB. AC runs of the extracted filter alone, from 30 Ω into 50 Ω and 150 fF, put its notch at 1.35 GHz at `tt` instead of 1.45 GHz and its line at 1.6 GHz 2.5 dB higher at `ss`. With the notch's R lowered to 580 Ω the extracted filter is within 1 dB of the ideal one at 1.0 GHz and 1.6 GHz at `ss`, and the mask's worst line moved to 1.0 GHz at every corner. The first stage was drawn with two fingers of 1.2/3 µm, because four fingers put `pg_ring` at 2,019 µm², over its 2,000 µm².

With these sizes, `signoff sim signoff/uwb_pg.toml pulse --corner tt,ss,ff --samples 0 -j 2` on the schematic of `uwb_pg` prints a mask margin of 6.73, 4.93 and 7.28 dB, a peak of −48.32, −46.23 and −51.26 dBm/MHz, `bw10` of 2,080, 1,639 and 2,791 MHz, 5.04, 5.76 and 5.13 pJ, a burst offset of 0.53 %, 1.78 % and 2.30 % and a `cal` margin of 26.06, 23.89 and 28.99 dB at `tt`, `ss` and `ff`.

These schematic runs came before the top cell was drawn. The `pulse` bench now runs on the extracted `uwb_pg`, and its figures are in `doc/top.md`, "Pulse rows". On the schematic of `uwb_pg` the glitch cells give shorter bursts than the drawn ones. Before the buffer and filter were drawn, `signoff sim signoff/uwb_pg.toml pulse --corner tt,ss,ff --samples 0` printed the following with the 1.2/1.8 µm first stage.

| Row | `tt` | `ss` | `ff` |
|---|---|---|---|
| `psd_mask` | 3.16 dB (code 2, 1.0 GHz) | 6.22 dB (code 2, 1.6 GHz) | 1.91 dB (code 1, 1.0 GHz) |
| `psd_peak` | −48.79 | −47.65 | −51.35 |
| `bw10` | 2,093 MHz | 1,639 MHz | 2,854 MHz |
| `energy` | 4.74 pJ | 5.37 pJ | 4.86 pJ |
| `pulse_settled` | 0.06 % | 0.26 % | 0.04 % |
| `burst_offset` | 0.33 % | 1.73 % | 2.43 % |
| `cal_mask` | 32.29 dB | 30.11 dB | 35.04 dB |
| balance, largest magnitude | 89 ps·V | 196 ps·V | 63 ps·V |

With the first stage drawn in `pg_ring` (attempt 15 of the ring study) the same command prints a mask margin of 2.97, 6.22 and 2.07 dB, a peak of −48.81, −47.66 and −51.39 dBm/MHz, `bw10` of 2,102, 1,640 and 2,860 MHz, 4.77, 5.40 and 4.90 pJ, a burst offset of 0.39 %, 1.59 % and 2.56 % and a `cal` margin of 33.29, 31.01 and 36.12 dB at `tt`, `ss` and `ff` (the three signed-off corners of `signoff sim signoff/crossings.toml pulse`, `doc/crossings.md`). The two disagree on `psd_peak` at `ff`, which the schematic misses by 1.35 dB because the schematic glitch cells give shorter bursts than the drawn ones. The chain on the drawn cells decides the design, and `psd_peak/schematic` stays in `signoff/pending` until `uwb_pg` is drawn and the bench runs on its extraction.

### Buffer

All transistors are `sg13_lv` devices with l = 0.13 µm. Each array of the drawn `pg_buffer` has a dummy finger at each end, on `vdd`, `vss`, `mid` or `calb`. The sizes of the first two stages and the notch's R are those of the drawn chain ("With the buffer and filter drawn"), and the layout is in `doc/output.md`.

| Part | Devices | Function |
|---|---|---|
| First stage | inverter `mon` → `b1`, NMOS 2.4 µm and PMOS 6 µm, two fingers each, drawn in `pg_ring` | the ring's only load in the buffer |
| Cal cut | a 20 µm PMOS header in the first stage's pull-up and a 0.5 µm NMOS that holds `b1` low, both gated by `cal` | `b1` and `b2` stay still in `cal` mode |
| Second stage | inverter `b1` → `b2`, NMOS 4 µm and PMOS 8 µm, four fingers each | fast edges into the last stage |
| Enable | `calb` from a 0.5/1 µm inverter, `enb` = NAND(`start`, `calb`) with 8 µm NMOS in series and an 8 µm PMOS on `start`, `en` from a 4/8 µm inverter | the last stage drives only in a burst, never in `cal` mode (R18) |
| Last stage | tristate inverter `b2` → `bo`, NMOS 8 µm and PMOS 16 µm with stacked enable devices of the same size | drives the filter while enabled |
| Return switch | transmission gate `bo` – `mid`, NMOS 8 µm (gate `enb`), PMOS 16 µm (gate `en`) | holds `bo` at `mid` outside the burst |
| Mid-rail source | two `rppd` (w = 0.5 µm, l = 23 µm) from `vdd` to `mid` and `mid` to `vss`, one 36 µm × 36 µm `cap_cmim` on `mid` | about 6 kΩ Thevenin, 1.9 pF |

### Filter

| Element | Value | Drawn as |
|---|---|---|
| Twin-T notch | R = 580 Ω (660.7 Ω in the study's ideal ladder), C = 165.2 fF, centre 1.46 GHz at `tt` as drawn | `rppd` 1 µm wide, `cap_cmim` squares |
| First series capacitor | 340.0 fF | 15.06 µm square |
| Shunt resistor | 244.6 Ω | `rppd` 1 µm × 0.67 µm |
| Second series capacitor, to `out` | 468.6 fF | 17.68 µm square |

The filter holds 1.47 pF of MIM, the notch's four C included, against 6.67 pF in the earlier point.

## The balanced output stage

### The balance figure

The balance is the area of `bo` − `mid` over the last period, in ps·V, which the return switch holds at zero outside the burst. A positive figure means that `bo` sits above `mid`. `pulse` prints it for each code (`balance0_psv` to `balance3_psv`) and the largest magnitude (`balance_psv`), and the chain prints it for every run. Its tests compare it with the closed-form area of a PWL square wave of 56 % duty (4 cycles of 200 ps, ±0.3 V about 0.6 V, 0.3 V × 800 ps × 0.12 = 28.8 ps·V) and of its mirror at 44 % (`tests/test_pulsemeas.py`).

### Points on the drawn cells

Every point below ran with `--cells build/extracted` at 4 periods of 10 ns and `vctrl` fixed at the trims of `x_today` (0.7043 V, 0.5707 V and 0.8027 V), except `x_today` itself (8 periods, `--trim`) and `s8_final`. The window is the margin plus the peak's excess over −50 dBm/MHz at that corner. A margin of 8.70 dB less the peak's excess means that the in-band line itself binds, so that window is then 8.70 dB. Balance is given for codes 0 to 3 in ps·V. Periodic errors of the 4-period runs reach 2.4 %, so these points rank candidates, and the chosen point was run again at 8 periods.

| Point | Buffer | Filter | Window `tt` / `ss` / `ff` (dB) | Least margin (dB) | Least peak (dBm/MHz) | Balance at `ss` | Energy at `ss` (pJ) |
|---|---|---|---|---|---|---|---|
| `x_today` | earlier buffer (1/2 µm first stage, enable from `start`) | earlier 6.67 pF | 4.16 / 0.77 / −2.38 | −1.35 | −51.04 | +38 / −67 / −216 / −312 | 7.33 |
| `s4_g10` | one inverter 1.0/2.0 µm, NAND enable | earlier | 3.26 / −0.47 / −2.96 | −2.89 | −50.58 | +81 / +8 / −175 / −266 | 7.35 |
| `s4_g11` | one inverter 1.1/1.9 µm | earlier | 7.66 / 1.71 / −0.05 | −1.37 | −49.41 | +116 / +147 / +39 / +52 | 7.37 |
| `s4_g115` | one inverter 1.15/1.85 µm | earlier | 7.47 / 2.94 / 1.38 | 0.07 | −49.13 | +130 / +197 / +178 / +236 | 7.38 |
| `s4_g12` | one inverter 1.2/1.8 µm | earlier | 6.55 / 2.49 / 2.70 | 0.16 | −49.08 | +142 / +234 / +277 / +354 | 7.37 |
| `s4_g14` | one inverter 1.4/1.6 µm | earlier | 1.29 / −4.79 / −1.06 | −2.57 | −52.22 | +173 / +313 / +428 / +538 | 7.31 |
| `s4_t10_2` | 1.0/2.0 µm, then 2/4 µm | earlier | 8.70 / 1.26 / 7.14 | −5.56 | −46.79 | −114 / −90 / +36 / +74 | 7.72 |
| `s4_t10_3` | 1.0/2.0 µm, then 3/6 µm | earlier | 8.70 / −0.55 / 5.01 | −7.29 | −46.55 | −141 / −132 / +19 / +92 | 7.78 |
| `s4_t12_2` | 1.2/1.8 µm, then 2/4 µm | earlier | 8.70 / 5.61 / 8.70 | −1.47 | −46.48 | −143 / −209 / −265 / −294 | 7.70 |
| `s4_t12_f5` | as `s4_t12_2` | fifth order by the line model, 2.98 pF | 8.70 / 6.99 / 8.66 | 1.75 | −48.70 | −143 / −213 / −271 / −299 | 7.68 |
| `s4_t12_f2` | as `s4_t12_2` | second order by the line model, 1.44 pF | 8.70 / 7.89 / 4.99 | 2.02 | −47.81 | −142 / −202 / −256 / −288 | 7.71 |
| `s4_t12p20_f2` | as `s4_t12_2`, last-stage PMOS 20 µm | 1.44 pF | 8.70 / 7.92 / 3.06 | 0.70 | −47.64 | −140 / −194 / −227 / −250 | 7.74 |
| `s4_t12n6_f2` | as `s4_t12_2`, last-stage NMOS 6 µm | 1.44 pF | 8.70 / 8.28 / 3.74 | 2.42 | −48.69 | −116 / −148 / −154 / −171 | 7.67 |
| `s4_t11_f2` | 1.1/1.9 µm, then 2/4 µm | 1.44 pF | 8.70 / 6.38 / 4.43 | 0.13 | −47.86 | −130 / −159 / −150 / −158 | 7.74 |
| `s4_nor_f2` | second stage NOR(`b1`, `enb`) | 1.44 pF | 4.32 / 2.67 / −0.11 | −1.26 | −49.41 | +86 / +26 / −70 / −149 | 7.72 |
| `s4_nor6_f2` | as `s4_nor_f2`, last-stage NMOS 6 µm | 1.44 pF | 4.58 / 3.82 / −1.74 | −1.14 | −50.60 | +99 / +80 / +24 / −63 | 7.67 |
| `s4_nand_f2` | second stage NAND(`b1`, `en`), 4 µm NMOS pair | 1.44 pF | 6.95 / 4.65 / 0.66 | −1.30 | −48.04 | −136 / −166 / −138 / −132 | 7.76 |
| `s4_nand3_f2` | as `s4_nand_f2`, 3 µm NMOS pair | 1.44 pF | 7.60 / 4.98 / 1.99 | 0.36 | −48.39 | −150 / −230 / −305 / −352 | 7.66 |
| `s4_cn4_f2` | second stage NAND(`b1`, `calb`), 4 µm NMOS pair | 1.44 pF | 6.67 / 4.43 / 0.98 | −1.49 | −48.08 | −144 / −176 / −155 / −137 | 7.75 |
| `s4_cn5_f2` | as `s4_cn4_f2`, 5 µm NMOS pair | 1.44 pF | 3.86 / 2.28 / −1.24 | −3.06 | −48.52 | −140 / −134 / −7 / +67 | 7.76 |
| `s4_cnor_f2` | second stage NOR(`b1`, `cal`) | 1.44 pF | 0.83 / −4.33 / −2.72 | −3.93 | −50.40 | −180 / −306 / −418 / −496 | 7.51 |
| `s4_sw_f2` | as `s4_t12_2`, enable devices at `bo` and input devices at the rails | 1.44 pF | 7.08 / 3.84 / 0.11 | −1.05 | −48.84 | −155 / −242 / −298 / −342 | 7.75 |
| `s4_h_f2` | as `s4_t12_2`, 6 µm `cal` header on the first stage | 1.44 pF | 2.80 / −2.87 / 0.35 | −2.66 | −50.21 | −171 / −292 / −405 / −490 | 7.49 |
| `s4_h20_f2` | as `s4_t12_2`, 20 µm `cal` header on the first stage | 1.44 pF | 8.26 / 4.26 / 3.80 | −0.21 | −47.95 | −155 / −242 / −326 / −377 | 7.64 |
| `s4_seg` | segmented, `buffer_s` | notch and 0.261 pF | −0.01 / −4.22 / 0.84 | −6.96 | −47.36 | +318 / +415 / +502 / +573 | 10.22 |
| `s8_final` | generated `pg_buffer` (`s4_h20_f2` with dummies) | 1.47 pF of the design, 8 periods, trimmed | 7.14 / 6.40 / 3.05 | 1.24 | −48.19 | −150 / −231 / −311 / −356 | 7.66 |

The buffers of these points are `build/study/cand/` files that differ from `views/pg_buffer.spice` of the earlier point only in the parts named. Those of `buffer_s` and `buffer_t` (the chosen stage without dummies) are kept in `benches/study/candidates/`. The ladders of `s4_t12_f5` and `s4_t12_f2` came from `benches/study/filter_search.py` on the lines of `s4_t12_2`, and the filter of the design from the same search on the lines of `s4_h20_f2` (2,500 points, seed 2, at most 3 pF), which predicted 1.66 dB and −48.41 dBm/MHz where the chain found 1.24 dB and −48.19 dBm/MHz.

### What the points show

The first stage alone can't balance the burst. With one inverter of 3 µm driving 24 µm of last-stage gates, `b1` has slow edges and the balance swings from −312 ps·V to +538 ps·V at `ss` code 3 as the NMOS goes from 1.0 µm to 1.4 µm. The corners want different ratios (about 1.13 µm at `tt`, 1.09 µm at `ss` and 1.15 µm at `ff` by interpolation), and the best of them (`s4_g12`) meets both rows by 0.16 dB and 0.92 dB only.

A second inverter of 2/4 µm between `b1` and the last stage gives the last stage sharp edges. The peak rises by 3 dB to 4 dB at every corner, and the window at `ss` rises from 2.49 dB to 5.61 dB on the same filter. The strong stage puts the in-band line within 3 dB of its own −41.3 dBm/MHz limit at `tt` and `ff`, so the filter can then trade in-band loss for low-band rejection. The line model, run on the lines of `s4_t12_2`, found a second-order filter of 1.44 pF that the chain confirmed at 2.02 dB and −47.81 dBm/MHz (`s4_t12_f2`), where the fifth-order filter of 6.67 pF had missed the mask at `ss`.

The area balance does not rank the points by itself. `s4_g11` has the smallest balance of the single-inverter points and the worst window at `ff`, and the chosen stage has −356 ps·V at `ss` code 3 with a 6.40 dB window. The offset comes from the loaded last stage, whose pull-down wins against the filter's low input impedance at 5 GHz. In `s4_t12_2` at `ss` code 3, `bo` swings from 0.40 V below `mid` to 0.13 V above it through the burst. A step of the mean over a burst of about 1.3 ns puts most of its energy below about 0.8 GHz, where the mask allows −41.3 dBm/MHz, and less into the 0.96 GHz to 1.61 GHz band that binds. Stronger PMOS or weaker NMOS in the last stage lowered the balance but lost margin at `ff` (`s4_t12p20_f2`, `s4_t12n6_f2`), so the last stage stays at 8/16 µm.

### Cal mode

With `cal` held high the ring runs continuously at the trim. In the earlier point `start` enabled the last stage in `cal` mode. Gating the enable with `cal` is not enough: in `s4_t12_f2` the off last stage still carried `b2`'s 5 GHz edges onto `bo` through its input devices, and the chain's `cal`-mode run (`--cal`) gave −1.44 dB, 0.05 dB and −4.36 dB at `tt`, `ss` and `ff`, at the third harmonic near 15 GHz and at the fundamental at `ss`. Four ways of stopping the drive were tried, each with its bursts on the chain: gating the second stage with `enb` (NOR) or `en` (NAND), gating it with `cal` (NAND or NOR), turning the last stage's stacks round, and cutting the first stage's pull-up with a `cal` header while a small NMOS holds `b1` low. Each of them that was run in `cal` mode (all but the NOR with `cal` and the 3 µm NAND) lifts the margin to 9.1 dB or more at every corner, and every one costs burst window. The 20 µm header costs least (`s4_h20_f2` against `s4_t12_f2`, 4.26 dB against 7.89 dB of window at `ss`), because it leaves the second stage and the last stage as they were. A 6 µm header costs about 11 dB of window at `ss`, so the first stage's pull-up must stay much stronger than the 1.8 µm PMOS itself. The design's `cal`-mode margin is 29.59 dB at least on the chain and 30.11 dB at least on the `pulse` bench.

`cal_margin_db` takes a whole number of ring cycles after 4 ns as one period of `out`, with the straight line through its ends removed. Its tests compare it with a cosine of known amplitude, A²/(2R), and with the same tone on a ramp run through ngspice (`tests/test_pulsemeas.py`).

In `cal` mode `b1` is held, so the ring carries less load than in a burst. `tune` and `ring`, which judge the ring with `cal` high, load `mon` with the stage in that state, and `startup` with the stage running. `signoff sim signoff/uwb_pg.toml tune ring startup --corner ss,tt,ff --samples 0` then gave `f0_high` 5.5136 GHz at `ss` (5.509 GHz with the earlier load) and `f0_low` 3.1248 GHz at `ff`, and the ring at the fixed `vctrl` of `ring.sp` ran at 5.0063 GHz at `tt`. The first stage has since moved into `pg_ring`, and the benches load `monb` with the second stage (`doc/ring_study.md`, "The first buffer stage in the ring"). The chain figures of this document were run before that move, with the first stage in `pg_buffer`.

### The segmented route

The segmented stage of `buffer_s` cuts the last stage into four tristate segments of weights 1:2:2:1 (NMOS 1.33/2.67/2.67/1.33 µm, PMOS twice), enables them one after another from a delay line of two 0.5/1 µm inverters a step, holds the ring's start on a `run` output until the last segment is off, and gates the return switch from the same signal. It has the single 1.2/1.8 µm first stage of `s4_g12` and the small filter of the plan (notch 1,043 Ω and 149 fF, one 0.261 pF capacitor, 0.86 pF of MIM). On the drawn cells it misses `psd_mask` at every corner (−3.30, −6.96 and −1.80 dB) and draws 10.22 pJ at `ss` code 3, over the `energy` row, because the ring runs until the last tap falls and the drawn cells' bursts are longer than the schematic ones.

The same stage ran again at `ss` for 8 periods with one supply a sub-block (`python3 benches/study/chain.py s8_seg_split benches/study/candidates/buffer_s.spice 'LADDER' 8 --cells build/extracted --vctrl ss=0.5707 --corners ss --split`). It settles within 0.45 % and draws 10.20 pJ at code 3, of which the ring takes 8.12 pJ. The ring draws 3.51 pJ even at code 0, against 1.81 pJ behind the unsegmented stage, because `run` holds it for the whole delay line after `start` falls. The least margin is −6.99 dB (code 0, 1.6 GHz) and the peak −47.39 dBm/MHz.

### The choice

Both routes were judged by the rows at every corner first. The unsegmented stage with two inverters meets `psd_mask`, `psd_peak`, `bw10`, `energy` and `pulse_settled` at `tt`, `ss` and `ff` on the drawn cells. The segmented stage misses `psd_mask` at every corner and `energy` at `ss`, so the filter's MIM and the energy did not have to decide. The segmented stage's filter is the smaller one (0.86 pF against 1.47 pF), a comparison that would have counted only between two stages that both meet the rows.

### Energy at `ss`

The budget at `ss`, the costly corner, was split on the chosen stage with the candidate netlist `buffer_t` (the generated buffer without its dummies), which carries the section comments that `--split` needs: `python3 benches/study/chain.py s8_final_split benches/study/candidates/buffer_t.spice 'LADDER' 8 --cells build/extracted --vctrl ss=0.5707 --corners ss --split`. Each figure is the charge over the last 10 ns period times VDD. Its totals agree with `s8_final` on the generated buffer to 0.01 pJ at every code.

| Sub-block at `ss` | Code 0 | Code 1 | Code 2 | Code 3 | Budget of the plan |
|---|---|---|---|---|---|
| Glitch generator, bank and start logic, with `din` | 0.49 | 0.59 | 0.66 | 0.72 pJ | 0.6 pJ |
| Ring | 1.81 | 2.76 | 4.21 | 5.49 pJ | 2.8 pJ |
| First and second stage, cal cut and enable | 0.24 | 0.29 | 0.40 | 0.46 pJ | 0.6 pJ, with the last stage |
| Last stage and return switch | 0.04 | 0.13 | 0.21 | 0.31 pJ | |
| Mid-rail source | 0.63 | 0.66 | 0.66 | 0.68 pJ | 0.8 pJ |
| Total (the limit is 10 pJ) | 3.21 | 4.43 | 6.14 | 7.66 pJ | 4.8 pJ |

The ring costs twice its line of the plan, which was set at `ff` on the schematic widths. At `ss` the drawn glitch generator gives a 1.30 ns burst at code 3, against 0.77 ns at `ff`. The return switch takes 21.4 µA out of `mid` on average at code 3, and `mid` settles at 0.46 V over that period. The total leaves 2.34 pJ of the 10 pJ row at code 3.

### Start widths on the chain

The chain measures the width of `start` in the last period of every run. On the drawn cells in `s8_final` it is 263.7, 528.6, 781.6 and 1016.9 ps at `tt`, 338.8, 689.2, 993.8 and 1304.0 ps at `ss`, and 200.5, 405.5, 598.5 and 774.6 ps at `ff`, between 1.2 ps and 33.7 ps longer than the widths of `doc/glitch.md`. The chain's `start` carries the ring's start input and the buffer's enable NAND, while the `glitch` bench loads it with a fixed 147 fF, so the two do not agree within 5 ps. The difference is listed in `signoff/pending`, and the `glitch` bench's load is to follow the buffer's input once the top cell is drawn.

### Remaining points

- `burst_offset` at `ff` is 2.43 % on the schematic (2.98 % with the earlier stage), above the project's 2 %. The ring's load is lighter in `cal` mode, when `b1` is held, than in a burst, so a trim in `cal` mode sets a ring that runs a little slower in the burst. At `ff` the burst still runs fast. Not mended in this stage.
- `psd_peak` on the schematic misses at `ff` by 1.35 dB (see above).
- The balance at `ss` code 3 is −356 ps·V and the margins over the mismatch samples have not been run. The 4-period points show that the window moves by several dB for a few tenths of a micrometre in the first or second stage, so the stage must be judged in mismatch before it is laid out.

## The earlier point

The output chain is `pg_ring` → `pg_buffer` → `pg_filter` → `out`, into 50 Ω with 150 fF of pad. The study began on the signed-off ring, glitch generator, bank and start logic of `views/`. It changed two of them on the way: the bank's MIM units grew from 4.5 µm to 6.5 µm for longer bursts, and the ring's `vv` decoupling was cut from five fingers to three so that a burst runs at the trimmed frequency (R14).

The point chosen before the balanced stage was the buffer `buffer_q` with a first stage of two fingers, and the filter of `e_N1` with its first ladder capacitor cut to 0.70 pF, built in Rust as `pg_buffer` and `pg_filter` (`crates/uwb-pg/src/output.rs`) inside the schematic of `uwb_pg`. No point of the study meets every row. The chosen one misses `psd_peak` at every corner and `psd_mask` at `ss` and `ff`. Its figures were printed by `signoff sim signoff/uwb_pg.toml pulse --corner C --samples 0` on the schematic of `uwb_pg`, with `vctrl` trimmed in `cal` mode at each corner (0.7406 V, 0.6422 V and 0.8426 V for 5.009, 5.016 and 5.010 GHz):

| Row | Limit | `tt` | `ss` | `ff` |
|---|---|---|---|---|
| `psd_mask` | at least 0 dB | 1.90 dB (code 2, 1.6 GHz) | −0.46 dB (code 2, 1.6 GHz) | −0.55 dB (code 3, 1.0 GHz) |
| `psd_peak` | at least −50 dBm/MHz | −51.90 | −51.34 | −54.44 |
| `bw10` | at least 500 MHz | 2,228 MHz | 1,496 MHz | 3,593 MHz |
| `energy` | at most 10 pJ | 4.47 pJ | 5.09 pJ | 4.59 pJ |
| `pulse_settled` (project) | at most 1 % | 0.25 % | 0.72 % | 0.23 % |
| `burst_offset` (project) | at most 2 % | 0.39 % (5.020 GHz) | 1.07 % (4.946 GHz) | 2.98 % (5.149 GHz) |

The peak is set by code 3 at every corner, and the mean of `mid` over the last period of code 3 is 0.504 V, 0.472 V and 0.539 V.

### Buffer `buffer_q` of the earlier point

All transistors are `sg13_lv` devices with l = 0.13 µm. The generated `pg_buffer` adds a dummy finger at each end of every array, and its first stage has two fingers (the candidate file has one).

| Part | Devices | Function |
|---|---|---|
| First stage | inverter `mon` → `b1`, NMOS 1 µm and PMOS 2 µm, two fingers each with `b1` the inner drain | kept small, because the ring's `f0_high` at `ss` has 0.16 % margin with this load |
| Enable | inverters `start` → `enb` → `en`, each NMOS 4 µm (2 fingers), PMOS 8 µm (4 fingers) | fast enable and disable |
| Last stage | tristate inverter `b1` → `bo`, NMOS 8 µm and PMOS 16 µm (4 fingers each) with stacked enable devices of the same size | drives the filter while `start` is high |
| Return switch | transmission gate `bo` – `mid`, NMOS 8 µm (gate `enb`), PMOS 16 µm (gate `en`) | holds `bo` at `mid` outside the burst |
| Mid-rail source | two `rppd` (w = 0.5 µm, l = 23 µm) from `vdd` to `mid` and `mid` to `vss`, one 36 µm × 36 µm `cap_cmim` on `mid` | about 12 kΩ each, 6 kΩ Thevenin, 1.9 pF |

### Filter of the earlier point

The twin-T notch sits between `bo` and the first ladder capacitor. Its centre, 1/(2πRC), is 1.18 GHz at `tt`. Capacitors are square `cap_cmim` tiles and resistors are `rppd` 1 µm wide. `output.rs` converts each value to a size in code (1.5 fF/µm², 260 Ω a square and 70 Ω for the two ends).

| Element | Value |
|---|---|
| Twin-T notch | R = 859 Ω, C = 157 fF. One branch is two resistors R in series with 2C from their junction to `vss`, the other two capacitors C in series with R/2 from their junction to `vss` |
| Series capacitors, `bo` side first | 0.70, 1.06, 1.36, 0.919, 2.0 pF |
| Shunt resistors after capacitors 1 to 4 | 513, 1,990, 2,050, 1,370 Ω |

The filter holds 6.67 pF of MIM (about 4,450 µm² before dummies and spacing), and the mid-rail capacitor another 1,300 µm². In the schematic each capacitor sits in the tiler's ring of eight dummy units of its own size, which the layout has to revisit: with those rings the filter's plates alone would cover about 40,000 µm², and the mid-rail capacitor's another 11,700 µm², against the 20,000 µm² limit. Without them the plates and the cells drawn at that time (ring 1,965 µm², glitch generator 949 µm², bank 2,233 µm², start logic 204 µm²) add up to about 11,100 µm² before the buffer and the routing.

## Running the study

You need ngspice and the kit with `PDK_ROOT` set. One chain point is

    python3 benches/study/chain.py NAME BUFFER.spice 'LADDER_JSON' PERIODS [options]

Ladder JSON is `{"series": [C1..Cn in F], "shunt": [R1..R(n-1) in ohm]}`, with an optional `"notch": {"r": ohm, "c": F}`. The script runs 12 ngspice runs (three corners, four codes), one thread each, under `build/study/chain/NAME/`. It prints each run, one line for each corner with its margin, peak, window and largest balance, and a `SUMMARY` line, and writes `build/study/chain/NAME.json` with every line and the coefficients of `bo`. The buffer's ports are joined to the chain's nets by name (`mon`, `start`, `cal`, `run`, `bo`, `mid`, `vdd`, `vss`), and a buffer with a `run` port drives the ring's start.

| Option | Effect |
|---|---|
| `--cells FOLDER` | netlists of the ring, glitch generator, bank and start logic (default `views/`). `signoff extract signoff/uwb_pg.toml pg_ring pg_glitch pg_bank pg_start` writes the drawn ones into `build/extracted/` |
| `--trim` | trims `vctrl` in `cal` mode on those cells first, by a 10-step bisection for 5 GHz |
| `--vctrl tt=V,ss=V,ff=V` | `vctrl` of each corner in place of the recorded trims |
| `--cal` | runs 12 ns with `cal` high at the trim and prints the least line margin of `out` under the mask |
| `--filter NETLIST` | puts the netlist's `pg_filter` (ports `bo out vss`), such as the extracted one, in place of the ladder's filter |
| `--cores LIST` | the CPUs to use, one ngspice run each (default 3, 4, 6 and 7) |
| `--corners LIST` | fewer corners |
| `--split` | feeds the ring, the glitch generator with the bank and start logic, the first stage with the enable, the last stage with the return switch, and the mid-rail source from separate supplies, and prints each one's energy and the average current of the return switch into `mid`. The buffer needs the section comments of the files in `benches/study/candidates/` |
| `--reuse` | measures finished runs of an unchanged deck again without simulating |

`benches/study/filter_search.py REFERENCE.json 'LADDER_JSON' --mim 3` climbs from a ladder on the lines of `bo` in a chain record, holding the filter's MIM (the notch's 4C included) under the bound, towards 1 dB of margin and −49 dBm/MHz of peak.

The tests of the model and the chain's measures need neither ngspice nor the kit:

    python3 -m unittest discover -s benches/study -p 'test_*.py'

## Chain points

Every row was printed by `python3 benches/study/chain.py NAME benches/study/candidates/BUFFER.spice 'LADDER' 3`, with the name, buffer and ladder of the row, and three periods of 10 ns. Only `e_N1_split6` (6 periods) and `m_N1_split8` (8 periods) ran longer, both with `--split`. The periodic error of a three-period run is not settled (see "Settling"). Margin, peak and bw10 are the least or highest over the four codes and three corners, as the rows define them.

| Point | Buffer | Ladder (pF; Ω) | Margin (dB) | Peak (dBm/MHz) | bw10 (MHz) | Energy (pJ) | Periodic error | Worst line |
|---|---|---|---|---|---|---|---|---|
| `c_L1` | `buffer_c` | 0.3, 0.3, 0.4, 0.5, 0.8; 300, 200, 150, 100 | −0.03 | −59.08 | 3,184 | 4.48 | 0.99 % | `ss` code 3, 1.6 GHz |
| `c_T1` | `buffer_c` | 0.15, 0.2, 0.3, 0.5, 1.0; 1,000, 500, 250, 120 | −7.46 | −56.07 | 3,268 | 4.47 | 0.95 % | `ss` code 3, 1.6 GHz |
| `oc_c` | `buffer_c` | 0.001 (`bo` nearly open) | 9.71 | −80.05 | 3,650 | 4.42 | 1.22 % | `ss` code 3, 1.6 GHz |
| `e_L1` | `buffer_e` | as `c_L1` | 2.71 | −58.48 | 2,478 | 4.54 | 17.87 % | `ss` code 3, 1.6 GHz |
| `d_L1` | `buffer_d` | as `c_L1` | −6.25 | −56.61 | 3,136 | 4.95 | 3.71 % | `ss` code 1, 1.6 GHz |
| `f_L1` | `buffer_f` | as `c_L1` | 2.71 | −58.48 | 2,479 | 4.54 | 17.89 % | `ss` code 3, 1.6 GHz |
| `g_L1` | `buffer_g` | as `c_L1` | −2.44 | −63.96 | 3,539 | 4.67 | 6.26 % | `ss` code 1, 1.6 GHz |
| `e_R1` | `buffer_e` | 0.39, 0.104, 1.7, 1.31, 0.188; 1,360, 738, 557, 375 | −4.89 | −54.00 | 2,504 | 4.53 | 16.51 % | `ss` code 3, 1.6 GHz |
| `h_L1` | `buffer_h` | as `c_L1` | 2.06 | −58.77 | 2,429 | 4.57 | 1.86 % | `ss` code 3, 1.6 GHz |
| `j_L1` | `buffer_j` | as `c_L1` | −3.07 | −58.58 | 2,475 | 4.67 | 1.82 % | `ss` code 3, 1.6 GHz |
| `k_L1` | `buffer_k` | as `c_L1` | −1.22 | −66.81 | 2,904 | 4.47 | 1.70 % | `ss` code 3, 1.6 GHz |
| `e_P5` | `buffer_e` | 0.0643, 0.292, 0.561, 0.59, 0.275; 398, 1,080, 283, 529 | −0.95 | −56.71 | 2,560 | 4.52 | 17.21 % | `ss` code 3, 1.6 GHz |
| `e_P3` | `buffer_e` | 0.687, 0.0718, 0.159; 937, 141 | 0.01 | −56.14 | 2,455 | 4.52 | 17.18 % | `ss` code 3, 1.6 GHz |
| `e_N1` | `buffer_e` | notch 859 Ω, 157 fF; 0.88, 1.06, 1.36, 0.919, 2.0; 513, 1,990, 2,050, 1,370 | 0.59 | −55.30 | 2,454 | 4.53 | 17.02 % | `ss` code 3, 1.6 GHz |
| `e_N1_split6` | `buffer_e` | as `e_N1` | 0.60 | −55.30 | 2,457 | 4.53 | 0.19 % | `ss` code 3, 1.6 GHz |
| `m_N1_split8` | `buffer_m` | as `e_N1` | 0.77 | −55.32 | 2,479 | 3.46 | 0.90 % | `ss` code 3, 1.6 GHz |
| `n_N1` | `buffer_n` | as `e_N1` | 1.89 | −58.48 | 3,696 | 3.46 | 2.93 % | `ss` code 3, 1.6 GHz |
| `p_N1` | `buffer_p` | as `e_N1` | −0.41 | −57.24 | 3,150 | 3.48 | 5.78 % | `ss` code 3, 1.6 GHz |
| `w45_m_N1` | `buffer_m` | as `e_N1`, `--cells` 4.5 µm units, 6 periods | 0.04 | −56.09 | 2,519 | 3.44 | 1.93 % | `ss` code 3, 1.6 GHz |
| `w65_m_N1` | `buffer_m` | as `e_N1`, `--cells` 6.5 µm units, 6 periods | 0.55 | −53.93 | 1,476 | 4.77 | 3.89 % | `ff` code 3, 1.0 GHz |
| `w85_m_N1` | `buffer_m` | as `e_N1`, `--cells` 8.5 µm units, 6 periods | −1.02 | −52.40 | 1,279 | 6.27 | 4.71 % | `ff` code 3, 1.0 GHz |
| `w65_m_N1_split8` | `buffer_m` | as `w65_m_N1`, 8 periods | 0.70 | −53.99 | 1,479 | 4.78 | 2.39 % | `ff` code 3, 1.0 GHz |
| `w75_m_N1_split8` | `buffer_m` | as `e_N1`, `--cells` 7.5 µm units, 8 periods | −0.45 | −52.30 | 1,255 | 5.52 | 2.56 % | `ss` code 3, 1.6 GHz |
| `w65_e_N1_split8` | `buffer_e` | as `e_N1`, `--cells` 6.5 µm units, 8 periods | −0.21 | −53.61 | 1,465 | 5.69 | 0.09 % | `ff` code 3, 1.0 GHz |
| `q_N2_split8` | `buffer_q` | as `e_N1` with the first capacitor 0.70 pF, the signed-off cells of the chosen point, 8 periods, `ff` only | 0.30 | −53.91 | 3,621 | 4.59 | 0.09 % | `ff` code 3, 1.0 GHz |

The buffers differ from `buffer_c` (last stage, stacked enable devices and return switch 8/16 µm, enable inverters 1/2 µm, divider of two 0.5 µm × 11 µm `rppd`, 26 µm × 26 µm MIM on `mid`) as follows.

| Buffer | Change |
|---|---|
| `buffer_d` | a second inverter (4/8 µm) between `b1` and a 16/32 µm last stage and return switch, enable inverters 4/8 µm. `bo` has the opposite polarity |
| `buffer_e` | enable inverters 4/8 µm |
| `buffer_f` | `buffer_e` with a 52 µm × 52 µm MIM on `mid` |
| `buffer_g` | `buffer_e` with `enb` = NOR(`start`, `b1`), so that after `start` falls the last stage stays on only until `mon` rises |
| `buffer_h` | `buffer_e` with a 16/32 µm return switch |
| `buffer_j` | `buffer_e` with a 14.1 µm × 14.1 µm MIM (0.3 pF) precharged to `vdd` during the burst and joined to `bo` and `mid` at the return |
| `buffer_k` | `buffer_e` with the enable set by the first rise of `b1` after `start` rises, held by a keeper and cleared by `start` falling |
| `buffer_m` | `buffer_e` with a 12.5 kΩ divider (two 0.5 µm × 48 µm `rppd`) and a 36 µm × 36 µm MIM on `mid` |
| `buffer_n` | `buffer_m` with `enb` = NAND(`start`, `start` delayed by four 0.5/1 µm inverters), so that the last stage turns on late and off at once |
| `buffer_p` | as `buffer_n` with two delay inverters |
| `buffer_q` | `buffer_m` with a 6 kΩ divider (two 0.5 µm × 23 µm `rppd`), the buffer of the chosen point |

## What binds

The binding line is 1.6 GHz, the top line of the −75.3 dBm/MHz band, at `ss` on code 3 (code 1 in some points), while the peak is set by `ff`. What matters is the window, the mask margin plus the peak's excess over −50 dBm/MHz, because a change of drive strength or a flat change of filter loss moves both by the same amount with opposite sign. `c_L1` has a window of −9.1 dB and `m_N1` −4.6 dB.

The bursts are too short for a clean spectrum. Code 1 at `ss` is about one and a half periods, and even code 3 is about three. A burst that starts with one level and ends with the same level carries one extra half-period, so its mean level moves, and the phase at which `start` falls is different for every code and corner. The open-circuit `bo` of the chain (`oc_c`) already has the 1.6 GHz line within 2.5 dB of the 5 GHz line on codes 1 to 3 at `ss`, and above it on codes 1 and 3 (at code 3, −20.8 against −23.3 dBm equivalent). The same widths driven from an ideal `start` with 20 ps edges (the recorded bursts of `benches/study/bursts.py`) give 15.4 dB between the two lines at `ss` code 3, because `start` from `pg_start` rises and falls over about 140 ps at `ss`, and the slow enable of `buffer_c` kept the last stage driving for about 200 ps after `start` fell, after which `bo` took another 300 ps to return to `mid`. Fast enable inverters (`buffer_e`) cut that tail and gained 3.3 dB of window, the largest single gain of the study.

The last stage of `buffer_c` and `buffer_e` behaves as a source of about 500 Ω into a ladder whose input impedance falls to about 100 Ω near 5 GHz. The ladder's first section then sees a current rather than a voltage, `bo` swings only 0.3 V to 0.6 V, and the high-pass loses much of its selectivity at the input. A stronger driver (`buffer_d`) swings `bo` further but drives the unbalanced burst into the ladder at full amplitude, and its window is 7.1 dB below that of `buffer_e` on the same ladder.

Per corner, the window of `m_N1` is +1.3 dB at `tt` (margin 4.7 dB, peak −53.4 dBm/MHz), −2.8 dB at `ss` (0.8 dB, −53.5) and +4.9 dB at `ff` (10.2 dB, −55.3). The RC values move by ±10 % and the burst changes with the corner, so the least margin (`ss`) and the least peak (`ff`) fall on different corners, which costs 1.8 dB on top of the window at `ss`.

## Attempts

Each attempt below is a different circuit or filter structure. Every one falls short of `psd_peak` at the margin it reaches.

| Attempt | Points | Best figures | Where it loses |
|---|---|---|---|
| Fifth-order RC ladder on the plan's buffer | `c_L1`, `c_T1` | margin −0.03 dB, peak −59.08 dBm/MHz | the slow enable leaves a long tail, and a tapered ladder lowers the 5 GHz line more than the 1.6 GHz line because the last stage acts as a current source |
| Enable timing: fast enable, a NOR-gated disable, and an enable latched on the ring's first edge | `e_L1`, `g_L1`, `k_L1` | margin 2.71 dB, peak −58.48 dBm/MHz (`e_L1`) | the NOR loads `b1` and lowers the peak by 5.5 dB. The latch sets late or not at all on codes 0 to 2, so those codes give almost no burst |
| Enable delayed at the start of the burst only, to drop the first half-period | `n_N1`, `p_N1` | margin 1.89 dB, peak −58.48 dBm/MHz (`n_N1`) | the delay drops the first half-period but also most of codes 0 and 1 (`bo` swings less than 0.2 V), and the window falls by 2.0 dB (`n_N1`) and 3.1 dB (`p_N1`) against `m_N1` |
| Second inverter and a 16/32 µm last stage | `d_L1` | margin −6.25 dB, peak −56.61 dBm/MHz | the unbalanced burst reaches the ladder at full swing and `mid` sags by 45 mV |
| Return and mid rail: stiffer decoupling, a stronger return switch, a precharged balance capacitor | `f_L1`, `h_L1`, `j_L1` | margin 2.71 dB (`f_L1`) | the decoupling changes nothing within three periods, the stronger switch costs 0.9 dB of window, and the balance capacitor overcorrects `mid` to 0.64 V and costs 5.9 dB |
| Ladders placed by the model on `buffer_e`, third to sixth order | `e_R1`, `e_P5`, `e_P3` | margin 0.01 dB, peak −56.14 dBm/MHz (`e_P3`, 0.92 pF of MIM) | the window stays between −6.1 dB and −8.9 dB for every order, so the ladder trades margin for peak but does not widen the window |
| Twin-T notch ahead of the ladder | `e_N1`, `m_N1` | margin 0.77 dB, peak −55.32 dBm/MHz | the notch adds about 1 dB of window, but its loss in series with a 500 Ω source limits the peak |

## Longer bursts

The ring's `vv` decoupling is now 3 fingers, so a burst runs at the 5 GHz trim, and the bank's MIM units set the pulse widths. Points with a `w` name were run with `--cells` pointing at a folder with the signed-off ring, glitch generator and start logic and a bank whose `cap_cmim` units have the side given in the table (4.5 µm was the signed-off bank then). Such a folder holds `pg_ring.spice`, `pg_glitch.spice`, `pg_bank.spice` and `pg_start.spice` as `make views` writes them into `build/spice/` with `GlitchDesign::unit_side` set to that side. The 6.5 µm folder of these runs is identical to today's `views/`, so for example

    python3 benches/study/chain.py w65_m_N1_split8 benches/study/candidates/buffer_m.spice 'LADDER' 8 --split --cells views

with the ladder of `e_N1`. The `d3` inverter of the glitch generator keeps l = 0.13 µm in every point.

Larger units widen the window, mostly through the peak. From 4.5 µm to 6.5 µm the window goes from −6.1 dB to −3.3 dB. At 7.5 µm (8 periods) it reaches −2.75 dB, but the margin is −0.45 dB at `ss` code 3 and −0.01 dB at `ff` code 3, and at 8.5 µm the window falls back to −3.4 dB. With 6.5 µm and more the binding line is 1.0 GHz at `ff`, below the notch, because the notch centre moves up by about 20 % at `ff` with the `rppd` and MIM corner values. The least peak is also at `ff`, so a retuned notch that lowers its centre would help both rows on the same corner.

Per corner, `w65_m_N1_split8` gives the following (least margin over the codes, highest in-band peak).

| Corner | Margin (dB) | Peak (dBm/MHz) | Energy, code 3 (pJ) | `mid`, code 3 (V) | Periodic error, worst code |
|---|---|---|---|---|---|
| `tt` | 2.88 | −51.44 | 4.14 | 0.454 | 1.47 % (code 3, `mid`) |
| `ss` | 1.14 | −50.77 | 4.78 | 0.413 | 2.39 % (code 3, `mid`) |
| `ff` | 0.70 | −53.99 | 4.23 | 0.504 | 0.74 % (code 3, `mid`) |

The longer bursts draw more return current out of `mid` (−9.2 µA at `ff` code 3), so with the 12.5 kΩ divider `mid` falls to 0.41 V at `ss` code 3 and is still moving after 8 periods. The periodic error then misses the 1 % row on codes 2 and 3 at `tt` and `ss`. Energy stays far below 10 pJ (4.78 pJ at `ss` code 3, 4.23 pJ at `ff`).

The stiffer 2.9 kΩ divider of `buffer_e` on the same cells (`w65_e_N1_split8`) holds `mid` between 0.537 V and 0.604 V and settles every code and corner within 0.09 %, at 5.69 pJ (5.32 pJ at `ff`). Its margin falls to −0.21 dB at `ff` code 3 (1.0 GHz) and its window is −3.8 dB. No point with longer bursts meets every row. The next step at that stage was to retune the notch and ladder with the line model from `w65_e_N1_split8`, lowering the notch centre so that it covers 1.0 GHz at `ff`, and to look for a divider between 2.9 kΩ and 12.5 kΩ that settles within 1 % in 8 periods.

## How the earlier point was chosen

The earlier point followed from `w65_m_N1_split8` and `w65_e_N1_split8` in four steps, each run on the schematic of `uwb_pg` with `signoff sim signoff/uwb_pg.toml pulse --corner C --samples 0`, one corner a run.

1. The bank was built with 6.5 µm units (`GlitchDesign::unit_side`), and its extracted widths are in `doc/glitch.md`.
2. The mid-rail divider was set between the two that were tried: two 0.5 µm × 23 µm `rppd`, about 6 kΩ Thevenin, 50 µA and 0.6 pJ a period from the nominal sheet resistance. The mean of `mid` over the last period of code 3 is 0.47 V to 0.54 V over the corners, and `periodic_error` is at most 0.72 % over `out` and `mid`, where 12.5 kΩ gave 2.39 %.
3. Two changes to the filter were tried on the pulse bench, one at a time, against the ladder of `e_N1`. At that time the bench stepped at most 20 ps (see below).
4. The first stage was given two fingers, so that its dummies sit on the rails and not on `b1` (see "The chain and the pulse bench").

| Filter | `tt` margin, peak | `ss` margin, peak | `ff` margin, peak |
|---|---|---|---|
| ladder of `e_N1` (first capacitor 0.88 pF) | 0.80 dB, −51.65 | −0.79 dB, −50.90 | −1.16 dB, −54.64 |
| trial A: notch capacitors 180 fF, centre 1.03 GHz at `tt` | −2.37 dB, −50.93 | −3.05 dB, −50.25 | 0.02 dB, −53.82 |
| trial B: first capacitor 0.70 pF, kept | 1.03 dB, −51.79 | −0.57 dB, −51.03 | −0.87 dB, −54.79 |
| trial B with the 5 ps step of the committed bench | 0.87 dB, −51.83 | −0.79 dB, −50.99 | −0.30 dB, −54.59 |
| trial B, 5 ps, first stage of two fingers, kept | 1.90 dB, −51.90 | −0.46 dB, −51.34 | −0.55 dB, −54.44 |

Trial A lowers the notch to cover 1.0 GHz at `ff`, as "Longer bursts" proposed, and gains 1.2 dB of margin there, but opens 1.6 GHz at `tt` and `ss` and costs more than 2 dB at both. Trial B lowers the first corner of the ladder a little and gains 0.2 dB to 0.3 dB of margin at every corner for 0.1 dB of peak. No change to the filter alone moved the least peak, which is set at `ff` by a code-3 burst whose `bo` swings only 0.7 V.

### Step size of the pulse bench

At first `pulse` stepped at most 20 ps through the eight periods. At `ff` a copy of the bench with at most 2 ps read the least margin as −0.285 dB against −0.865 dB, and the peak as −54.605 against −54.786 dBm/MHz. A copy with at most 5 ps read −0.301 dB and −54.588 dBm/MHz, within 0.02 dB of the 2 ps run, and took 3 min 52 s with other runs sharing the machine. The 20 ps bench had taken about 70 s a corner on an idle machine. The committed bench steps at most 5 ps. The burst's own frequency moved as well: `burst_offset` at `ss` read 2.35 % with 20 ps and 1.11 % with 5 ps.

### The chain and the pulse bench

The chain of `benches/study/chain.py` and the pulse bench were compared at `ff` on trial B with the 5 ps bench, before the first stage had two fingers, both at 8 periods. With `buffer_q` the chain (2 ps step) gave 0.30 dB and −53.91 dBm/MHz (`q_N2_split8`), 0.6 dB and 0.7 dB above the pulse bench. With the generated `views/pg_buffer.spice` of trial B in its place it gave −0.29 dB and −54.61 dBm/MHz (`python3 benches/study/chain.py gen_N2 views/pg_buffer.spice 'LADDER' 8 --corners ff`), within 0.02 dB of the pulse bench. The difference is therefore the dummy fingers that the generated buffer carries: those of the 1-finger first stage shared their drain with `b1`, those of the last stage sit on the stack nodes `sn` and `sp`, and those of the return switch on `mid`. The energy figures agree to 0.2 % (4.59 pJ and 4.60 pJ at code 3).

A first stage of two fingers with `b1` as the inner drain keeps its dummies on the rails. On the pulse bench it raised the least margin from −0.79 dB to −0.55 dB and the window by 0.4 dB, but it moved the corners unevenly: +1.0 dB of margin at `tt`, +0.33 dB at `ss` and −0.25 dB at `ff`, with the peak 0.35 dB lower at `ss` and 0.15 dB higher at `ff`. The rest of the 0.6 dB lies with the dummies of the stacks, which sit on `sn` and `sp` because each stack's two devices share their inner diffusion; it was not isolated by a run. The chosen point keeps the two-finger first stage.

### The burst's own frequency

R14 allowed two mends: in the ring, or a trim on the burst. The ring was mended. Its `vv` decoupling was cut from five fingers of 8 µm × 2 µm to three, after which the extracted ring's first two periods are within 1.4 % of its settled f0 at every corner (`doc/ring_study.md`, "First periods of a burst"). On the schematic of `uwb_pg` the code-3 burst then runs at 5.020, 4.946 and 5.149 GHz at `tt`, `ss` and `ff` against the `cal`-mode trim of 5 GHz. With five fingers it ran 5.6 % (`tt`) and 14 % (`ff`) fast. The project's `burst_offset` row (at most 2 %) is met at `tt` and `ss` and missed at `ff` by 1.0 point, and is listed in `signoff/pending`. A trim on the burst was not built. The trim is made in `cal` mode, where the ring runs continuously (`doc/top.md`, "Trim").

## The line model

`benches/study/spectrum.py` takes the lines of `bo` from a chain run on a reference ladder and treats the last stage as a linear source resistance R. The open-circuit lines are then bo·(1 + R·Y_ref), and the lines of `out` for a new ladder are those over (1 + R·Y_new), times the new ladder's transfer into the pad and the load. Resistors and capacitors move by the kit's corner values (`rppd` 286 and 234 Ω/sq against 260, MIM ±10 %). A reference on a nearby ladder of the same buffer with R = 500 Ω predicted the chain as follows.

| Point | Reference | Model margin, peak | Chain margin, peak |
|---|---|---|---|
| `c_T1` | `c_L1` | −6.06 dB, −55.82 dBm/MHz | −7.46 dB, −56.07 dBm/MHz |
| `e_R1` | `e_L1` | −4.11, −54.12 | −4.89, −54.00 |
| `e_P5` | `e_L1` | 0.52, −56.71 | −0.95, −56.71 |
| `e_P3` | `e_L1` | 0.51, −56.78 | 0.01, −56.14 |
| `e_N1` | `e_L1` | 0.58, −55.75 | 0.59, −55.30 |

The margin is within 1.5 dB and the peak within 0.7 dB, which is good enough to rank ladders but not to sign off. Two other sources were tried and rejected. Lines from `oc_c` (an open `bo`) behind a linear R were 3.7 dB to 9.9 dB rms off the chain for any R from 100 Ω to 700 Ω, and the recorded bursts of `bursts.py` behind R were 6 dB to 9 dB rms off for R from 50 Ω to 5 kΩ, because the real burst depends on the loaded last stage and on the slow edges of `start`.

Model points, every one with a fixed seed:

| Use | Reference | Points | Result |
|---|---|---|---|
| Fit of R, recorded bursts and open `bo` | `c_L1`, `c_T1`, `oc_c` | about 100 | R = 500 Ω from `c_L1` to `c_T1`, the other sources rejected |
| Random ladders of order 3 to 6 for R of 500, 250, 150 and 80 Ω, three rounds as the value ranges and the score were set | `c_L1` | 24,000 | with the gain left free the window reaches +4 dB at a peak of −86 dBm/MHz. At a fixed drive no ladder passes −3.5 dB |
| Random ladders, R = 500 Ω | `e_L1` | 4,000 | best −4.55 dB (the smaller of margin and peak excess) |
| Hill-climbs from `c_L1`'s ladder, with and without a notch, orders 3, 5 and 6, for the smaller of margin and peak excess or for the peak at 0.5 dB of margin | `e_L1`, `d_L1` | 18,000 | `e_R1`, `e_P5`, `e_P3` and `e_N1`. On `buffer_d` the best was −6.3 dB |
| A grid of twin-T notches on `c_L1`'s ladder | `e_L1` | 20 | window up to +2.5 dB at peaks near −70 dBm/MHz |
| Widths, schematic against extracted | recorded bursts | 4 | see below |

The study's bound was 20,000 model points, and about 46,000 were evaluated, most of them in the three early rounds of random ladders. Those rounds did not set any recorded chain point.

## Widths

The extracted glitch generator gives longer bursts (256, 427, 575 and 704 ps at `tt`, against 98, 254, 367 and 472 ps on the schematic). Scaled to `ss` and `ff` by the schematic's own ratios and run through the recorded bursts behind 500 Ω, the longer widths raise the peak by 1.8 dB to 1.9 dB and lower the margin by 0.9 dB, so the window gains about 1 dB. bw10 falls from 2.3 GHz to 1.6 GHz, and the worst line moves to code 0, which becomes a full burst. This holds for both the `e_P3` and `c_L1` ladders. The recorded bursts are too far from the chain for absolute figures, so only these differences are given.

## Energy

The plan's budget is rebuilt from the chosen point at `ff`, the costly corner, split by supply: `python3 benches/study/chain.py q_N2_split8 benches/study/candidates/buffer_q.spice 'LADDER' 8 --split --corners ff`, with the ladder of the chosen point and the signed-off cells in `views/`. Each figure is the charge over the last 10 ns period times VDD, and the `din` source's own energy (0.005 pJ) is in the glitch line. The chain's buffer is `buffer_q` with a one-finger first stage and no dummies. The total at code 3 agrees with the `pulse` bench's `energy3_pj` at `ff` on the chosen point (4.59 pJ) to 0.1 %.

| Sub-block | Code 0 | Code 1 | Code 2 | Code 3 | Plan |
|---|---|---|---|---|---|
| Glitch generator, bank and start logic, with `din` | 0.30 | 0.46 | 0.53 | 0.59 pJ | 0.3 pJ |
| Ring | 0.85 | 1.55 | 2.18 | 2.80 pJ | 1.2 pJ |
| First stage and enable | 0.07 | 0.21 | 0.24 | 0.27 pJ | 3.8 pJ (buffer and filter) |
| Last stage and return switch | 0.00 | 0.11 | 0.17 | 0.19 pJ | |
| Mid-rail source | 0.67 | 0.70 | 0.71 | 0.74 pJ | 0.3 pJ (static) |
| Total | 1.90 | 3.03 | 3.82 | 4.59 pJ | 5.6 pJ |

The ring costs more than twice its line at code 3, whose burst is longer with the 6.5 µm bank units, and about 1.5 times the 1.9 pJ that R17 predicted for four cycles. The buffer and filter cost a tenth of their line, because the last stage of 8/16 µm draws about 0.19 pJ and the filter's energy comes back through the return switch. The mid-rail divider costs twice the static line: two 0.5 µm × 23 µm `rppd` of about 11 kΩ each at `bcs` draw 1.2 V / 22 kΩ, 55 µA, which is 0.65 pJ in a 10 ns period from Ohm's law, against 0.67 pJ to 0.74 pJ simulated (the rest is the return current). The whole chain leaves 5.4 pJ of the 10 pJ row unused at `ff`. No chain point of the study drew more than 6.3 pJ, so energy never bound the search.

The earlier point `m_N1_split8` (4.5 µm bank units, five fingers on `vv`, 12.5 kΩ divider) split as 0.50, 2.23, 0.23, 0.16 and 0.33 pJ at code 3, 3.46 pJ in all.

## Mid-rail source

The ring stops with `mon` high, and the return switch then moves the charge that `bo` and the ladder hold into `mid`. Measured through the `--split` probe, the average current of the return switch into `mid` over one period is small and changes sign with the code, because the level that `bo` ends at depends on the ring's phase when `start` falls.

| Corner | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|
| `tt`, return current (µA) | 0.92 | −0.93 | 0.05 | −7.13 |
| `tt`, mean of `mid` (V) | 0.610 | 0.590 | 0.600 | 0.522 |
| `ss`, return current (µA) | 0.91 | −3.02 | −2.21 | −4.68 |
| `ss`, mean of `mid` (V) | 0.611 | 0.566 | 0.575 | 0.547 |
| `ff`, return current (µA) | 0.29 | 1.85 | −3.04 | −1.15 |
| `ff`, mean of `mid` (V) | 0.603 | 0.619 | 0.569 | 0.588 |

A negative current leaves `mid`. The drift of `mid` is the return current times the divider's Thevenin resistance. With `buffer_m` (12.5 kΩ) `mid` spreads over 88 mV across the codes at `tt` (0.522 V to 0.610 V), and with `buffer_e` (2.9 kΩ) over 25 mV (0.578 V to 0.603 V). The spectrum barely notices, because `mid` moves slowly and the ladder blocks DC. `m_N1` and `e_N1` differ by 0.17 dB of margin and 0.02 dB of peak. The source therefore has to hold only the average, and the cheapest divider that fits the static line is the right one.

| Source | Thevenin | Static current | Energy a pulse | Drift across codes | Area |
|---|---|---|---|---|---|
| `buffer_e`: 2 × `rppd` 0.5 µm × 11 µm, 1.0 pF | 2.9 kΩ | 95 µA to 117 µA | 1.14 pJ to 1.41 pJ | 25 mV | about 690 µm² |
| `buffer_m`: 2 × `rppd` 0.5 µm × 48 µm, 1.9 pF | 12.5 kΩ | 22 µA to 29 µA | 0.26 pJ to 0.34 pJ | 88 mV | about 1,340 µm² |

With 12.5 kΩ and 1.9 pF the time constant of `mid` is about 24 ns, so the chain needs 8 periods before the periodic error on `mid` falls below 1 % (0.90 % at `tt` code 3).

## Settling

In three periods, code 0 at `ss` shows up to 17.9 % of periodic error on `out`. Its output peak is about 3 mV, against 7 mV to 13 mV for the other codes, and `bo` and the ladder are still settling from the operating point. With 6 periods (`e_N1_split6`) every code and corner is below 0.2 %, with the same margin and peak within 0.01 dB. Judge the periodic error on a run of 6 periods or more, and 8 with the 12.5 kΩ divider.

### Periods of the pulse bench

The `pulse` bench runs 8 periods at each code, because `mid` settles through its divider and plate over several periods. On the schematic of `uwb_pg` the step of `mid` from one period to the next halves about every period, a time constant near 15 ns. The table gives the bench's 8-period runs at `tt`, `ss` and `ff` cut after fewer periods and judged on their last. Every other figure of `pulsemeas.py` stays within 0.05 dB or 1 % of the 8-period run.

| Periods | `periodic_error` at `tt` / `ss` / `ff` | Figures more than 1 % off |
|---|---|---|
| 8 | 0.022 % / 0.089 % / 0.010 % | none |
| 7 | 0.044 % / 0.148 % / 0.023 % | none |
| 6 | 0.085 % / 0.245 % / 0.050 % | `balance0_psv` at every corner (1.0 % to 1.6 %), `balance3_psv` at `ss` (2.5 %) |
| 4 | 0.330 % / 0.667 % / 0.239 % | `balance0_psv` at every corner (4.5 % to 6.4 %), `balance1_psv` at `tt` (2.1 %), `balance3_psv` at `ss` (10.2 %) |

Starting `mid` at its settled level does not save these periods. The `cal`-mode run leaves `mid` at the divider's 0.600 V, where the operating point already puts it, and a `.nodeset` only guides the operating point to that same level. The settled level of one code can lie further from the previous code's than from 0.600 V (at `ss` code 1 settles at 0.572 V, 28 mV from the start and 32 mV from the 0.604 V of code 0), so the previous code is no reliable start. Even an `.ic` on `xdut.mid` at the level that each code reaches after 8 periods left `balance0_psv` and `balance3_psv` at `ss` 1.4 % and 4.6 % off after 4 periods, and `periodic_error` 10 % to 160 % away from its 8-period figure.

ngspice takes one step bound for the whole of a transient, so the 5 ps bound can't be kept to the bursts. A train of breakpoints can't stand in for it, because after every breakpoint ngspice drops to first-order integration and cuts the next step to a tenth of the gap to the next breakpoint.

## Next steps of the earlier point

The earlier point missed `psd_mask` by 0.46 dB at `ss` and 0.55 dB at `ff` and `psd_peak` at every corner on the schematic. Its next steps (the stacks' dummies, a retuned ladder and the drawn widths) were taken up by the balanced output stage at the top of this document.
