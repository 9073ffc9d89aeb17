# Crossing study

The signed-off corners hold the supply at 1.2 V and the temperature at 27 °C. The crossings below cover the rest of the operating range (1.14 V to 1.26 V, −40 °C to 85 °C) and the skews of transistors against passives. They are run outside CI, on the extracted netlists, with the benches in full and their figures judged against the binding limits of the specification.

Each crossing is a corner of `signoff/crossings.toml`, which includes the project's configuration, and runs with

```
signoff sim signoff/crossings.toml tune --corner CROSSING -j 1 --out build/signoff/cross_CROSSING
```

## Ring oscillator

Only `pg_ring` is built, so only `tune` runs here. `glitch` and `pulse` wait for their blocks and are listed in `signoff/pending`. The figures below were printed by the command above on the layout of attempt 4 of the ring study. f0 is in GHz and the stop current in µA.

| Crossing | MOS | Passives | VDD | Temperature | f0 at 0 V | f0 at 1.2 V | Monotonic | Stop current | f0_high (at least 5.5) | f0_low (at most 4.5) |
|---|---|---|---|---|---|---|---|---|---|---|
| `ss_hot_low` | ss | wcs | 1.14 V | 85 °C | 4.07 | 1.55 | 1 | 0.018 | missed | met |
| `ss_cold_low` | ss | wcs | 1.14 V | −40 °C | 3.99 | 1.30 | 1 | 0.006 | missed | met |
| `ff_cold_high` | ff | bcs | 1.26 V | −40 °C | 7.05 | 3.02 | 1 | 0.128 | met | met |
| `ff_hot_low` | ff | bcs | 1.14 V | 85 °C | 6.07 | 2.73 | 1 | 0.385 | met | met |
| `ss_fast_passives` | ss | bcs | 1.20 V | 27 °C | 4.50 | 1.62 | 1 | 0.013 | missed | met |
| `ff_slow_passives` | ff | wcs | 1.20 V | 27 °C | 6.53 | 2.86 | 1 | 0.189 | met | met |
| `sf` | sf | typ | 1.20 V | 27 °C | 5.54 | 2.36 | 1 | 0.040 | met | met |
| `fs` | fs | typ | 1.20 V | 27 °C | 5.34 | 2.10 | 1 | 0.082 | missed | met |

Every step of every crossing oscillates with full swing, and f0 falls at every step, so `f0_continuous` holds across the whole range. The stop current is leakage only.

The top of the range misses at every slow crossing and at `fs`, as it does at `ss`. It is the same fault as the open `f0_high` row, the wiring of the stacked layout (see the ring study), and it is mended with that row. Note that at both slow crossings at 1.14 V the ring can't reach the 5.0 GHz trim target at all, so the `pulse` bench would trim to the fastest point there.

At `ss_cold_low` with `vctrl` = 1.2 V the ring runs at 1.30 GHz, at the slowest frequency that the 7.5 ns sweep of `tune` can measure. A slower ring at that crossing would read as a dead step.
