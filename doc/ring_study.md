# Ring oscillator study

## The chosen ring

`pg_ring` is the ring of `benches/study/candidates/header_shunt.spice`, resized for its layout in rows (see "Resizing for the rows layout"). It is a three-stage ring whose first two stages draw their pull-up current from a rail `vv`, and that rail is fed through a wide PMOS header with its gate on `vctrl`. At `vctrl` = 0 the header is fully on and the ring runs at full speed, so nothing is placed in series with the fast path except the header and the start switch. As `vctrl` rises, the header closes and the two stages are starved, which lowers f0 by about 2.6:1 or more at every corner. Above about 0.9 V the header is nearly off, and a small NMOS shunt with its gate on `vctrl` keeps pulling `vv` down, so f0 still falls at every step up to VDD. An always-on PMOS bleed keeps the ring running at the slow end.

The cell also holds the output buffer's first stage, an inverter from `mon` to `monb`, so that the ring's extraction carries the load that the generator puts on `mon`. Drawn in rows and extracted with RC, the ring meets `f0_high` at `tt`, `ss` and `ff` (5.632 GHz at `ss`, 2.4 % above the limit), `f0_low`, `f0_continuous` and the start-up row, and covers 1,986 µm² (see "The first buffer stage in the ring"). The stacked layout of the first ring issue gave 4.51 GHz at `ss`.

Low-value `rppd` feedback across every stage gives the speed at the top of the range (section 6.1 of "Ultra-wideband impulse generator in CMOS technology", tables 6.1 and 6.2). In the two starved stages the feedback passes through a small PMOS with its gate on `vctrl` (the PMOS feedback of the same section, tables 6.3 to 6.5). It is switched off as the stages are starved, because the full feedback would otherwise leave a starved stage with too little gain and the ring would settle at a stable operating point (see `header_resistor` below). Stage 3 drives `mon` from VDD and keeps its feedback, so `mon` swings rail to rail at every step.

In the stop state (`start` low) `n1` and `mon` are high and `n2` is low. Both ends of the stage-1 feedback sit at the same level, and the feedback of stages 2 and 3 is blocked by a series MIM capacitor, so no DC current flows through any feedback path. The shunt is opened by its own start switch.

| Port | Function |
|---|---|
| `start` | High runs the ring. Low stops it with `n1` and `mon` high and `n2` low |
| `vctrl` | 0 V to VDD, f0 falls as it rises. Drive it from a low-impedance source or decouple it at the pin, because each burst kicks it through the header's gate (`doc/top.md`, "Pulse rows") |
| `cal` | High cuts the first buffer stage's pull-up and holds `monb` low, so that a trim in `cal` mode leaves the output stage still |
| `mon` | Ring node 3, the output of stage 3, labelled for the benches |
| `monb` | The first buffer stage's output, to `pg_buffer` |
| `vdd`, `vss` | 1.2 V supply and ground (substrate), `vdd` is also the n-well |

### Devices

All transistors have l = 0.13 µm unless stated. The ring's own fingers are 3 µm wide, and every other finger is between 0.5 µm and 10 µm wide.

| Device | Type | Drain, gate, source, bulk | w | l | ng |
|---|---|---|---|---|---|
| `xp1` | `sg13_lv_pmos` | n1, mon, vv, vdd | 42 µm | 0.13 µm | 14 |
| `xn1` | `sg13_lv_nmos` | n1, mon, s1, vss | 30 µm | 0.13 µm | 10 |
| `xstart` | `sg13_lv_nmos` | s1, start, vss, vss | 84 µm | 0.13 µm | 28 |
| `xreset` | `sg13_lv_pmos` | n1, start, vdd, vdd | 1 µm | 0.13 µm | 2 |
| `xp2` | `sg13_lv_pmos` | n2, n1, vv, vdd | 42 µm | 0.13 µm | 14 |
| `xn2` | `sg13_lv_nmos` | n2, n1, vss, vss | 30 µm | 0.13 µm | 10 |
| `xp3` | `sg13_lv_pmos` | mon, n2, vdd, vdd | 42 µm | 0.13 µm | 14 |
| `xn3` | `sg13_lv_nmos` | mon, n2, vss, vss | 30 µm | 0.13 µm | 10 |
| `xheader` | `sg13_lv_pmos` | vv, vctrl, vdd, vdd | 600 µm | 0.13 µm | 60 |
| `xbleed` | `sg13_lv_pmos` | vdd, vss, vv, vdd | 4.5 µm | 0.13 µm | 2 |
| `xdecap` | `sg13_lv_nmos` (gate capacitor) | vss, vv, vss, vss | 24 µm | 2 µm | 3 |
| `xshunt` | `sg13_lv_nmos` | vv, vctrl, sh, vss | 0.5 µm | 1 µm | 1 |
| `xshuntstart` | `sg13_lv_nmos` | vss, start, sh, vss | 1 µm | 0.13 µm | 2 |
| `xg1` | `sg13_lv_pmos` | mon, vctrl, r1g, vdd | 6 µm | 0.13 µm | 2 |
| `xg2` | `sg13_lv_pmos` | r2c, vctrl, r2g, vdd | 2 µm | 0.13 µm | 2 |
| `xc2` | `cap_cmim` | n1 (top plate), r2c | 6 µm | 6 µm | |
| `xc3` | `cap_cmim` | n2 (top plate), r3c | 6 µm | 6 µm | |
| `xi1n` | `sg13_lv_nmos` | monb, mon, vss, vss | 1.2 µm | 0.13 µm | 2 |
| `xi1p` | `sg13_lv_pmos` | monb, mon, vh, vdd | 1.8 µm | 0.13 µm | 2 |
| `xi1h` | `sg13_lv_pmos` | vh, cal, vdd, vdd | 20 µm | 0.13 µm | 4 |
| `xi1c` | `sg13_lv_nmos` | monb, cal, vss, vss | 0.6 µm | 0.13 µm | 2 |

`xg1` is one 3 µm finger at each end of the stage-3 PMOS array, where both its drains share `mon`'s outer strips. Every array carries a dummy finger at each end. The dummies sit on `vdd`, `vss`, `vv` and `vh`, on the feedback nodes `r1g` and `r2g` and on the shunt's `sh`, and none on `n1`, `n2`, `mon` or `monb` (the test `ring_has_its_ports_and_sizes` refuses one there). Every feedback resistor is a chain of two identical `rppd` units (w = 0.5 µm, l = 2 µm, b = 0, body on `vss`).

| Resistor | Units | Path |
|---|---|---|
| `xr1_0`, `xr1_1` | 2 | n1 to r1g, then `xg1` to mon |
| `xr2_0`, `xr2_1` | 2 | n2 to r2g, then `xg2` and `xc2` to n1 |
| `xr3_0`, `xr3_1` | 2 | mon to r3c, then `xc3` to n2 |

The series capacitors put the ring node on the top plate, which lies furthest from the metal below it, and the resistor's end on the bottom plate.

## Running the study

You need ngspice and the kit's models with `PDK_ROOT` set. Run one or more candidates with

```
python3 benches/study/sweep.py benches/study/candidates/header_shunt.spice
```

The script writes one deck per candidate and corner from `benches/study/deck.sp` into a new scratch folder under the system temporary directory, runs ngspice with one thread per run and at most four runs at once, pinned with `taskset` to the cores given by `--cpus` (2-5 unless you say otherwise). It prints the scratch folder, a table for each candidate, f0 at every step and the result of every gate, and leaves `results.json` in the scratch folder. It exits with 0 when every gate holds, 1 when a gate fails, and 2 when a candidate can't be read or a run can't be measured. The tests of the measures run with

```
cd benches/study && python3 -m unittest test_sweep -v
```

A candidate is one `.subckt pg_ring start vctrl mon vdd vss` with ring nodes named `n1`, `n2` and `mon`, and no ideal element. The script refuses any other cell, because the testbench reaches `n1` and `n2` by their hierarchical names (a 40 fF capacitor on `xdut.n1` or `xdut.n2` was checked to lower f0, so those names connect).

### Test conditions

Each corner runs at 1.2 V and 27 °C: `tt` (mos_tt, res_typ, cap_typ), `ss` (mos_ss, res_wcs, cap_wcs) and `ff` (mos_ff, res_bcs, cap_bcs). `mon` drives a first buffer stage built from kit devices (1 µm/2 µm inverter driving a 4 µm/8 µm inverter, on a supply of its own), and each ring node carries 2 fF of wiring. One more run at `ss` and `vctrl` = 0 puts the measured wiring of each node on it, at least 15 fF a node (`--wiring n1=29.4,n2=26.3,mon=25.4`, 15 fF a node without the option).

| Figure | How it is measured |
|---|---|
| f0 | For `vctrl` = 0 V to 1.2 V in 0.1 V steps, `start` rises at 0.2 ns (20 ps edge) from the stop state, and f0 is taken by `ring_f0` of `benches/ringmeas.py` over 8 cycles from 0.7 ns. A step counts only when `mon` goes below 0.24 V and above 0.96 V in that window, otherwise f0 = 0. The transient ends at 6 ns, so f0 below about 1.7 GHz also reads as 0 |
| swing | The highest minimum and the lowest maximum of `mon` in the window over all steps |
| monotonic | Every step oscillates and f0 falls at every step |
| start-up | With `start` high, the operating point is found, then a current pulse a few picoseconds long moves `mon` 10 mV off it (scaled by a trial pulse, it must land between 5 mV and 20 mV). The figure is the largest excursion within 2 ns, divided by the kick. It is taken at every step |
| stop current | Supply current of the cell in the DC operating point with `start` low, the largest over the steps |

### Gates

| Gate | Limit |
|---|---|
| f0 at `ss`, `vctrl` = 0 | at least 6.6 GHz |
| f0 at `ss`, `vctrl` = 0, measured wiring of each node, at least 15 fF | at least 6.0 GHz |
| f0 at `ff`, `vctrl` = VDD | at most 4.3 GHz (and not 0) |
| monotonic | at every corner |
| start-up growth | at least 10 at every corner and step |
| stop current | at most 25 µA, the whole static budget of 0.3 pJ in a 10 ns period |

## Results

Every figure in this table was printed by `python3 benches/study/sweep.py benches/study/candidates/<name>.spice`, with `<name>` the attempt in the first column. f0 is in GHz, the swing in V, the stop current in µA.

| Attempt | Corner | f0 at 0 V | f0 at 1.2 V | Ratio | Swing | Monotonic | Start-up growth | Stop current |
|---|---|---|---|---|---|---|---|---|
| `baseline` | tt | 7.47 | 7.47 | 1.00 | -0.05 to 1.27 | no | 67 | 0.002 |
| `baseline` | ss | 6.18 | 6.18 | 1.00 | -0.07 to 1.28 | no | 68 | 0.000 |
| `baseline` | ff | 9.05 | 9.05 | 1.00 | -0.04 to 1.26 | no | 66 | 0.013 |
| `switched_load` | tt | 7.47 | 5.30 | 1.41 | 0.06 to 1.17 | no | 57 | 0.003 |
| `switched_load` | ss | 6.16 | 4.23 | 1.46 | 0.05 to 1.18 | no | 59 | 0.000 |
| `switched_load` | ff | 9.09 | 6.73 | 1.35 | 0.08 to 1.17 | no | 56 | 0.022 |
| `header_resistor` | tt | 8.47 | 0 | | 0.11 to 0.85 | no | 50 | 0.046 |
| `header_resistor` | ss | 7.02 | 0 | | 0.23 to 0.76 | no | 6 | 0.012 |
| `header_resistor` | ff | 10.25 | 0 | | 0.08 to 0.91 | no | 54 | 0.174 |
| `header_gated` | tt | 8.15 | 3.12 | 2.61 | 0.05 to 1.16 | yes | 61 | 0.051 |
| `header_gated` | ss | 6.74 | 2.44 | 2.76 | 0.04 to 1.14 | yes | 62 | 0.013 |
| `header_gated` | ff | 9.90 | 3.98 | 2.49 | 0.05 to 1.15 | yes | 61 | 0.195 |
| `header_shunt` | tt | 8.15 | 2.93 | 2.78 | 0.05 to 1.15 | yes | 61 | 0.051 |
| `header_shunt` | ss | 6.74 | 2.26 | 2.98 | 0.04 to 1.11 | yes | 62 | 0.013 |
| `header_shunt` | ff | 9.90 | 3.81 | 2.60 | 0.06 to 1.16 | yes | 61 | 0.195 |

f0 of `header_shunt` at each step, from the same run:

| `vctrl` (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.149 | 8.109 | 8.064 | 8.014 | 7.954 | 7.867 | 7.704 | 6.854 | 4.034 | 3.120 | 3.001 | 2.962 | 2.928 |
| ss | 6.737 | 6.700 | 6.658 | 6.610 | 6.547 | 6.443 | 6.141 | 3.942 | 2.534 | 2.360 | 2.322 | 2.291 | 2.258 |
| ff | 9.901 | 9.857 | 9.809 | 9.755 | 9.692 | 9.610 | 9.481 | 9.146 | 6.829 | 4.397 | 3.925 | 3.846 | 3.809 |

### The attempts

| Attempt | Ring stages (NMOS/PMOS) | Start and reset | Tuning and feedback |
|---|---|---|---|
| `baseline` | 8/16 µm, stage 1 a NAND | 16 µm start switch under stage 1, 1 µm reset PMOS on n1 | none |
| `switched_load` | 16/24 µm | 32 µm start, 1 µm reset | on every ring node a 12 µm NMOS switch (gate `vctrl`) to a 10 µm × 10 µm MIM to `vss` |
| `header_resistor` | 16/24 µm, stages 1 and 2 on `vv` | 32 µm start, 1 µm reset | 300 µm header, 4 µm bleed, 40 µm × 2 µm NMOS decoupling on `vv`, two `rppd` units across every stage, 8 µm × 8 µm MIM in series in stages 2 and 3 |
| `header_gated` | 20/28 µm, stages 1 and 2 on `vv` | 40 µm start, 1 µm reset | 600 µm header, 3 µm bleed, the same decoupling and resistors, a 2 µm PMOS (gate `vctrl`) in the stage-1 and stage-2 feedback |
| `header_shunt` | as `header_gated` | as `header_gated` | as `header_gated`, plus a 0.5 µm/1 µm NMOS shunt from `vv` (gate `vctrl`) with a 1 µm start switch |

`baseline` is the plain ring with only the start and reset devices and the load. It reaches 6.18 GHz at `ss`, which is below the 6.6 GHz gate before any tuning is added.

`switched_load` adds capacitance on every node through NMOS switches. The switch's own capacitance costs the top of the range, the switch does not conduct below its threshold (f0 is flat and even rises between 0.3 V and 0.7 V, most likely because the half-open switch acts as a resistive load before it connects the capacitor), and the range is only 1.35:1 at `ff`. Larger switches and capacitors cost more of the top than they add to the range.

`header_resistor` is the fastest ring of the study (7.02 GHz at `ss`), but with the feedback always on, the starved stages lose their gain. The ring stops from 0.7 V at `ss` and 0.9 V at `ff`, and at `ss` a 10 mV kick grows only 6-fold at one step.

`header_gated` switches the feedback of the starved stages off with `vctrl` and meets every gate, but above 0.9 V f0 falls by as little as 0.007 % a step at `ss`, because only the header's leakage still changes. `header_shunt` adds the shunt, and the smallest step becomes 0.44 % (`ff`), 0.50 % (`tt`) and 0.56 % (`ss`).

## Gates of `header_shunt`

`header_shunt` meets every gate. f0 at `ss` with `vctrl` = 0 is 6.74 GHz, 2 % above the 6.6 GHz gate, and f0 at `ff` with `vctrl` = VDD is 3.81 GHz, 11 % below the 4.3 GHz gate. The swing stays below 0.06 V and above 1.11 V, every step starts from a 10 mV kick with a growth of at least 61, and the stop-state current is leakage only (0.195 µA at `ff`).

Note the following before layout.

- The margin at the top is small. With the 10 % to 20 % that layout costs, 6.74 GHz becomes about 5.4 GHz to 6.1 GHz, so `f0_high` at `ss` remains the principal risk after extraction.
- The tuning curve is steep between 0.6 V and 0.9 V (at `tt` f0 falls from 7.70 GHz to 3.12 GHz), and shallow below 0.5 V (about 0.5 % a step). The 5.0 GHz trim point at `tt` lies near 0.77 V, where f0 moves by about 28 MHz per mV, so the trim and the noise on `vctrl` must be judged on that slope.
- `vv` starts at VDD from the stop state and settles as the decoupling discharges. At `vctrl` = VDD the first periods are shorter than the settled one (at `ff` 164 ps, 213 ps and 245 ps against 267 ps after about 1 ns). The measured f0 starts at 0.7 ns as the plan asks, but a burst of 250 ps to 650 ps runs faster than the figure at the slow end, and the `pulse` bench must be read with that in mind.
- The MIM capacitors of stages 2 and 3 hold the stop-state voltage across them, and the header is the largest device of the cell (600 µm of PMOS).
- The `half_feedback_resistor` fault halves one chain to a single unit. Its effect is in the section on the halved resistor below.
- The first periods after `start` rises are recorded for the resized ring in "First periods of a burst".

## The first schematic generated from the layout's description

`pg_ring` is described once in `crates/uwb-pg/src/ring.rs`, and the schematic that signoff compares with the layout is written from that description. It differs from `header_shunt.spice` only where the layout needs it: the header is three arrays of 50 fingers of 4 µm, the decoupling two arrays of 10 fingers, the 1 µm reset PMOS two fingers of 0.5 µm, `xg1` has its source and drain named the other way round, and every array carries a dummy finger at each end. The five attempts above were written directly as SPICE files before the library could draw them. Only the chosen ring is generated from the Rust description, and the sweep of that generated schematic was run with

```
cargo run --release -p uwb-pg -- build FOLDER
python3 benches/study/sweep.py --cpus 2-7 FOLDER/spice/pg_ring.spice
```

| Corner | f0 at 0 V | f0 at 1.2 V | Ratio | Monotonic | Start-up growth | Stop current |
|---|---|---|---|---|---|---|
| tt | 8.10 | 2.90 | 2.79 | yes | 61 | 0.052 |
| ss | 6.69 | 2.23 | 3.00 | yes | 62 | 0.014 |
| ff | 9.85 | 3.78 | 2.61 | yes | 61 | 0.196 |

Every gate holds on that generated schematic too. The dummies cost 0.7 % at `ss`. The resized ring's schematic is swept in "Resizing for the rows layout".

## The halved feedback resistor

### Before the rows layout

Each of the three feedback chains was built from one unit instead of two, one at a time, and the generated schematic was swept as above. The stage-3 chain was halved with `tests/faults/half_feedback_resistor.patch`, and the stage-1 and stage-2 chains with the same edit on their lines of `ring.rs`, which is not committed.

| Halved chain | f0 at `ss`, 0 V | Steps that stop | Monotonic |
|---|---|---|---|
| none | 6.69 | none | yes at every corner |
| stage 1 (`rf1`) | 6.69 | none | yes at every corner |
| stage 2 (`rf2`) | 6.71 | none | yes at every corner |
| stage 3 (`rf3`) | 6.65 | from 0.9 V at `tt`, 0.8 V at `ss`, 1.0 V at `ff` | no at every corner |

The stage-1 and stage-2 chains are in series with their `vctrl` PMOS, whose resistance dominates, so halving them fails no row. The stage-3 chain is always on, and with half its resistance stage 3 loses too much gain once stages 1 and 2 are starved. The fault therefore halves `rf3`, and its entry names `f0_continuous`, the one row that the halved ring fails at every corner. `f0_low` is not named, because the lowest f0 over the steps that still run (3.9 GHz at `ss`) still meets it.

### On the extracted rows layout

The same patch was applied to a copy of the project with the resized ring of layout attempt 8, and the extracted benches were run there with `signoff sim signoff/uwb_pg.toml tune`, `startup` and `ring`. Before layout the resized ring with one stage-3 unit (`rf3_one`, below) still stops from 0.8 V at `ss`. The extracted halved ring does not: every step of every corner runs and f0 falls at every step.

| Corner | f0 at 0 V, halved | f0 at 0 V, whole | f0 at 1.2 V, halved | Monotonic | Start-up |
|---|---|---|---|---|---|
| tt | 6.741 | 6.726 | 2.370 | 1 | grows |
| ss | 5.537 | 5.538 | 1.748 | 1 | grows |
| ff | 8.188 | 8.158 | 3.135 | 1 | grows |

The halved ring fails no row, so the entry on `f0_continuous` stays in `signoff/uwb_pg.toml` and is a listed miss in `signoff/pending`. The resistance was not moved to get a catch.

### On the ring with its first buffer stage

The patch was applied again to a project copy of the ring with its first buffer stage (layout attempt 15 of "The first buffer stage in the ring"), and `signoff sim signoff/uwb_pg.toml tune ring startup --corner tt,ss,ff --samples 0` was run there. f0 is in GHz.

| Corner | f0 at 0 V, halved | f0 at 0 V, whole | f0 at 1.2 V, halved | f0 at 1.2 V, whole | Monotonic | Start-up |
|---|---|---|---|---|---|---|
| tt | 6.850 | 6.842 | 2.403 | 2.399 | 1 | grows |
| ss | 5.625 | 5.632 | 1.762 | 1.812 | 1 | grows |
| ff | 8.322 | 8.300 | 3.207 | 3.156 | 1 | grows |

The halved resistor moves f0 by less than 0.3 % at 0 V and by 3 % at the slow end, and fails no row: `f0_high` holds with 5.625 GHz at `ss`, `f0_low` with 3.207 GHz at `ff`, every step runs and the kick grows at least 55-fold. The fault stays a listed miss.

## The stacked layout

The ring of the first issue was drawn as two stacks of arrays on either side of a channel of Metal3 columns, one column for each net (a primitive of the library then, removed once the rows layout replaced it). Supplies and `vv` run in wide columns outside the stacks. Magic's RC extraction of this layout loses much more than the 10 % to 20 % that the study allowed for.

The figures of the first attempt come from the `tune` bench in `signoff run signoff/uwb_pg.toml` on the extracted netlist. The figures of the other attempts come from one-off ngspice runs of the same deck on the netlist that signoff's `pex` check extracted from each layout (the same netlist as `signoff extract signoff/uwb_pg.toml pg_ring` writes), at steps 0 and 12 only, with KLU and a 5 ps step. That deck is not committed. On attempt 1 it gave the same f0 at `ss` and 0 V as the bench, 4.3365 GHz. On an earlier drawing, before the supply tracks and columns were widened, the same deck at 0 V took 44 s with a 1 ps step and the default solver, 13 s with a 5 ps step, and 7 s with a 5 ps step and KLU, and f0 moved from 4.0081 GHz to 4.0040 GHz. The benches print every 5 ps and keep ngspice's default solver.

| Layout attempt | Change | f0 at `ss`, 0 V | f0 at `tt`, 0 V | Kept |
|---|---|---|---|---|
| 1 | stacked arrays, 380 nm source and drain tracks, 1.5 µm supply columns, 300 nm signal columns | 4.34 | 5.21 | replaced by 3 |
| 2 | as 1, plus 240 µm² of NMOS decoupling between `vdd` and `vss` in each stack, and 500 nm signal columns | 4.27 | 5.13 | no |
| 2b | as 2 with 300 nm signal columns | 4.29 | 5.16 | no |
| 3 | as 1, with the ten n1 fingers of the stage-1 array side by side, so that the n1 track is 2.5 µm long instead of 15 µm | 4.36 | 5.24 | replaced by 4 |
| 3a | as 3 with every stage 1.5 times wider (PMOS 44 µm, NMOS 32 µm, start 60 µm) | 4.03 | 4.79 | no |
| 3b | as 3 with every stage 0.7 times as wide (PMOS 20 µm, NMOS 16 µm, start 28 µm) | 4.42 | 5.35 | no |
| 3c | as 3 with every stage 0.57 times as wide (PMOS 16 µm, NMOS 12 µm, start 20 µm) | 4.44 | 5.42 | no |
| 3d | as 3 with the PMOS arrays in one stack and the NMOS arrays in the other, stage by stage, and the feedback parts above them | 4.07 | 4.89 | no |
| 3e | as 3d with the feedback parts between the stages and all three headers in one stack | 4.15 | 4.98 | no |
| 3f | as 3 with 800 nm columns for `n1`, `n2` and `mon` | 4.40 | 5.30 | no |
| 4 | as 3f with 3 µm columns for `vdd` and `vss` and 2.5 µm for `vv` | 4.51 | 5.44 | yes |
| 4a | as 4 with 6 µm and 5 µm supply columns | 4.53 | 5.46 | no |
| 4b | as 4 with the header's fingers 8 µm wide | 4.51 | 5.44 | no |
| 4c | as 4 with 800 nm source and drain tracks and two vias on each strip | 4.54 | 5.50 | no, fails M2.e |

The kept layout (attempt 4) gives these figures in `signoff run signoff/uwb_pg.toml`, from the benches `tune`, `ring` and `startup` on the extracted netlist (the `.ci/run` of the commit that widened the ring-node and supply columns). f0 is in GHz.

| `vctrl` (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.442 | 5.405 | 5.365 | 5.324 | 5.278 | 5.221 | 5.124 | 4.715 | 2.975 | 2.372 | 2.284 | 2.253 | 2.225 |
| ss | 4.514 | 4.479 | 4.443 | 4.405 | 4.360 | 4.294 | 4.126 | 2.860 | 1.888 | 1.758 | 1.728 | 1.703 | 1.676 |
| ff | 6.545 | 6.504 | 6.461 | 6.415 | 6.366 | 6.310 | 6.232 | 6.057 | 4.878 | 3.309 | 2.951 | 2.893 | 2.864 |

| Row | Figure | Limit | Result |
|---|---|---|---|
| `f0_low` | 2.86 GHz at `ff` | at most 4.5 GHz | met |
| `f0_high` | 4.51 GHz at `ss` | at least 5.5 GHz | missed, open |
| `f0_continuous` | 1 at every corner | 1 | met |
| `f0_sigma` | 0.0028 over 40 samples at `tt`, `vctrl` = 0.5 V (0.0028 at 0.65 V, see below) | at most 0.02 | met |
| `startup` (the project's own) | growth of at least 55 from a 10 mV kick, at `vctrl` 0 and 1.2 V | at least tenfold within 2 ns | met |

The stop-state current is 0.05 µA at `tt`, 0.013 µA at `ss` and 0.19 µA at `ff`.

In that run the `ring` bench still held `vctrl` at 0.5 V, the 5.0 GHz point of attempt 1, where attempt 4 runs at 5.24 GHz. `signoff sim signoff/uwb_pg.toml ring --corner tt --samples 0` on attempt 4 gave 5.090, 5.046, 4.984 and 4.887 GHz at 0.62, 0.64, 0.66 and 0.68 V, so the bench now holds `vctrl` at 0.65 V. There `signoff run` (the `.ci/run` of the commit that moved the point) gave a spread of 0.0027784 over the 40 samples.

On the extracted netlist of attempt 1, one-off runs of the same deck at `ss` and 0 V showed where the loss is. With every wire resistance set to 1 mΩ f0 was 5.58 GHz, and with every wire capacitance removed (resistances kept) it was 5.76 GHz. Shorting only the supply wires gave 4.75 GHz, only `vv` 4.62 GHz, only the three ring nodes 4.67 GHz. In attempt 1 each ring node carries 28 fF to 37 fF of wiring, against the 2 fF of the study. One-off runs of `header_shunt` with capacitors added to its ring nodes show the scale: 55 fF, 35 fF and 40 fF on `n1`, `n2` and `mon` (the wiring of a first single-stack layout) gave 4.72 GHz at `ss`, and 20 fF, 15 fF and 15 fF gave 5.87 GHz. The loss is spread over the wiring of every net, and the stacked floorplan makes the ring nodes 30 µm to 50 µm long. Resizing the stages moves f0 by a few per cent at most (attempts 3a to 3c), so the smaller stages were not adopted before their tuning range, start-up and energy are checked. Reordering the stacks (attempts 3d and 3e) did not shorten the ring nodes enough to help, because the feedback parts and the capacitors still join nodes that sit far apart. Wider columns (attempts 3f and 4) gave 3.4 %, and more metal beyond them gives less than 1 %. On the extracted netlist of attempt 4, one-off runs at `ss` and 0 V with the wire resistance of one group of nets set to 1 mΩ gave 4.90 GHz for `vdd` and `vss`, 4.75 GHz for `vv` and 4.78 GHz for the ring nodes, and 5.58 GHz for all nets, so most of the remaining resistance lies inside the arrays (contacts, strips, vias and tracks), not in the columns. The next attempt was therefore a floorplan with the three stages side by side and the ring nodes run locally between them, which the stack could not draw.

## Resizing for the rows layout

A row floorplan halves the wiring between the arrays, but the arrays keep their own: the source and drain strips of Metal1 run side by side along every finger, and each gate bus and its poly strap lie over the tie ring's well or substrate. The ring was therefore resized so that a fixed amount of wiring costs it less. Each candidate is the generated schematic of the first ring with the change in its first line, run with `python3 benches/study/sweep.py --cpus 2-5 benches/study/candidates/NAME.spice`. f0 is in GHz at `vctrl` = 0 unless stated, and "wired" is `ss` with 15 fF on each node.

| Candidate | `ss` | `ss` wired | `ff` at 1.2 V | Monotonic | Gates |
|---|---|---|---|---|---|
| `generated` (2 µm fingers, 40 µm start switch) | 6.691 | 6.001 | 3.780 | yes | every gate |
| `wide125` (2.5 µm fingers) | 6.760 | 6.187 | 3.359 | yes | every gate |
| `wide150` (3 µm fingers) | 6.804 | 6.313 | 3.043 | yes | every gate |
| `wide200` (4 µm fingers) | 6.852 | 6.471 | 2.589 | no, `ss` stops from 0.9 V | monotonic fails |
| `start80` (80 µm start switch) | 6.830 | 6.127 | 3.810 | yes | every gate |
| `rf_three` (three units a chain) | 6.654 | 5.971 | 3.663 | yes | wired fails |
| `rf_one` (one unit a chain) | 6.668 | 5.968 | 0 | no | three fail |
| `mim6` (6 µm capacitors) | 6.651 | 5.962 | 3.631 | yes | wired fails |
| `wide150_start78_b45` (3 µm fingers, 78 µm start switch, 4.5 µm bleed) | 6.866 | 6.371 | 3.745 | yes | every gate |
| `rows_h600` (as `wide150_start78_b45`, header and decoupling as the rows layout draws them) | 6.865 | 6.370 | 3.745 | yes | every gate |
| `rows_h400` (as `rows_h600`, 400 µm header) | 6.801 | 6.309 | 3.743 | yes | every gate |

Only wider stages and a wider start switch raise f0. Fewer feedback units stop the ring, more units and smaller capacitors slow it. Without the wider bleed the slow end at `ss` falls to 1.78 GHz, near the 1.7 GHz that the study's 6 ns sweep can read. `wide150_start78_b45` is the chosen size. The schematic that the layout's description generates for it was swept with

```
cargo run --release -p uwb-pg -- build FOLDER
python3 benches/study/sweep.py --cpus 2-5 FOLDER/spice/pg_ring.spice --wiring n1=29.4,n2=26.3,mon=25.4
```

| Corner | f0 at 0 V | f0 at 1.2 V | Ratio | Monotonic | Start-up growth | Stop current |
|---|---|---|---|---|---|---|
| tt | 8.30 | 2.88 | 2.88 | yes | 62 | 0.053 |
| ss | 6.86 | 2.24 | 3.06 | yes | 63 | 0.014 |
| ff | 10.09 | 3.74 | 2.70 | yes | 62 | 0.208 |

It meets the 6.6 GHz gate and, with 15 fF a node, gives 6.366 GHz (the run without `--wiring`). With the wiring measured on layout attempt 8 it gives 5.965 GHz, 0.6 % short of the 6.0 GHz gate, and that gate stays open in `signoff/pending`. The extracted layout nevertheless gives 5.538 GHz at `ss`. Lumped capacitors on the schematic's devices are pessimistic here, because the devices that Magic extracts carry less junction area than the model's defaults: the extracted netlist with every wire resistor shorted and every wire capacitor removed runs at 7.54 GHz at `ss`, against 6.86 GHz for the schematic with 2 fF a node.

## Layout in rows

`crates/enamel-grid/src/primitives/floorplan.rs` places cells in rows and joins named pins by straight straps and via stacks. `pg_ring` is drawn with it, from the bottom up:

1. the three feedback resistors, each under its stage's output;
2. the NMOS row (rail shunt and its start switch, then the three stage arrays), with the `vss` rail over the arrays' source tracks;
3. the PMOS row (stage-2 feedback switch, the three stage arrays with the reset beside stage 1, and the stage-1 feedback switch beside stage 3), each stage's PMOS array above its NMOS array with the gate landings in one line and joined by one Metal2 strap;
4. the header with the decoupling and the bleed beside it, and over it the `vdd`, `vv` and upper `vss` rails;
5. the series capacitors over the header, each top plate landed on its node's strap.

`n1` and `n2` cross the gap between the rows on Metal3 to the next stage's gate strap, and `mon` returns over the PMOS sources on Metal4 to the stage-1 gate. `vctrl` and `start` run on Metal5 trunks, `vctrl` at the left edge and `start` beside the reset.

Each layout attempt below was extracted with `signoff extract signoff/uwb_pg.toml pg_ring` and measured with `python3 scripts/ring_cost.py --corner ss build/extracted/pg_ring.spice` (and `--corner tt`), which prints the wiring of each ring node and f0 at `vctrl` = 0 as extracted, with every wire resistor set to 1 mΩ and with every wire capacitor removed. Attempt 7 was measured with a one-off variant of that script, which writes the same deck and is not committed. f0 is in GHz, wiring in fF, area in µm² (the cell's bounding box).

| Attempt | Change | `n1`, `n2`, `mon` | R shorted | C removed | Area | `ss` | `tt` |
|---|---|---|---|---|---|---|---|
| 5 | first rows layout of the first ring (2 µm fingers), capacitors over the NMOS row, one via at each strap | 30.9, 29.0, 22.5 | 1.174 | 1.295 | 1,867 | 4.863 | |
| 6 | resized ring, tracks spread over each finger, capacitors over the header with the node on the top plate, 400 nm more between each gate bus and the tie ring | 29.9, 27.2, 24.6 | 1.266 | 1.221 | 2,198 | 4.881 | |
| 7 | as 6 with two vias on each strip, four on each gate bus, 800 nm node straps, 1 µm supply straps kept 1 µm from the nodes, and strips as narrow as their contacts | 30.2, 27.6, 26.9 | 1.113 | 1.235 | 2,198 | 5.512 | |
| 8 | as 7 with the header as 60 fingers of 10 µm beside the decoupling, the `vss` rail over the NMOS row, the stage-1 feedback switch beside stage 3, the NMOS drain tracks doubled on Metal3 and the resistors turned to face their stages | 29.4, 26.3, 25.4 | 1.118 | 1.225 | 1,993 | 5.538 | 6.726 |

Attempt 8 is kept. In `signoff run` (the `.ci/run` of the commit that recorded it) it gives `f0_high` 5.538 GHz at `ss`, 6.726 GHz at `tt` and 8.158 GHz at `ff`, `f0_low` 3.09 GHz at `ff`, a spread of 0.0035 over the 40 samples of `f0_sigma` at `tt` with `vctrl` at 0.704 V, and grows tenfold from the start-up kick at every corner.

The wire resistance cost most in attempt 6. There each strap landed on a track through one Via2 and each gate through one Via1, so the stage outputs saw about 12 Ω of wiring and the gates 26 Ω more (effective resistances computed from the extracted network). With more vias the resistance ratio fell from 1.27 to 1.11. One attempt with 600 nm node straps, which hold one via across, gave 5.26 GHz at `ss`, and 1.2 µm straps gave 5.50 GHz, so 800 nm was kept.

The capacitance is now mostly inside the arrays. Each stage array was extracted alone with the same settings: the stage-1 PMOS drain carries 5.9 fF, the stage-1 NMOS drain 4.8 fF (3.9 fF of it to `s1`), and the stage-2 gates 3.5 fF (PMOS) and 2.5 fF (NMOS), 16.7 fF of `n1`'s 29.4 fF before any wire. The Metal1 strips of source and drain face each other along every finger, and the gate bus and its poly strap lie over the tie ring's well. Strips as narrow as their contacts saved 0.7 fF a PMOS array, 4 µm fingers saved nothing in f0, and more space between the gate bus and the ring saved 0.8 fF of each gate's coupling but cost area and gave no f0. The aims of at most 15 fF a node and a capacitance ratio of at most 1.15 are therefore not met with finger arrays of this size, and both are listed in `signoff/pending`. The resistance ratio (1.12) meets its 1.15.

## First periods of a burst

A burst lasts two or three periods and starts from the stop state with `vv` at VDD. The `ring` bench holds `vctrl` at the point that gives 5.0 GHz at `tt` on attempt 8 (0.704 V, found with `python3 scripts/ring_cost.py --corner tt --vctrl V` at 0.700, 0.705 and 0.710 V) and prints the frequency of the first two periods after `start` rises beside the settled f0. The figures below are from `signoff sim signoff/uwb_pg.toml ring --corner tt,ss,ff --samples 0`.

| Corner | Settled f0 | First two periods | Ratio |
|---|---|---|---|
| tt | 5.008 | 5.122 | 1.023 |
| ss | 2.801 | 3.002 | 1.072 |
| ff | 7.217 | 7.191 | 0.996 |

At the trim point the burst ran up to 7 % faster than the settled ring at `ss`, and on the schematic of the whole generator the code-3 burst ran 5.6 % (`tt`) and 14 % (`ff`) above the 5 GHz of the `cal`-mode trim. The decoupling on `vv` holds it at VDD through the first periods, so the decoupling was cut from five fingers of 8 µm × 2 µm to three. With none at all the ring stopped from `vctrl` = 0.8 V at `ss` (`tune` on the extracted ring), and with one finger the burst ran 3.9 % slow at `ff`. With three fingers the extracted ring gives the figures below (`signoff sim signoff/uwb_pg.toml ring --corner tt,ss,ff --samples 0`, and `tune` at each corner).

| Corner | Settled f0 | First two periods | Ratio |
|---|---|---|---|
| tt | 5.000 | 5.008 | 1.002 |
| ss | 2.794 | 2.832 | 1.014 |
| ff | 7.178 | 7.123 | 0.992 |

`tune` then gives `f0_high` 5.504 GHz at `ss` (5.538 GHz with five fingers), 6.679 GHz at `tt` and 8.094 GHz at `ff`, `f0_low` 3.117 GHz at `ff`, and is monotonic at every corner. The cut costs 34 MHz of `f0_high` at `ss`, which leaves 4 MHz of margin, and makes the ring 1,964.8 µm². The benches' load on `mon` then followed the buffer's first stage to two fingers of the same width, and `tune` gives `f0_high` 5.509 GHz at `ss`, 6.686 GHz at `tt` and 8.101 GHz at `ff`, and `f0_low` 3.119 GHz at `ff` (`signoff sim signoff/uwb_pg.toml tune --corner ss,tt,ff --samples 0` in a project copy). The first-period figures above were run with the one-finger load. The balanced output stage then changed the load again: a 1.2/1.8 µm first stage whose pull-up is cut and whose output is held low in `cal` mode, followed by a 2/4 µm inverter (`doc/spectrum_study.md`). `tune` and `ring` judge the ring with `cal` high and load `mon` with the stage in that state, and `startup` with the stage running. `signoff sim signoff/uwb_pg.toml tune ring startup --corner ss,tt,ff --samples 0` then gives `f0_high` 5.5136 GHz at `ss`, 6.69 GHz at `tt` and 8.11 GHz at `ff`, `f0_low` 3.1248 GHz at `ff`, and 5.0063 GHz at `tt` at the fixed `vctrl` of `ring.sp`. On the schematic of `uwb_pg` the `pulse` bench reads the code-3 burst 0.39 %, 1.07 % and 2.98 % off the `cal`-mode trim at `tt`, `ss` and `ff`, so the project's 2 % row still misses at `ff` (`doc/spectrum_study.md`, "The burst's own frequency").

## The first buffer stage in the ring

The output buffer's first stage is drawn inside `pg_ring`, so that the ring's extraction carries the real load on `mon` and the top cell adds no wire to it. It is the inverter of the balanced output stage (`doc/spectrum_study.md`), an NMOS of 1.2 µm and a PMOS of 1.8 µm (2.4 µm and 6 µm since attempt 16), with the 20 µm PMOS header and the 0.6 µm hold device that `cal` uses to cut its pull-up and hold `monb` low. The inverter stands right of stage 3, its PMOS in the PMOS row and its NMOS under it, gate over gate. A 400 nm Metal2 strap joins the two gates, and a second one crosses the row gap from it to `mon`'s column at stage 3's output. The hold device lies under the NMOS, the header in the corner beside the bleed, and one Metal3 column joins the three drains on `monb`. `cal` runs up a Metal5 trunk at the right edge. `tune`, `ring` and `startup` load `monb` with the buffer's second stage (2/4 µm, 4/8 µm since attempt 16) on a supply of its own, with `cal` high in `tune` and `ring` and low in `startup`.

Each attempt below was extracted with `signoff extract signoff/uwb_pg.toml pg_ring` and run with the deck of `scripts/ring_cost.py` at `ss` and `vctrl` = 0: as extracted, with every wire resistor set to 1 mΩ and with every wire capacitor removed. Attempt 8 is the ring of "Layout in rows" with the first stage on an ideal wire in the bench, and attempt 9 was run on that bench too. The others were run on the bench of this section. Area is the cell's bounding box. f0 is in GHz and wiring in fF.

| Attempt | Change | `n1`, `n2`, `mon` | R shorted | C removed | Area (µm²) | f0 at `ss` |
|---|---|---|---|---|---|---|
| 8 | the ring of "Layout in rows", first stage on an ideal wire | 29.4, 26.2, 25.2 | 1.125 | 1.224 | 1,964.8 | 5.514 |
| 9 | as 8 with the reset as one 1 µm finger and no dummies, whose two dummies had sat on `n1` | 28.8, 26.1, 25.1 | 1.125 | 1.223 | 1,943.1 | 5.535 |
| 10 | as 9 with the first stage drawn right of the stage-1 feedback switch, 800 nm straps from `mon` | 28.8, 26.1, 28.9 | 1.124 | 1.232 | 2,099.3 | 5.504 |
| 10a | as 10 with the first stage between stage 3 and the feedback switch, 400 nm straps | 28.9, 26.2, 28.2 | 1.125 | 1.231 | 2,099.3 | 5.508 |
| 11 | as 10a with the stage-1 feedback switch drawn as one 3 µm finger at each end of stage 3's PMOS (6 µm instead of 2 µm), on `mon`'s outer drains | 28.8, 26.4, 28.5 | 1.124 | 1.228 | 1,980.5 | 5.516 |
| 11a | as 11 with 6 µm series capacitors instead of 8 µm | 28.3, 25.8, 28.4 | 1.126 | 1.220 | 1,980.5 | 5.531 |
| 11b | as 11a with the upper `vss` rail moved from under the capacitors' plates to above them, and 1 µm wide | 28.1, 25.7, 28.4 | 1.126 | 1.217 | 1,980.5 | 5.543 |
| 11c | as 11b with `mon`'s return 1.2 µm wide instead of 800 nm | 28.3, 25.8, 29.1 | 1.123 | 1.221 | 1,980.5 | 5.546 |
| 11d | as 11c with a start switch of 28 fingers instead of 26, and the `vss` column 0.7 µm further in | 28.4, 25.8, 29.2 | 1.124 | 1.221 | 1,986.3 | 5.551 |
| 12 | as 11d with the reset as two 0.5 µm fingers, `n1` on the inner drain and the dummies on `vdd`, and a hold device of 0.3 µm fingers | 28.5, 25.8, 29.2 | 1.124 | 1.222 | 1,986.3 | 5.552 |
| 13 | as 12 with the supply straps 1 µm apart instead of 2 µm, and allowed to within 0.5 µm of a ring node instead of 1 µm | 28.9, 25.7, 28.9 | 1.111 | 1.222 | 1,986.3 | 5.612 |
| 14 | as 13 with 8 µm series capacitors again, the upper `vss` rail above their plates from the header's right end | 29.4, 26.2, 29.1 | 1.110 | 1.228 | 1,986.3 | 5.603 |
| 15 | as 14 with the `vv` decoupling mirrored, so that its tie to the upper `vss` rail rises at its right end and leaves room for stage 2's `vv` straps | 29.4, 26.3, 29.2 | 1.104 | 1.229 | 1,986.3 | 5.632 |
| 16 | as 15 with the first stage widened to 2.4/6 µm (two fingers each) and `monb` loaded with the second stage of 4/8 µm, for the drawn output chain | 29.4, 26.3, 29.2 | 1.104 | 1.227 | 1,986.3 | 5.592 |
| 17 | as 16 with the `vv` decoupling's fingers 5.4 µm wide instead of 8 µm, for the burst offset on the extracted top | 29.4, 26.3, 29.2 | 1.104 | 1.227 | 1,986.3 | 5.591 |

Attempt 17 is kept. On the extracted top cell the code-3 burst ran 2.37 % above the `cal`-mode trim at `ff` with attempt 16, over the project's 2 %. Two fingers of 8 µm left no room to tie the decoupling to `vv`, and neither did three fingers 1.3 µm long, so the three fingers were narrowed to 5.4 µm, which keeps the layout and cuts the capacitance by a third. The burst then runs 1.46 % above the trim at `ff`, 0.76 % at `tt` and 0.69 % at `ss` (`signoff sim signoff/uwb_pg.toml pulse --samples 0` on the extracted top, `doc/top.md`), and `f0_high` loses 1 MHz at `ss`.

Attempt 16 was kept before it. Its first stage is sized for the drawn buffer and filter, whose wiring on `monb` and `b2` cost the chain up to 12 dB of peak with the 1.2/1.8 µm stage (`doc/spectrum_study.md`, "With the buffer and filter drawn"). It costs 0.7 % at `ss` against attempt 15, through the larger gate on `mon`, and the ring keeps 1.7 % over the limit. Attempt 15 was kept before it. The 6 µm capacitors of attempts 11a to 13 doubled the code-3 burst's offset from the `cal`-mode trim on the schematic of `uwb_pg` (4.78 % at `ff` and 1.85 % at `tt`, against 2.56 % at `ff` with 8 µm and 3.55 % with 7 µm, `signoff sim signoff/uwb_pg.toml pulse` on project copies with only the capacitors changed), and the 9 MHz that they gave at `ss` are not worth it. Attempt 9 was dropped, because an array without dummies fails `pSD.c`, `Cnt.f` and `Act.b` at its ends; attempt 12 keeps the reset's dummies and moves them onto `vdd`. The hold device grew from 0.25 µm to 0.3 µm fingers, because 0.25 µm of diffusion does not enclose a contact (`Cnt.c`, `M1.c1`). The first stage's wiring costs 0.6 % (attempts 9 and 10), and the stage-1 switch in stage 3's array took back its area.

One-off runs on the netlist of attempt 11a showed where the rest of the loss lies. Shorting the wire resistors of one net at a time gave 2.9 % for `vss`, 2.6 % for `vv`, 1.5 % for `vdd`, and 1.0 % to 1.7 % for each ring node. Removing the capacitance of one feedback node at a time gave 1.4 % for `r3c`, 1.3 % for `r2c`, 0.9 % for `r2g` and 0.4 % for `r1g`. From the `vss` port, the sources of stage 2's and stage 3's NMOS saw 3.8 Ω and 4.2 Ω and the start switch 2.1 Ω on attempt 12 (effective resistances of the extracted network, every source of an array joined). The denser straps of attempt 13 cut them to 2.7, 3.1 and 1.0 Ω and gave 1.1 % at `ss`. Stage 2's PMOS still reached the header's drains through 6.6 Ω of `vv` (stage 1's through 3.4 Ω), because the decoupling's tie to the upper `vss` rail blocked its `vv` straps. Mirroring the decoupling (attempt 15) cut that to 4.4 Ω and gave 0.5 %. The sizes and straps tried on the way are in the next table, from the same deck; none was kept.

| Base | Change | `n1`, `n2`, `mon` | R shorted | C removed | Area (µm²) | f0 at `ss` |
|---|---|---|---|---|---|---|
| 9 | start switch of 34 fingers | 29.1, 26.3, 25.2 | 1.120 | 1.224 | 2,074.6 | 5.590 |
| 9 | header of 70 fingers | 28.8, 26.0, 25.3 | 1.122 | 1.223 | 1,970.8 | 5.566 |
| 9 | stage PMOS of 16 fingers | 30.2, 27.6, 26.7 | 1.133 | 1.217 | 1,997.7 | 5.529 |
| 9 | 7 µm series capacitors | 28.5, 25.9, 25.1 | 1.126 | 1.219 | 1,943.1 | 5.547 |
| 9 | 9 µm series capacitors | 29.0, 26.3, 25.1 | 1.125 | 1.229 | 1,943.1 | 5.515 |
| 10a | 7 µm series capacitors | 28.6, 26.0, 28.2 | 1.126 | 1.226 | 2,099.3 | 5.520 |
| 10a | 6 µm series capacitors | 28.4, 25.7, 28.1 | 1.126 | 1.222 | 2,099.3 | 5.528 |
| 10a | feedback units 1.5 µm long | 28.9, 26.2, 28.2 | 1.124 | 1.235 | 2,066.8 | 5.499 |
| 10a | feedback units 2.5 µm long | 28.9, 26.2, 28.2 | 1.125 | 1.228 | 2,131.9 | 5.510 |
| 10a | 7 µm capacitors and a start switch of 34 fingers | 28.9, 26.2, 28.2 | 1.125 | 1.227 | 2,230.9 | 5.557 |
| 10a | 7 µm capacitors and a header of 70 fingers | 28.6, 25.9, 28.3 | 1.122 | 1.226 | 2,159.9 | 5.552 |
| 10a | 6 µm capacitors and the PMOS drain tracks doubled on Metal3, under `mon`'s return | 28.7, 26.0, 27.9 | 1.192 | 1.224 | 2,099.3 | 5.219 |
| 11b | 5 µm series capacitors | 27.9, 25.4, 28.3 | 1.127 | 1.214 | 1,980.5 | 5.537 |
| 11b | a 3 µm `vss` rail | 28.3, 25.8, 28.5 | 1.127 | 1.218 | 1,980.5 | 5.534 |
| 11c | a start switch of 28 fingers, `vss` column where it was | 28.4, 25.8, 29.2 | 1.124 | 1.221 | 2,008.9 | 5.551 |
| 11d | `mon`'s return 1.6 µm wide | 28.5, 25.9, 29.9 | 1.123 | 1.224 | 1,986.3 | 5.543 |
| 11d | 5.5 µm series capacitors | 28.3, 25.7, 29.2 | 1.124 | 1.219 | 1,986.3 | 5.551 |
| 11d | stage NMOS fingers of 2.6, 2.8, 3.2 and 3.4 µm | 28.3 to 28.6, 25.3 to 26.4, 28.6 to 29.7 | 1.118 to 1.129 | 1.213 to 1.234 | 1,961.7 to 2,010.9 | 5.503, 5.531, 5.548, 5.542 |
| 11d | stage PMOS fingers of 2.8 and 3.2 µm | 28.0 and 28.8, 25.4 and 26.2, 29.0 and 29.5 | 1.119 and 1.128 | 1.227 and 1.217 | 1,974.0 and 1,998.6 | 5.539, 5.553 |
| 12 | straps 0.5 µm and 0.3 µm from ring nodes, 2 µm apart | 28.7 and 29.4, 25.6 and 25.8, 29.0 | 1.121 and 1.119 | 1.221 and 1.223 | 1,986.3 | 5.570, 5.565 |
| 12 | straps 0.5 µm from ring nodes, 1.5 µm apart | 28.8, 25.7, 29.0 | 1.112 | 1.221 | 1,986.3 | 5.609 |
| 12 | straps 1 µm apart, 0.7, 0.3 and 0 µm from ring nodes | 28.8 to 29.9, 26.0 to 26.1, 29.0 to 29.2 | 1.111 to 1.115 | 1.223 to 1.225 | 1,986.3 | 5.592, 5.603, 5.599 |
| 13 | `mon`'s return 800 nm wide | 28.8, 25.6, 28.2 | 1.115 | 1.218 | 1,986.3 | 5.609 |
| 14 | 7 µm and 6 µm series capacitors | 29.2 and 28.9, 26.0 and 25.7, 29.0 and 28.9 | 1.111 | 1.225 and 1.221 | 1,986.3 | 5.610, 5.616 |

A wider start switch and a wider header each gave 0.5 % to 1 %, but the ring then leaves its 2,000 µm². Wider or narrower stage fingers, longer or shorter feedback units and a wider `vss` rail all lost speed. Straps closer than 0.5 µm to a ring node load the node more than they take from the supply's resistance. Start switches of 30 and 32 fingers and 8 µm capacitors on attempt 13 could not be drawn: the shifted parts left no room to tie the decoupling to `vv`, or the upper `vss` rail met the `vctrl` landing on the header's gate.

### The kept ring in sign-off

`signoff sim signoff/uwb_pg.toml tune ring startup --corner tt,ss,ff --samples 0 -j 2` on attempt 17 prints the figures below, in GHz.

| `vctrl` (V) | 0.0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.792 | 6.776 | 6.751 | 6.712 | 6.652 | 6.551 | 6.321 | 5.170 | 3.081 | 2.501 | 2.431 | 2.408 | 2.389 |
| ss | 5.591 | 5.571 | 5.541 | 5.496 | 5.427 | 5.293 | 4.832 | 2.870 | 1.963 | 1.857 | 1.835 | 1.817 | 1.798 |
| ff | 8.242 | 8.229 | 8.209 | 8.175 | 8.121 | 8.031 | 7.865 | 7.364 | 5.135 | 3.526 | 3.216 | 3.171 | 3.150 |

| Row | Figure | Limit | Result |
|---|---|---|---|
| `f0_high` | 5.591 GHz at `ss` (6.792 at `tt`, 8.242 at `ff`) | at least 5.5 GHz | met by 1.7 % |
| `f0_low` | 3.150 GHz at `ff` | at most 4.5 GHz | met |
| `f0_continuous` | 1 at every corner | 1 | met |
| `startup` (the project's own) | growth of at least 56.6 from a 10 mV kick, at `vctrl` 0 and 1.2 V | at least tenfold within 2 ns | met |

The stop-state current is 0.031 µA at `tt`, 0.008 µA at `ss` and 0.13 µA at `ff`. The ring bench holds `vctrl` at 0.708 V. There the first two periods after `start` rises are 0.9945, 0.9930 and 0.9915 times the settled f0 at `tt`, `ss` and `ff` (4.974, 2.734 and 7.273 GHz settled). Attempt 16 gave 5.592, 6.794 and 8.243 GHz at `vctrl` = 0 and first-period ratios of 1.0044, 1.0143 and 0.9928. Attempt 15 gave 5.632, 6.842 and 8.300 GHz at `vctrl` = 0, and in `signoff run` on a clean clone `f0_sigma` of 0.0025 over the 40 mismatch samples at `tt` (limit 0.02).
