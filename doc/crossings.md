# Crossing study

The signed-off corners hold the supply at 1.2 V and the temperature at 27 °C. The crossings below cover the rest of the operating range (1.14 V to 1.26 V, −40 °C to 85 °C) and the skews of transistors against passives. They are run outside CI, on the extracted netlists, with the benches in full and their figures judged against the binding limits of the specification.

Each crossing is a corner of `signoff/crossings.toml`, which includes the project's configuration, and runs with

```
signoff sim signoff/crossings.toml tune --corner CROSSING -j 1 --out build/signoff/cross_CROSSING
```

## Ring oscillator

The figures below were printed on the rows layout of attempt 8 of the ring study, with its `vv` decoupling cut to three fingers and the one-finger first buffer stage as load, by `signoff sim signoff/crossings.toml tune -j 3 --out build/signoff/cross_tune`, which runs every crossing in one call (9 min 23 s). f0 is in GHz and the stop current in µA.

| Crossing | MOS | Passives | VDD | Temperature | f0 at 0 V | f0 at 1.2 V | Monotonic | Stop current | f0_high (at least 5.5) | f0_low (at most 4.5) |
|---|---|---|---|---|---|---|---|---|---|---|
| `ss_hot_low` | ss | wcs | 1.14 V | 85 °C | 4.904 | 1.67 | 1 | 0.016 | missed | met |
| `ss_cold_low` | ss | wcs | 1.14 V | −40 °C | 4.922 | 1.45 | 1 | 0.004 | missed | met |
| `ff_cold_high` | ff | bcs | 1.26 V | −40 °C | 8.849 | 3.31 | 1 | 0.088 | met | met |
| `ff_hot_low` | ff | bcs | 1.14 V | 85 °C | 7.411 | 2.98 | 1 | 0.468 | met | met |
| `ss_fast_passives` | ss | bcs | 1.20 V | 27 °C | 5.492 | 1.77 | 1 | 0.009 | missed | met |
| `ff_slow_passives` | ff | wcs | 1.20 V | 27 °C | 8.087 | 3.12 | 1 | 0.150 | met | met |
| `sf` | sf | typ | 1.20 V | 27 °C | 6.816 | 2.54 | 1 | 0.035 | met | met |
| `fs` | fs | typ | 1.20 V | 27 °C | 6.547 | 2.24 | 1 | 0.058 | met | met |

Every step of every crossing oscillates with full swing, and f0 falls at every step, so `f0_continuous` holds across the whole range. The stop current is leakage only.

The top of the range misses at both slow crossings at 1.14 V, by 10.8 % and 10.5 %, which is about what the lower supply costs a ring that meets `f0_high` at `ss` by 0.08 %. `ss_fast_passives` misses it by 0.14 % (5.4925 GHz). With five fingers on `vv` it met by 0.5 %; the cut that R14 needed took that margin. The three misses are listed in `signoff/pending`. At the two slow crossings at 1.14 V the extracted ring can't reach the 5.0 GHz trim target at all, so on the drawn generator the `pulse` bench would trim to its fastest point there.

At `ss_cold_low` with `vctrl` = 1.2 V the ring runs at 1.45 GHz, above the 1.3 GHz that the 7.5 ns sweep of `tune` can measure.

## Glitch generator

`glitch` runs on the extracted `pg_glitch`, `pg_bank` and `pg_start` with the ring's start input as load. The figures below were printed by `signoff sim signoff/crossings.toml glitch --samples 0`, which runs every crossing and the three signed-off corners in one call, on the layout with 6.5 µm bank units (`--out build/signoff/cross_glitch`). Widths are the steady-state widths in ps at VDD/2 on `start`, and energy is per pulse at code 3 with both `din` edges.

| Crossing | Code 0 | Code 1 | Code 2 | Code 3 | Span | DNL (LSB) | Monotonic | Energy (pJ) |
|---|---|---|---|---|---|---|---|---|
| `ss_hot_low` | 373.6 | 745.2 | 1108.3 | 1451.7 | 1078.1 | 0.095 | 1 | 0.644 |
| `ss_cold_low` | 372.9 | 698.0 | 1011.1 | 1304.1 | 931.2 | 0.083 | 1 | 0.620 |
| `ff_cold_high` | 182.0 | 355.5 | 518.8 | 670.7 | 488.7 | 0.072 | 1 | 0.784 |
| `ff_hot_low` | 224.6 | 444.1 | 655.7 | 851.6 | 627.0 | 0.075 | 1 | 0.667 |
| `ss_fast_passives` | 328.2 | 619.5 | 897.2 | 1151.0 | 822.8 | 0.090 | 1 | 0.679 |
| `ff_slow_passives` | 199.4 | 421.8 | 642.0 | 847.2 | 647.8 | 0.061 | 1 | 0.760 |
| `sf` | 265.5 | 487.3 | 702.7 | 902.5 | 637.0 | 0.072 | 1 | 0.707 |
| `fs` | 248.0 | 548.5 | 836.5 | 1102.6 | 854.5 | 0.079 | 1 | 0.724 |

`width_monotonic`, `width_dnl` and `width_span` hold at every crossing. The smallest span is 488.7 ps at `ff_cold_high` and the largest step error is 0.095 LSB at `ss_hot_low`. The first pulse after 50 ns with `din` high stays within 3.8 ps of the steady-state width at every crossing (the largest at `ss_hot_low`). The first pulse after a code change is shorter than the steady state at code 3 by up to 25.1 ps at `ss_hot_low` (10.5 ps at `ss_cold_low`, at most 5.3 ps elsewhere), and is still wider than code 2, so every code stays monotonic in every stimulus case. No code bit raised while `din` is low and no rising `din` edge sent a pulse. On the 4.5 µm bank the two other cases stayed within 4.2 ps of the steady state at every crossing.

## Pulse generator

`pulse` runs on the schematic of `uwb_pg`, because the top cell has no layout yet. It trims `vctrl` in `cal` mode at each crossing and then runs eight periods at each code. The figures below were printed by `signoff sim signoff/crossings.toml pulse -j 4 --samples 0 --out build/signoff/cross_pulse` (9 min 54 s) on the chosen point of `doc/spectrum_study.md`, with the two-finger first stage. Margin is the least over the four codes, with its code and line, and the peak is the highest in-band line.

| Corner or crossing | Trim | Margin (dB) | Peak (dBm/MHz) | bw10 (MHz) | Energy (pJ) | Periodic error | Code-3 burst (GHz) |
|---|---|---|---|---|---|---|---|
| `tt` | 0.741 V, 5.009 GHz | 1.90 (code 2, 1.6 GHz) | −51.90 | 2,228 | 4.47 | 0.25 % | 5.019 (0.39 %) |
| `ss` | 0.642 V, 5.016 GHz | −0.46 (code 2, 1.6 GHz) | −51.34 | 1,496 | 5.09 | 0.72 % | 4.946 (1.07 %) |
| `ff` | 0.843 V, 5.010 GHz | −0.55 (code 3, 1.0 GHz) | −54.44 | 3,593 | 4.59 | 0.23 % | 5.149 (2.98 %) |
| `ss_hot_low` | 0.606 V, 5.008 GHz | 0.04 (code 3, 1.6 GHz) | −53.09 | 1,509 | 5.28 | 0.69 % | 4.957 (0.87 %) |
| `ss_cold_low` | 0.529 V, 4.991 GHz | 0.98 (code 3, 1.6 GHz) | −52.62 | 1,418 | 4.70 | 0.59 % | 4.922 (1.57 %) |
| `ff_cold_high` | 0.866 V, 4.997 GHz | −0.01 (code 3, 1.0 GHz) | −52.54 | 4,794 | 4.35 | 0.23 % | 5.372 (7.43 %) |
| `ff_hot_low` | 0.822 V, 5.001 GHz | −0.62 (code 3, 1.0 GHz) | −55.23 | 2,808 | 4.17 | 0.22 % | 5.106 (2.12 %) |
| `ss_fast_passives` | 0.643 V, 4.987 GHz | −1.19 (code 3, 1.0 GHz) | −55.90 | 2,049 | 4.86 | 0.13 % | 4.941 (1.17 %) |
| `ff_slow_passives` | 0.841 V, 5.007 GHz | −2.98 (code 3, 1.6 GHz) | −49.91 | 2,447 | 4.55 | 0.37 % | 5.126 (2.52 %) |
| `sf` | 0.779 V, 4.991 GHz | 0.64 (code 2, 1.6 GHz) | −53.63 | 2,477 | 4.44 | 0.28 % | 4.987 (0.27 %) |
| `fs` | 0.701 V, 4.991 GHz | 3.04 (code 2, 1.6 GHz) | −51.39 | 2,102 | 5.16 | 0.25 % | 4.990 (0.20 %) |

`energy`, `bw10` and the periodic error hold everywhere. `psd_mask` misses at six of the eleven, worst at `ff_slow_passives` (−2.98 dB at 1.6 GHz), where the slow passives lower the filter's corners while the fast transistors keep the burst strong; that is also the only place where `psd_peak` is met (−49.91 dBm/MHz). The burst's own frequency is more than 2 % off the trim at all four fast crossings, up to 7.43 % at `ff_cold_high`. The schematic ring reaches the 5 GHz trim at the slow crossings at 1.14 V, which the extracted ring does not (see above), so these figures will move once `uwb_pg` is drawn and extracted. The misses are listed in `signoff/pending`.
