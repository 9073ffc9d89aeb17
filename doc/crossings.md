# Crossing study

The signed-off corners hold the supply at 1.2 V and the temperature at 27 °C. The crossings below cover the rest of the operating range (1.14 V to 1.26 V, −40 °C to 85 °C) and the skews of transistors against passives. They are run outside CI, on the extracted netlists, with the benches in full and their figures judged against the binding limits of the specification.

Each crossing is a corner of `signoff/crossings.toml`, which includes the project's configuration, and runs with

```
signoff sim signoff/crossings.toml tune --corner CROSSING -j 1 --out build/signoff/cross_CROSSING
```

## Ring oscillator

`pulse` waits for the buffer, the filter and the top cell, and is listed in `signoff/pending`. The figures below were printed on the rows layout of attempt 8 of the ring study by `signoff sim signoff/crossings.toml tune -j 2 --out build/signoff/cross_all`, which runs every crossing in one call. f0 is in GHz and the stop current in µA.

| Crossing | MOS | Passives | VDD | Temperature | f0 at 0 V | f0 at 1.2 V | Monotonic | Stop current | f0_high (at least 5.5) | f0_low (at most 4.5) |
|---|---|---|---|---|---|---|---|---|---|---|
| `ss_hot_low` | ss | wcs | 1.14 V | 85 °C | 4.93 | 1.67 | 1 | 0.021 | missed | met |
| `ss_cold_low` | ss | wcs | 1.14 V | −40 °C | 4.95 | 1.44 | 1 | 0.006 | missed | met |
| `ff_cold_high` | ff | bcs | 1.26 V | −40 °C | 8.93 | 3.27 | 1 | 0.127 | met | met |
| `ff_hot_low` | ff | bcs | 1.14 V | 85 °C | 7.46 | 2.95 | 1 | 0.527 | met | met |
| `ss_fast_passives` | ss | bcs | 1.20 V | 27 °C | 5.53 | 1.77 | 1 | 0.013 | met | met |
| `ff_slow_passives` | ff | wcs | 1.20 V | 27 °C | 8.15 | 3.09 | 1 | 0.202 | met | met |
| `sf` | sf | typ | 1.20 V | 27 °C | 6.87 | 2.52 | 1 | 0.042 | met | met |
| `fs` | fs | typ | 1.20 V | 27 °C | 6.59 | 2.23 | 1 | 0.085 | met | met |

Every step of every crossing oscillates with full swing, and f0 falls at every step, so `f0_continuous` holds across the whole range. The stop current is leakage only.

The top of the range misses at both slow crossings at 1.14 V, by 10 %, which is about what the lower supply costs a ring that meets `f0_high` at `ss` by 0.7 %. `ss_fast_passives` meets it by 0.5 %. Both misses are listed in `signoff/pending`. Note that at the two slow crossings at 1.14 V the ring can't reach the 5.0 GHz trim target at all, so the `pulse` bench would trim to its fastest point there.

At `ss_cold_low` with `vctrl` = 1.2 V the ring runs at 1.44 GHz, above the 1.3 GHz that the 7.5 ns sweep of `tune` can measure.

## Glitch generator

`glitch` runs on the extracted `pg_glitch`, `pg_bank` and `pg_start` with the ring's start input as load. The figures below were printed by `signoff sim signoff/crossings.toml glitch --samples 0`, which runs every crossing and the three signed-off corners in one call, on the layout of the commit that added the glitch generator. Widths are the steady-state widths in ps at VDD/2 on `start`, and energy is per pulse at code 3 with both `din` edges.

| Crossing | Code 0 | Code 1 | Code 2 | Code 3 | Span | DNL (LSB) | Monotonic | Energy (pJ) |
|---|---|---|---|---|---|---|---|---|
| `ss_hot_low` | 373.1 | 610.6 | 821.3 | 1008.1 | 635.1 | 0.135 | 1 | 0.558 |
| `ss_cold_low` | 372.4 | 579.4 | 760.9 | 922.3 | 549.9 | 0.147 | 1 | 0.543 |
| `ff_cold_high` | 181.7 | 298.0 | 396.5 | 479.7 | 298.1 | 0.178 | 1 | 0.683 |
| `ff_hot_low` | 224.2 | 369.8 | 496.1 | 605.3 | 381.2 | 0.148 | 1 | 0.576 |
| `ss_fast_passives` | 327.7 | 517.8 | 682.3 | 823.9 | 496.2 | 0.161 | 1 | 0.599 |
| `ff_slow_passives` | 199.1 | 345.7 | 471.9 | 585.5 | 386.4 | 0.145 | 1 | 0.646 |
| `sf` | 265.1 | 410.5 | 537.5 | 648.4 | 383.3 | 0.146 | 1 | 0.615 |
| `fs` | 247.6 | 443.1 | 612.5 | 759.5 | 512.0 | 0.155 | 1 | 0.625 |

`width_monotonic`, `width_dnl` and `width_span` hold at every crossing. The smallest span is 298 ps at `ff_cold_high` and the largest step error is 0.178 LSB there. The first pulse after 50 ns with `din` high and the first pulse after a code change stay within 4.2 ps of the steady-state width at every crossing (the largest difference is the code-change pulse at code 0 at `ss_cold_low`), and no code bit raised while `din` is low and no rising `din` edge sent a pulse.
