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

`glitch` runs on the extracted `pg_glitch`, `pg_bank` and `pg_start` with the ring's start input as load. The figures below were printed by `signoff sim signoff/crossings.toml glitch --samples 0 -j 3 --out build/signoff/cross_glitch`, which runs every crossing and the three signed-off corners in one call (55 s on three cores), on the layout with one tie ring a logic row and 6.5 µm bank units. Widths are the steady-state widths in ps at VDD/2 on `start`, and energy is per pulse at code 3 with both `din` edges.

| Crossing | Code 0 | Code 1 | Code 2 | Code 3 | Span | DNL (LSB) | Monotonic | Energy (pJ) |
|---|---|---|---|---|---|---|---|---|
| `ss_hot_low` | 392.5 | 754.6 | 1116.5 | 1458.3 | 1065.8 | 0.091 | 1 | 0.637 |
| `ss_cold_low` | 389.4 | 705.8 | 1016.6 | 1305.8 | 916.5 | 0.083 | 1 | 0.614 |
| `ff_cold_high` | 191.9 | 357.0 | 518.8 | 669.0 | 477.1 | 0.064 | 1 | 0.776 |
| `ff_hot_low` | 237.3 | 448.3 | 658.5 | 852.3 | 615.0 | 0.069 | 1 | 0.660 |
| `ss_fast_passives` | 344.9 | 627.5 | 903.1 | 1155.0 | 810.1 | 0.084 | 1 | 0.672 |
| `ff_slow_passives` | 210.8 | 425.3 | 642.9 | 846.0 | 635.2 | 0.050 | 1 | 0.752 |
| `sf` | 277.2 | 492.0 | 704.8 | 902.6 | 625.4 | 0.065 | 1 | 0.699 |
| `fs` | 263.3 | 555.1 | 841.0 | 1105.0 | 841.7 | 0.071 | 1 | 0.717 |

`width_monotonic`, `width_dnl` and `width_span` hold at every crossing, so no glitch row is missed. The smallest span is 477.1 ps at `ff_cold_high` (at least 200 ps is asked) and the largest step error is 0.091 LSB at `ss_hot_low` (at most 0.5 LSB). The first pulse after 50 ns with `din` high stays within 2.0 ps of the steady-state width at every crossing (the largest at `ss_hot_low`). The first pulse after a code change is shorter than the steady state at code 3 by up to 26.0 ps at `ss_hot_low` (11.4 ps at `ss_cold_low`, at most 5.7 ps elsewhere), and is still wider than code 2, so every code stays monotonic in every stimulus case. No code bit raised while `din` is low and no rising `din` edge sent a pulse.

With a tie ring around every array the same command gave a smallest span of 488.7 ps and a largest step error of 0.095 LSB, at the same crossings. Code 0 is 10 to 19 ps wider on the shared rings at every crossing, and code 3 moves by less than 7 ps.

## Pulse generator

`pulse` runs on the schematic of `uwb_pg`, because the top cell has no layout yet. It trims `vctrl` in `cal` mode at each crossing, runs 12 ns in `cal` mode at the trim, and then runs eight periods at each code. The figures below were printed by `signoff sim signoff/crossings.toml pulse --samples 0 -j 2 --out build/signoff/cross_pulse` (15 min 3 s on two cores) on the balanced output stage of `doc/spectrum_study.md`. Margin is the least over the four codes, with its code and line, the peak is the highest in-band line, `cal` is the least line margin of `out` with `cal` high, and balance is the largest magnitude over the codes.

| Corner or crossing | Trim | Margin (dB) | Peak (dBm/MHz) | bw10 (MHz) | Energy (pJ) | Periodic error | Code-3 burst (GHz) | `cal` (dB) | Balance (ps·V) |
|---|---|---|---|---|---|---|---|---|---|
| `tt` | 0.741 V, 5.012 GHz | 3.16 (code 2, 1.0 GHz) | −48.79 | 2,093 | 4.74 | 0.06 % | 5.016 (0.33 %) | 32.3 | 89 |
| `ss` | 0.643 V, 4.986 GHz | 6.22 (code 2, 1.6 GHz) | −47.65 | 1,639 | 5.37 | 0.26 % | 4.913 (1.73 %) | 30.1 | 196 |
| `ff` | 0.844 V, 4.991 GHz | 1.91 (code 1, 1.0 GHz) | −51.35 | 2,854 | 4.86 | 0.04 % | 5.122 (2.43 %) | 35.0 | 63 |
| `ss_hot_low` | 0.607 V, 4.993 GHz | 6.08 (code 1, 1.0 GHz) | −48.54 | 1,311 | 5.53 | 0.30 % | 4.936 (1.27 %) | 29.6 | 257 |
| `ss_cold_low` | 0.529 V, 4.993 GHz | 7.08 (code 1, 1.0 GHz) | −49.60 | 1,602 | 4.93 | 0.30 % | 4.919 (1.61 %) | 28.9 | 300 |
| `ff_cold_high` | 0.866 V, 5.001 GHz | 1.71 (code 1, 1.0 GHz) | −50.95 | 3,325 | 4.58 | 0.04 % | 5.367 (7.34 %) | 35.4 | 62 |
| `ff_hot_low` | 0.822 V, 5.005 GHz | 2.86 (code 1, 1.0 GHz) | −52.18 | 2,581 | 4.40 | 0.03 % | 5.102 (2.03 %) | 34.9 | 70 |
| `ss_fast_passives` | 0.643 V, 4.989 GHz | 0.89 (code 3, 1.0 GHz) | −51.28 | 1,704 | 5.12 | 0.06 % | 4.940 (1.21 %) | 31.8 | 174 |
| `ff_slow_passives` | 0.841 V, 5.011 GHz | 4.39 (code 3, 1.6 GHz) | −47.65 | 2,749 | 4.81 | 0.10 % | 5.123 (2.46 %) | 32.9 | 70 |
| `sf` | 0.779 V, 4.995 GHz | 3.92 (code 1, 1.0 GHz) | −49.73 | 2,393 | 4.71 | 0.08 % | 4.983 (0.34 %) | 33.1 | 106 |
| `fs` | 0.701 V, 4.993 GHz | 3.73 (code 2, 1.0 GHz) | −47.98 | 1,843 | 5.48 | 0.08 % | 4.987 (0.27 %) | 31.8 | 111 |

`psd_mask`, `cal_mask`, `energy`, `bw10` and the periodic error hold at every crossing. The least mask margin is 0.89 dB at `ss_fast_passives` (code 3, 1.0 GHz), where the fast passives move the notch up while the slow transistors keep the burst long. `psd_peak` misses at `ff` and at three crossings, worst −52.18 dBm/MHz at `ff_hot_low`. Every one of them is a fast-transistor or fast-passive point whose schematic bursts are the shortest, and the chain on the drawn cells reads the peak 3.2 dB higher than the schematic at `ff`. The burst's own frequency is more than 2 % off the trim at four fast points, up to 7.34 % at `ff_cold_high`. These misses are listed in `signoff/pending`, and they are judged again once `uwb_pg` is drawn and the bench runs on its extraction.

With the earlier stage (`buffer_q` and the 6.67 pF ladder) the same command had missed `psd_mask` at six of the eleven points, worst −2.98 dB at `ff_slow_passives`, and `psd_peak` at ten.
