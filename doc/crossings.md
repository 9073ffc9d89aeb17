# Crossing study

The signed-off corners hold the supply at 1.2 V and the temperature at 27 °C. The crossings below cover the rest of the operating range (1.14 V to 1.26 V, −40 °C to 85 °C) and the skews of transistors against passives. They are run outside CI, on the extracted netlists, with the benches in full and their figures judged against the binding limits of the specification.

Each crossing is a corner of `signoff/crossings.toml`, which includes the project's configuration, and runs with

```
signoff sim signoff/crossings.toml tune --corner CROSSING -j 1 --out build/signoff/cross_CROSSING
```

## Ring oscillator

The figures below were printed on the ring with its widened first buffer stage (layout attempt 16 of the ring study) by `signoff sim signoff/crossings.toml tune -j 2 --out build/signoff/cross_tune`, which runs every crossing and the three signed-off corners in one call. f0 is in GHz and the stop current in µA.

| Crossing | MOS | Passives | VDD | Temperature | f0 at 0 V | f0 at 1.2 V | Monotonic | Stop current | f0_high (at least 5.5) | f0_low (at most 4.5) |
|---|---|---|---|---|---|---|---|---|---|---|
| `ss_hot_low` | ss | wcs | 1.14 V | 85 °C | 4.977 | 1.66 | 1 | 0.017 | missed | met |
| `ss_cold_low` | ss | wcs | 1.14 V | −40 °C | 5.008 | 1.43 | 1 | 0.004 | missed | met |
| `ff_cold_high` | ff | bcs | 1.26 V | −40 °C | 9.030 | 3.33 | 1 | 0.088 | met | met |
| `ff_hot_low` | ff | bcs | 1.14 V | 85 °C | 7.534 | 2.99 | 1 | 0.491 | met | met |
| `ss_fast_passives` | ss | bcs | 1.20 V | 27 °C | 5.590 | 1.76 | 1 | 0.009 | met | met |
| `ff_slow_passives` | ff | wcs | 1.20 V | 27 °C | 8.224 | 3.14 | 1 | 0.153 | met | met |
| `sf` | sf | typ | 1.20 V | 27 °C | 6.922 | 2.54 | 1 | 0.035 | met | met |
| `fs` | fs | typ | 1.20 V | 27 °C | 6.668 | 2.24 | 1 | 0.059 | met | met |

Every step of every crossing oscillates with full swing, and f0 falls at every step, so `f0_continuous` holds across the whole range. The stop current is leakage only. At `ss_cold_low` with `vctrl` = 1.2 V the ring runs at 1.43 GHz, above the 1.3 GHz that the 7.5 ns sweep of `tune` can measure.

`ss_fast_passives` meets the top of the range with 1.6 %. The two slow crossings at 1.14 V miss it by 9.5 % and 8.9 % (5.012 and 5.043 GHz on attempt 15, 4.904 and 4.922 GHz on attempt 8). Against `ss` the lower supply and the temperature cost the slow ring 10.4 % to 11 % of its speed, far more than its 1.7 % margin at `ss`, and the wider first stage of attempt 16 took 0.7 % more. Both misses are listed in `signoff/pending` with these figures. At those two crossings the ring's fastest point lies 0.5 % below and 0.2 % above the 5.0 GHz trim target, so at `ss_hot_low` the trim can't reach 5.0 GHz.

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

`pulse` runs on the schematic of `uwb_pg`, because the top cell has no layout yet. It trims `vctrl` in `cal` mode at each crossing, runs 12 ns in `cal` mode at the trim, and then runs eight periods at each code. The figures below were printed by `signoff sim signoff/crossings.toml pulse --samples 0 -j 4 --out build/signoff/cross_pulse` (13 min on four cores) on the balanced output stage of `doc/spectrum_study.md`, with its first stage drawn in `pg_ring` (attempt 15 of the ring study). Margin is the least over the four codes, with its code and line, the peak is the highest in-band line, `cal` is the least line margin of `out` with `cal` high, and balance is the largest magnitude over the codes.

| Corner or crossing | Trim | Margin (dB) | Peak (dBm/MHz) | bw10 (MHz) | Energy (pJ) | Periodic error | Code-3 burst (GHz) | `cal` (dB) | Balance (ps·V) |
|---|---|---|---|---|---|---|---|---|---|
| `tt` | 0.741 V, 5.013 GHz | 2.97 (code 3, 1.0 GHz) | −48.81 | 2,102 | 4.77 | 0.06 % | 5.020 (0.39 %) | 33.3 | 83 |
| `ss` | 0.643 V, 4.993 GHz | 6.22 (code 2, 1.6 GHz) | −47.66 | 1,640 | 5.40 | 0.26 % | 4.920 (1.59 %) | 31.0 | 191 |
| `ff` | 0.844 V, 4.998 GHz | 2.07 (code 1, 1.0 GHz) | −51.39 | 2,860 | 4.90 | 0.03 % | 5.128 (2.56 %) | 36.1 | 62 |
| `ss_hot_low` | 0.607 V, 5.005 GHz | 6.06 (code 1, 1.0 GHz) | −48.66 | 1,326 | 5.56 | 0.30 % | 4.948 (1.04 %) | 30.4 | 255 |
| `ss_cold_low` | 0.529 V, 5.003 GHz | 7.06 (code 1, 1.0 GHz) | −49.61 | 1,598 | 4.95 | 0.30 % | 4.929 (1.41 %) | 29.8 | 298 |
| `ff_cold_high` | 0.866 V, 5.010 GHz | 1.74 (code 1, 1.0 GHz) | −50.99 | 3,344 | 4.61 | 0.04 % | 5.372 (7.44 %) | 36.5 | 62 |
| `ff_hot_low` | 0.823 V, 4.990 GHz | 3.10 (code 1, 1.0 GHz) | −52.31 | 2,609 | 4.43 | 0.03 % | 5.088 (1.76 %) | 36.0 | 67 |
| `ss_fast_passives` | 0.643 V, 4.985 GHz | 0.73 (code 3, 1.0 GHz) | −51.31 | 1,710 | 5.19 | 0.06 % | 4.936 (1.29 %) | 32.8 | 167 |
| `ff_slow_passives` | 0.843 V, 5.002 GHz | 4.32 (code 3, 1.6 GHz) | −47.75 | 2,766 | 4.84 | 0.09 % | 5.116 (2.32 %) | 34.0 | 67 |
| `sf` | 0.779 V, 4.996 GHz | 4.18 (code 1, 1.0 GHz) | −49.84 | 2,428 | 4.74 | 0.08 % | 4.986 (0.27 %) | 34.1 | 103 |
| `fs` | 0.701 V, 4.995 GHz | 3.81 (code 2, 1.0 GHz) | −48.06 | 1,860 | 5.51 | 0.08 % | 4.991 (0.17 %) | 32.8 | 109 |

`psd_mask`, `cal_mask`, `energy`, `bw10` and the periodic error hold at every crossing. The least mask margin is 0.73 dB at `ss_fast_passives` (code 3, 1.0 GHz), where the fast passives move the notch up while the slow transistors keep the burst long. `psd_peak` misses at `ff` and at three crossings, worst −52.31 dBm/MHz at `ff_hot_low`. Every one of them is a fast-transistor or fast-passive point whose schematic bursts are the shortest, and the chain on the drawn cells read the peak 3.2 dB higher than the schematic at `ff`. The burst's own frequency is more than 2 % off the trim at three fast points, up to 7.44 % at `ff_cold_high`. These misses are listed in `signoff/pending`, and they are judged again once `uwb_pg` is drawn and the bench runs on its extraction. Before the first stage moved into `pg_ring`, the same command had given a least margin of 0.89 dB, missed `psd_peak` at four points and the burst offset at four.

With the earlier stage (`buffer_q` and the 6.67 pF ladder) the same command had missed `psd_mask` at six of the eleven points, worst −2.98 dB at `ff_slow_passives`, and `psd_peak` at ten.
