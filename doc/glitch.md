# Glitch generator

The glitch generator turns each falling edge of `din` into one positive pulse on `start`, whose width is set by the two-bit code on `d0` and `d1`. It is three cells: `pg_glitch` forms the pulse, `pg_bank` loads its delay with switched MIM units, and `pg_start` drives the ring's `start` input with the OR of the pulse and `cal`.

A falling `din` edge raises `pulse`, the NOR of `din` and a delayed, inverted copy of it, at once. The copy passes through exactly three inverters (`x`, `y`, `z`), so `pulse` falls again when `z` rises, one delay later, and a rising `din` edge gives no pulse. The bank loads `x`, whose width-setting edge rises. Each unit hangs from `x` through its own NMOS switch on its top plate, with its bottom plate on `vss`, so an off unit floats behind an open switch: it adds no load to `x` and is never pushed below ground. The code reaches the switches through two latches that are transparent only while `din` is high, so a code change while `din` is low waits for the next rising edge and can't fire a pulse.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| `pg_glitch` | `din` | input | data, each falling edge fires one pulse |
| | `d0`, `d1` | input | width code, code 3 (`d1 d0` = 11) is the widest |
| | `x` | inout | the first inverter's output, which the bank loads |
| | `b0`, `b1` | output | latched code, to the bank's switches |
| | `pulse` | output | the pulse, to `pg_start` |
| `pg_bank` | `x` | inout | the loaded node |
| | `b0`, `b1` | input | switch gates: one unit on `b0`, two on `b1` |
| `pg_start` | `pulse`, `cal` | input | `start` is high while either is high |
| | `start` | output | to the ring's `start` input |
| all | `vdd`, `vss` | supply | 1.2 V and ground (`pg_bank` has `vss` only) |

## Sizes

| Part | NMOS | PMOS | Length |
|---|---|---|---|
| First delay inverter (`din` to `x`), and the latch clock (`din` to `dinb`) | 0.5 µm | 1 µm | 0.13 µm |
| Second and third delay inverters | 1 µm | 2 µm | 0.13 µm |
| Pulse NOR | 1 µm each | 2 µm each, in series | 0.13 µm |
| Latch devices | 0.5 µm | 0.5 µm | 0.13 µm |
| Bank switch, one a unit | 2 µm (2 fingers) | | 0.13 µm |
| Start NOR | 2 µm each (2 fingers) | 4 µm each, in series | 0.13 µm |
| Start driver | 4 µm (4 fingers) | 8 µm (4 fingers) | 0.13 µm |

The bank holds three 6.5 µm × 6.5 µm `cap_cmim` units in the order bit 1, bit 0, bit 1, inside a ring of twelve dummy units. The sizes are in `GlitchDesign` (`crates/uwb-pg/src/glitch.rs`). The units grew from 4.5 µm to 6.5 µm in the output spectrum study, which found that longer bursts widen the spectral window (`doc/spectrum_study.md`, "Longer bursts").

## Widths

The `glitch` testbench drives the extracted cells with the ring's start input as load (147 fF, the charge that the extracted `pg_ring` draws on `start` over a full edge at `ff`, the largest of the three corners). It chains every stimulus case into one transient at each code: a pulse after a code change made while `din` is high, three pulses at 100 MHz of which the last is the steady state, the first pulse after 50 ns with `din` high, and each cleared code bit raised and lowered again while `din` is low. Width is measured at VDD/2 on `start`. ngspice takes steps of up to 200 ps through the idle stretches and is forced to a time point every 50 ps around each edge. On the earlier layout, with a tie ring around every array, every width at `tt` lay within 0.84 ps of a run at a 1 ps maximum step, which took 741 s against 18 s on one core.

Steady-state widths in ps, printed by `signoff sim signoff/uwb_pg.toml glitch -j 3` on the extracted layout with one tie ring a row and 6.5 µm units, on the commit that drew the shared rings:

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Span | DNL (LSB) | Monotonic |
|---|---|---|---|---|---|---|---|
| `tt` | 270.0 | 523.4 | 774.2 | 1005.3 | 735.4 | 0.070 | 1 |
| `ss` | 345.0 | 663.3 | 979.5 | 1273.3 | 928.4 | 0.074 | 1 |
| `ff` | 210.8 | 403.1 | 592.3 | 764.3 | 553.5 | 0.077 | 1 |

The first pulse after 50 ns with `din` high differs from the steady-state width by at most 0.9 ps at these corners. The first pulse after a code change differs by at most 4.0 ps at `tt` and `ff` and by 9.2 ps at `ss` code 3 (1264.2 against 1273.3 ps). No rising edge of `din` and no code bit raised while `din` is low sent a pulse at any corner. Over the crossings of `doc/crossings.md` the first pulse after 50 ns stays within 2.0 ps, and the first pulse after a code change is up to 26.0 ps short at code 3 at `ss_hot_low` while every code stays monotonic.

Code 0 is 14 ps wider at `tt` than with a tie ring around every array (255.9 ps), and code 3 is 1.9 ps wider (1003.4 ps), so the span is 12 ps narrower. The delay path's wiring moved with the new placement (see "Layout"), most of all on `z`.

Over a whole `tt` run on the earlier layout (a copy of the bench that also records the plate) the top plate of bit 0's unit stays between −56 mV and 0.77 V, so an off unit is never clamped by its switch. An on unit charges only to about VDD less the switch's threshold, which is past the point where the second inverter switches.

The step error is systematic: each step is shorter than the one below it (253.4, 250.8 and 231.1 ps at `tt`), because the delay grows less than in proportion to the load on `x`. The unequal wiring of the units' top plates in the tiler (24.7 fF on bit 0's unit, 34.1 fF and 24.0 fF on bit 1's) works the other way and is smaller.

The first sizes (4.5 µm units) were chosen on the extracted cells. Before extraction those cells gave 98.5, 253.5, 367.3 and 471.9 ps at `tt` with a step error of 0.264 LSB (`signoff sim signoff/uwb_pg.toml glitch --corner tt --samples 0 --schematic`), because the wiring of `x`, `y` and `z` and the junctions that extraction adds slow every inverter of the delay path.

## Mismatch

`width_monotonic_mc` and `width_dnl_mc` run the bench at `tt` over 40 fixed-seed mismatch samples. In the same run as the widths every sample was monotonic, and the step error ranged from 0.054 to 0.094 LSB. The widths spread as follows (standard deviation over the 40 samples):

| Code | Mean | σ | Least | Greatest |
|---|---|---|---|---|
| 0 | 271.6 ps | 7.3 ps | 259.0 ps | 288.7 ps |
| 1 | 525.7 ps | 10.9 ps | 501.9 ps | 548.4 ps |
| 2 | 777.8 ps | 13.7 ps | 747.7 ps | 800.3 ps |
| 3 | 1010.0 ps | 19.3 ps | 962.6 ps | 1041.7 ps |

Most of the spread moves every code together, so the span spreads over 694.3 to 759.1 ps.

## Fault

`bank_unit_open` leaves the second unit of bit 1 off its switch (`tests/faults/bank_unit_open.patch`). Bit 1 then adds one unit, so codes 1 and 2 differ only by the load of the open unit's switch. On the layout with one tie ring a row, `signoff run signoff/uwb_pg.toml --only faults -j 3` (35 min on three cores) found `width_dnl` catching it at every corner (0.883 to 0.900 LSB) and `width_dnl_mc` in every sample (0.841 to 0.964 LSB). Code 2 stays 15 to 21 ps wider than code 1 at the corners and 7 to 27 ps in the samples, so `width_monotonic` and `width_monotonic_mc` still hold and both entries are listed misses in `signoff/pending`.


## Energy

Energy per pulse counts the charge drawn from `vdd` over two steady 10 ns periods, both `din` edges included, and the energy that the `din` source delivers, divided by the two pulses. On the same run as the widths:

| Corner | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|
| `tt` | 0.477 pJ | 0.569 pJ | 0.639 pJ | 0.708 pJ |
| `ss` | 0.478 pJ | 0.566 pJ | 0.634 pJ | 0.701 pJ |
| `ff` | 0.478 pJ | 0.573 pJ | 0.646 pJ | 0.717 pJ |

This is about twice the plan's 0.3 pJ budget for the glitch generator and start logic. A copy of the `tt` run on the 4.5 µm bank with each cell on its own supply split it: at code 0 `pg_start` draws 0.28 pJ a pulse, of which charging the ring's 147 fF start input to 1.2 V costs 0.21 pJ, and `pg_glitch` with the bank 0.18 pJ, which grows to 0.31 pJ at code 3. The `din` source delivers 0.02 pJ a pulse. The whole-chain budget is rebuilt from simulated bursts in the spectrum study.

## Layout

Each cell is drawn in two rows, PMOS arrays above NMOS arrays with their inner gates facing a channel of Metal4 tracks, one track a net, reached from each pin by a Metal3 strap (`Rows` in `crates/enamel-grid/src/primitives/rows.rs`). The arrays of a row stand side by side inside one tie ring, and the PMOS row lies in one NWell. Every array keeps a dummy finger at each end, whose gate is tied to the row's ring and whose diffusion repeats the net beside it. The ring and each array's source track on the rail net are strapped to the row's Metal4 rail, `vdd` above the PMOS row and `vss` below the NMOS row.

`pg_bank` keeps its layout, the MIM tiler above one switch array in its own tie ring, because a row of one array gains nothing from a shared ring. Its GDS is the same as before the shared rings.

| Cell | Area, a ring around every array | Area, one ring a row |
|---|---|---|
| `pg_glitch` | 949.0 µm² (55.0 µm × 17.3 µm) | 576.3 µm² (32.3 µm × 17.9 µm) |
| `pg_start` | 203.7 µm² (13.9 µm × 14.7 µm) | 168.1 µm² (11.0 µm × 15.3 µm) |
| `pg_bank` | 2,233.2 µm² (46.1 µm × 48.4 µm) | unchanged |

The areas were printed by `signoff run signoff/uwb_pg.toml --only drc,lvs,pex,lef`, in which `drc`, `lvs`, `pex` and `lef` passed, once on the commit before the shared rings and once on the commit that drew them. The earlier areas are also those that `.ci/run` reported when the glitch generator was added. `pg_glitch` lost 39 % of its area and `pg_start` 17 %. The saving comes from the ring and well margin of every array, the 1 µm space between columns, and a stagger of 0.4 µm in place of 0.8 µm between the two parts of a column. Both cells grew 0.6 µm taller, because their channels need one more track once the columns stand closer (8 in `pg_glitch`, 4 in `pg_start`).

The wiring of the cells with one ring a row, as the same run extracted it. The bank's GDS did not change, and `x` (7.1 fF) and bit 0's top plate (24.7 fF) read as before:

| Cell | Wiring | Fast nodes |
|---|---|---|
| `pg_glitch` | 110.6 fF (117.8 fF before) | `x` 9.3 fF, `y` 8.6 fF, `z` 9.1 fF, `pulse` 5.1 fF |
| `pg_bank` | 76.2 fF | `x` 7.1 fF, unit top plates 24.7, 34.1 and 24.0 fF |
| `pg_start` | 18.9 fF (20.4 fF before) | `sn` 8.5 fF, `start` 4.9 fF |

The node figures are the sums of the extracted capacitors on each net (`signoff extract signoff/uwb_pg.toml pg_glitch pg_start`, then `python3 scripts/wiring.py build/extracted/pg_glitch.spice --nets x,y,z,pulse`). With a ring around every array the same commands gave `x` 9.8 fF, `y` 8.6 fF, `z` 7.9 fF, `pulse` 5.8 fF, `sn` 9.9 fF and `start` 5.5 fF. Most of the bank's area is the tiler's ring of dummy units and the space between its rows, where the plate buses run.
