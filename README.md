# enamel-grid

`make` builds every view. `make test` runs every test and the sign-off.

enamel-grid is a Rust library of analog layout primitives for IHP SG13G2 1.2 V CMOS. You describe a matched transistor array, a tiled resistor or capacitor, or a guard ring once, and the library writes its GDS (through gds21), its SPICE netlist (from the library's own netlister) and its LEF (through lef21). Its first design is an IR-UWB pulse generator, `uwb_pg`, built only from these primitives and sized in Rust.

## Tools you need

| Tool | Used for |
|---|---|
| Rust (cargo) | the library, the pulse generator and its views |
| `signoff` | the project's sign-off: the kit's KLayout DRC, Magic and netgen LVS, extraction and the benches against `signoff/uwb_pg.limits.toml` |
| ngspice, KLayout, Magic, netgen | run by `signoff`, and ngspice by the measures' tests |
| OpenROAD | reads every committed LEF in the tests |
| Python 3 | the benches' post-processing and its tests |
| the ihp-sg13g2 kit under `$PDK_ROOT` | models, rule decks and Magic's technology files |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, which `make test` prints at the end. `.ci/run` installs what it uses and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `crates/enamel-grid/` | geometry, the SG13G2 technology table, primitives (among them the two-row logic floorplan, `primitives/rows.rs`), netlister and writers |
| `crates/uwb-pg/` | the pulse generator's cells, the high-pass filter (`filter.rs`), the output buffer (`output.rs`), the top cell (`top.rs`) and the binary that writes every view into `build/` |
| `benches/` | ngspice decks and their post-processing, and in `benches/study/` the ring study and the output spectrum study. `glitch.sp` is written by `glitch_stim.py` |
| `signoff/` | `uwb_pg.toml`, the locked `uwb_pg.limits.toml` and `pending` |
| `views/` | committed LEF and schematic netlists, compared with fresh ones in every sign-off run |
| `scripts/` | the per-net wiring of an extracted netlist (`wiring.py`), the cost of the ring's wiring in f0 (`ring_cost.py`) and the ring's `cal`-mode f0 on the extracted top (`top_f0.py`) |
| `tests/` | the measures' tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | top cell datasheet (`top.md`), ring study, glitch generator datasheet, output buffer and filter datasheet, output spectrum study, the dissertation's figures recomputed (`study.md`), design review table and crossing study |

## Sign-off time

CI must end within 60 minutes on a two-core machine. `.ci/run` on a clean clone, run under `taskset -c 0,1` with an empty HOME, took 45 min 8 s (`make test` 2,708 s) for the commit that prints the fault builds' times (e02df4d), in which `pulse` runs on the extracted `uwb_pg` at three corners. `signoff run` reported 1,758 s for the benches, 797 s for the faults and 104 s for extraction, and the five fault builds took 6 s to 7 s each. The commit that took the pulse rows off the open items (7d1fa19) took 43 min 42 s (`make test` 2,622 s). Every simulation uses the KLU solver (`[spice]` in `signoff/uwb_pg.toml`), which halves a step on the extracted top. The commit that recorded the drawn buffer and filter took 48 min 21 s (`make test` 2,902 s), with `pulse` on the schematic and the default solver, of which `signoff run` spent 22 min 45 s on the benches, 22 min 54 s on the faults and 3 min on extraction. The commit that recorded the sign-off time of the ring with its first buffer stage took 38 min 38 s (`make test` 2,318 s), and the one that recorded the output chain with that stage 30 min 21 s (`make test` 1,821 s), of which `signoff run` spent 14 min 4 s on the benches and 14 min 26 s on the faults. The commit that added the balanced output stage took 27 min 1 s (`make test` 1,621 s). The commit that added the `pulse` bench and the output spectrum study took 41 min 58 s (`make test` 2,518 s). The commit that recorded the glitch generator's datasheet took 33 min 31 s. The commit that recorded the rows layout of the ring took 12 min 53 s. Time it again whenever a bench, a corner or a fault is added.

Each `[[fault]]` entry builds its views with `make fault-views FAULT=NAME`, in a cargo target folder of its own (`build/cargo/NAME`) that is seeded afresh from a copy of `target/`, and prints a line such as `fault build NAME: 6 s` into its build log. `make signoff` gathers these lines after the run (`make fault-times`). In the two timed runs above the five builds took 6 s to 9 s each. A build from an empty folder takes about 40 s on two cores.

One run of the `glitch` bench on the extracted cells takes about 18 s on one core at `tt`. It runs at three corners and over 40 mismatch samples, and the four `bank_unit_open` entries repeat it 86 times, which makes up most of the growth.

## Working on a cell

Build the views with `make`, then run one bench on the schematic while you design:

    signoff sim signoff/uwb_pg.toml tune --corner ss --schematic

The `pulse` bench runs on the extracted `uwb_pg`. One corner takes about 10 minutes on one core:

    signoff sim signoff/uwb_pg.toml pulse --corner ff --samples 0

and the whole sign-off with `make signoff` (about 40 minutes on two cores).

The output stage was chosen on the bursts of the drawn cells with the study's chain, before the top cell was drawn. Extract every cell, then run the chain on the extracted buffer and filter, with `vctrl` trimmed in `cal` mode on those cells (about 25 minutes on six cores):

    signoff extract signoff/uwb_pg.toml pg_ring pg_glitch pg_bank pg_start pg_buffer pg_filter
    python3 benches/study/chain.py NAME build/extracted/pg_buffer.spice 'LADDER' 8 --cells build/extracted --filter build/extracted/pg_filter.spice --trim --cal --cores 2,3,4,5,6,7

`--filter` puts a drawn filter in place of the ladder's, which then only names the run. `doc/spectrum_study.md` gives the ladder of the design and every option, `doc/output.md` the layout of the buffer and filter, and `doc/top.md` the top cell. Each run leaves its report in `build/signoff/uwb_pg/report.json`.

To see what the top cell does to the ring, extract it and measure f0 in `cal` mode on the top and on the ring alone, in one window:

    signoff extract signoff/uwb_pg.toml uwb_pg pg_ring
    python3 scripts/top_f0.py build/extracted/uwb_pg.spice --corner ss --window 5e-9 --cycles 8
    python3 scripts/top_f0.py build/extracted/pg_ring.spice --ring --corner ss --window 5e-9 --cycles 8

While you lay out the ring, `make ring-cost` extracts it and prints the wiring of `n1`, `n2` and `mon` and f0 at `ss` as extracted, with every wire resistor shorted and with every wire capacitor removed. `pg_ring` holds the output buffer's first stage, so the ring benches load its output `monb` with the buffer's second stage only, and `pg_buffer` starts from `monb`.

`make unit` also builds `uwb_pg` with every block and asks that each cut lie whole on both layers it joins (`Cell::cuts_off_their_layers`, `crates/enamel-grid/src/cell.rs`). The kit deck's enclosure rules don't ask that: its TV1.c rule passed a TopVia1 of `pg_buffer` that hung 60 nm off each side of its Metal5, in `signoff run` on fd565c9.
