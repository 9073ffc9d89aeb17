# Output buffer and filter

The output buffer `pg_buffer` takes the ring's buffered monitor `monb` and drives `bo` while a burst runs. Outside a burst a return switch holds `bo` at the mid-rail node `mid`. The high-pass filter `pg_filter` takes `bo` to the antenna's port `out` through a twin-T notch and a second-order RC high-pass. The first inverter of the buffer is drawn inside `pg_ring` (`doc/ring_study.md`, "The first buffer stage in the ring"). The stage was chosen on the chain of `benches/study/chain.py` (`doc/spectrum_study.md`), and both cells are drawn, checked and extracted in `signoff run`.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| `pg_buffer` | `monb` | input | the ring's first buffer stage, at the left edge |
| | `start` | input | high while a burst runs, at the right edge |
| | `cal` | input | high in `cal` mode, when the last stage must stay off, at the right edge |
| | `bo` | output | the last stage's output, at the right edge towards the filter |
| | `mid` | inout | the mid-rail node, held by the divider and its plate |
| | `vdd`, `vss` | supply | 1.2 V and ground, on Metal4 at the left edge, clear of the plate |
| `pg_filter` | `bo` | input | at the left edge |
| | `out` | output | the last plate's Metal5 at the right edge |
| | `vss` | supply | the Metal4 rail over the notch's resistors |

## Sizes

Every transistor is an `sg13_lv` device with l = 0.13 µm. The sizes are in `BufferDesign` (`crates/uwb-pg/src/output.rs`) and `FilterDesign` (`crates/uwb-pg/src/filter.rs`).

| Part | NMOS | PMOS |
|---|---|---|
| Second stage, `monb` to `b2` | 4 µm (4 fingers) | 8 µm (4 fingers) |
| `cal` inverter | 0.5 µm | 1 µm |
| Enable NAND | 8 µm on `start` and 8 µm on `calb`, in series | 8 µm on `start`, 2 µm on `calb` |
| Enable inverter, `enb` to `en` | 4 µm | 8 µm |
| Last stage, `b2` to `bo` | 8 µm input and 8 µm enable, stacked | 16 µm input and 16 µm enable, stacked |
| Return switch, `bo` to `mid` | 8 µm on `enb` | 16 µm on `en` |

| Part | Value | Drawn as |
|---|---|---|
| Mid-rail divider | two `rppd` of about 12 kΩ, `vdd` to `mid` and `mid` to `vss` | 0.5 µm × 23 µm each, on their sides over the rows |
| Mid-rail decoupling | 1.94 pF | one 36 µm `cap_cmim` plate, `mid` on TopMetal1 |
| Notch | R = 580 Ω, C = 165.2 fF | `rppd` 1 µm × 1.96 µm, R/2 1 µm × 0.85 µm, plates of 10.495 µm and 14.84 µm |
| First series capacitor | 340 fF | 15.055 µm plate |
| Shunt resistor | 244.6 Ω | `rppd` 1 µm × 0.67 µm |
| Second series capacitor, to `out` | 468.6 fF | 17.675 µm plate |

A resistor's length counts the 70 Ω of its two ends, at 260 Ω a square, and is rounded to 10 nm. The notch's R is 580 Ω and not the 660.7 Ω of the study. The drawn filter's wiring put the notch at 1.35 GHz instead of 1.45 GHz at `tt` and raised the line at 1.6 GHz by 2.5 dB at `ss` (AC runs of the extracted filter into 50 Ω and 150 fF from a 30 Ω source). With 580 Ω the extracted filter is within 1 dB of the ideal one at 1.0 GHz and 1.6 GHz at `ss`.

## Layout

The buffer's logic is two rows of the library's `Rows` (`primitives/rows.rs`), PMOS over NMOS around a channel of Metal4 tracks, in signal order from the ring's side: the second stage, the last stage, the return switch, the enable inverter, the NAND and the `cal` inverter. `monb` therefore enters at the left edge and `b2` runs one column. The NAND's pull-up on `calb` shares the `cal` inverter's PMOS array. Each stack of the last stage and of the NAND is ordered B A A B, its enable or `calb` device outermost, so that every dummy finger sits on `vdd` or `vss`. The return switch's dummies sit on `mid` and the `cal` inverter's on `calb`, both still nodes. The two divider resistors lie on their sides above the rows, and the 36 µm plate covers rows and resistors. Its bottom plate is `vss` and is tied to the rows' `vss` rail and to the resistors' rings through its via strip at the left. Each port leaves its track on a Metal4 wire over a row, where the rows draw no Metal4.

The filter lays nc1, nc2 and c1 in a row from `bo`, each bottom plate joined to the next plate's tab by a short Metal5 bridge, and c2 on c1. The notch's resistors lie in a band over nc1 and nc2 under a Metal4 `vss` rail, nc3 over the rail, and the shunt resistor under a corner of c1, whose bottom plate is `f1` itself.

| Cell | Size | Area |
|---|---|---|
| `pg_buffer` | 41.1 µm × 37.2 µm | 1,529.1 µm² |
| `pg_filter` | 47.8 µm × 38.5 µm | 1,841.2 µm² |
| together | | 3,370.3 µm², against an aim of 4,500 µm² |

Wiring of the fast nodes, from `signoff extract signoff/uwb_pg.toml pg_buffer pg_filter pg_ring` and `python3 scripts/wiring.py --nets NETS NETLIST`, which counts every wiring capacitor on a net, a coupling capacitor on both of its nets:

| Net | Cell | Wiring |
|---|---|---|
| `monb` (`b1`) | `pg_ring` | 4.3 fF |
| `monb` | `pg_buffer` | 6.8 fF |
| `b2` | `pg_buffer` | 13.4 fF |
| `bo` | `pg_buffer` | 22.0 fF |
| `bo` | `pg_filter` | 4.7 fF |
| `nb`, `nt`, `f1` | `pg_filter` | 7.8, 8.9, 11.8 fF |
| `out` | `pg_filter` | 6.6 fF |
| `en`, `enb` | `pg_buffer` | 14.5, 23.5 fF |

Most of a filter node's wiring is its bottom plate's Metal5 over the substrate. `bo` runs 30 µm on its track to the right edge.

## Sign-off

Both cells pass `drc`, `lvs` (47 devices and 7 ports in `pg_buffer`, 17 devices and 3 ports in `pg_filter`), `pex` and `lef` in `signoff run signoff/uwb_pg.toml`, and their LEF loads in OpenROAD in `tests/test_lef_openroad.py`. `pulse` still runs on the schematic of `uwb_pg`, which has no layout yet. The extracted cells are judged on the chain, as below.

## The extracted chain

The chain of `benches/study/chain.py` runs the extracted ring, glitch generator, bank, start logic, buffer and filter for 8 periods at every code, after a trim in `cal` mode on those cells (`doc/spectrum_study.md`, "With the buffer and filter drawn", run `s8_drawn`).

| Row | Limit | `tt` | `ss` | `ff` |
|---|---|---|---|---|
| `psd_mask` | at least 0 dB | 4.04 dB | 3.76 dB | 5.26 dB |
| `psd_peak` | at least −50 dBm/MHz | −47.17 | −46.23 | −50.02 (missed) |
| `bw10` | at least 500 MHz | 1,503 MHz | 1,231 MHz | 2,094 MHz |
| `energy` | at most 10 pJ | 6.86 pJ | 8.23 pJ | 6.54 pJ |
| `cal_mask` (project) | at least 0 dB | 26.91 dB | 24.99 dB | 29.31 dB |

Against the chain with the schematic buffer and the ideal ladder, the drawn cells first lost up to 12 dB of peak at `ss`, mostly through the wiring of `b2` and `bo`. The wider first and second stages and the notch's lower R were sized on the drawn cells to win it back. The study gives each run.
