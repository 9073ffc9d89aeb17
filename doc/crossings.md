# Crossing study

The signed-off corners hold the supply at 1.2 V and the temperature at 27 °C. The crossings below cover the rest of the operating range (1.14 V to 1.26 V, −40 °C to 85 °C) and the skews of transistors against passives. They are run outside CI, on the extracted netlists, with the benches in full and their figures judged against the binding limits of the specification.

Each crossing is a corner of `signoff/crossings.toml`, which includes the project's configuration, and runs with

```
signoff sim signoff/crossings.toml tune --corner CROSSING -j 1 --out build/signoff/cross_CROSSING
```

## Ring oscillator

The figures below were printed on the kept ring (layout attempt 17 of the ring study) by `signoff sim signoff/crossings.toml tune pulse --samples 0 -j 3 --out build/signoff/cross_top`, which runs every crossing and the three signed-off corners in one call. f0 is in GHz and the stop current in µA.

| Crossing | MOS | Passives | VDD | Temperature | f0 at 0 V | f0 at 1.2 V | Monotonic | Stop current | f0_high (at least 5.5) | f0_low (at most 4.5) |
|---|---|---|---|---|---|---|---|---|---|---|
| `ss_hot_low` | ss | wcs | 1.14 V | 85 °C | 4.975 | 1.66 | 1 | 0.015 | missed | met |
| `ss_cold_low` | ss | wcs | 1.14 V | −40 °C | 5.007 | 1.45 | 1 | 0.004 | missed | met |
| `ff_cold_high` | ff | bcs | 1.26 V | −40 °C | 9.027 | 3.34 | 1 | 0.069 | met | met |
| `ff_hot_low` | ff | bcs | 1.14 V | 85 °C | 7.533 | 3.00 | 1 | 0.462 | met | met |
| `ss_fast_passives` | ss | bcs | 1.20 V | 27 °C | 5.588 | 1.75 | 1 | 0.008 | met | met |
| `ff_slow_passives` | ff | wcs | 1.20 V | 27 °C | 8.222 | 3.16 | 1 | 0.127 | met | met |
| `sf` | sf | typ | 1.20 V | 27 °C | 6.920 | 2.55 | 1 | 0.032 | met | met |
| `fs` | fs | typ | 1.20 V | 27 °C | 6.666 | 2.24 | 1 | 0.045 | met | met |

Every step of every crossing oscillates with full swing, and f0 falls at every step, so `f0_continuous` holds across the whole range. The stop current is leakage only. At `ss_cold_low` with `vctrl` = 1.2 V the ring runs at 1.45 GHz, above the 1.3 GHz that the 7.5 ns sweep of `tune` can measure.

`ss_fast_passives` meets the top of the range with 1.6 %. The two slow crossings at 1.14 V miss it by 9.5 % and 9.0 % (4.977 and 5.008 GHz on attempt 16, 5.012 and 5.043 GHz on attempt 15, 4.904 and 4.922 GHz on attempt 8). Against `ss` the lower supply and the temperature cost the slow ring 10.4 % to 11 % of its speed, far more than its 1.7 % margin at `ss`, and the wider first stage of attempt 16 took 0.7 % more. Both misses are listed in `signoff/pending` with these figures. At those two crossings the ring's fastest point lies 0.5 % below and 0.1 % above the 5.0 GHz trim target, so at `ss_hot_low` the trim can't reach 5.0 GHz.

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

`pulse` runs on the extracted `uwb_pg` (`doc/top.md`). It trims `vctrl` in `cal` mode at each crossing, runs 12 ns in `cal` mode at the trim, and then runs eight periods at each code. The figures below were printed by the command of the ring's table above, on the kept ring (attempt 17), about 10 minutes a point on one core. Margin is the least line margin under the mask over the four codes, with its code and line, the peak is the highest in-band line, burst offset is the code-3 burst's frequency against the trim, and `cal` is the least line margin of `out` with `cal` high.

| Corner or crossing | Trim | Margin (dB) | Peak (dBm/MHz) | bw10 (MHz) | Energy (pJ) | Periodic error | Burst offset | `cal` (dB) |
|---|---|---|---|---|---|---|---|---|
| `tt` | 0.707 V, 5.001 GHz | 1.96 (code 3, 1.0 GHz) | −46.76 | 1,482 | 6.94 | 0.09 % | 0.76 % | 24.6 |
| `ss` | 0.579 V, 4.999 GHz | 0.40 (code 3, 1.0 GHz) | −46.21 | 1,258 | 8.32 | 0.29 % | 0.69 % | 22.1 |
| `ff` | 0.805 V, 5.003 GHz | 3.55 (code 3, 1.0 GHz) | −49.39 | 1,984 | 6.46 | 0.03 % | 1.46 % | 27.9 |
| `ss_hot_low` | 0.001 V, 4.967 GHz | 0.15 (code 0, 1.0 GHz) | −50.30 | 1,122 | 7.71 | 0.37 % | 1.02 % | 23.2 |
| `ss_cold_low` | 0.001 V, 4.999 GHz | −0.19 (code 0, 1.0 GHz) | −53.12 | 1,411 | 7.47 | 0.34 % | 0.46 % | 22.0 |
| `ff_cold_high` | 0.828 V, 5.003 GHz | 5.00 (code 2, 1.0 GHz) | −50.07 | 2,539 | 6.39 | 0.02 % | 2.26 % | 27.8 |
| `ff_hot_low` | 0.783 V, 5.006 GHz | 3.05 (code 3, 1.0 GHz) | −50.57 | 1,921 | 6.10 | 0.03 % | 0.23 % | 28.3 |
| `ss_fast_passives` | 0.575 V, 4.998 GHz | −1.87 (code 0, 1.0 GHz) | −49.97 | 1,375 | 7.68 | 0.07 % | 0.69 % | 23.5 |
| `ff_slow_passives` | 0.805 V, 5.003 GHz | 3.82 (code 3, 1.6 GHz) | −46.26 | 1,960 | 6.65 | 0.12 % | 0.45 % | 26.3 |
| `sf` | 0.743 V, 5.010 GHz | 4.37 (code 0, 1.0 GHz) | −48.33 | 1,831 | 6.64 | 0.08 % | 0.63 % | 25.3 |
| `fs` | 0.667 V, 5.003 GHz | 2.93 (code 3, 1.0 GHz) | −46.95 | 1,472 | 7.56 | 0.10 % | 0.67 % | 24.0 |

`energy`, `bw10`, `cal_mask` and the periodic error hold at every point. Four rows miss at crossings, and every miss is listed in `signoff/pending`:

- `psd_mask` at `ss_fast_passives` (−1.87 dB) and `ss_cold_low` (−0.19 dB), both on the 1.0 GHz line at code 0. The fast passives move the notch up and away from 1.0 GHz, and at `ss_cold_low` the slow ring is trimmed at the end of its range. The same line holds the least margin at `ss` (0.40 dB).
- `psd_peak` at `ss_cold_low` (−53.12 dBm/MHz), `ss_hot_low` (−50.30), `ff_hot_low` (−50.57) and `ff_cold_high` (−50.07). Three of the four are at 1.14 V. At the two slow crossings at 1.14 V the trim also sits at `vctrl` = 0, because the ring barely reaches 5.0 GHz (`f0_high` above), and at `ss_hot_low` it stops at 4.967 GHz.
- `burst_offset` at `ff_cold_high` (2.26 %).

None was mended. The mask and peak misses call for a wider notch or a stronger last stage, which moves every signed-off corner, and the slow crossings wait for a ring that reaches 5.5 GHz at 1.14 V.

Before the top cell was drawn, the bench ran on the schematic of `uwb_pg`. `signoff sim signoff/crossings.toml pulse --samples 0 -j 4 --out build/signoff/cross_pulse` (13 min on four cores) then printed the table below, on the balanced output stage of `doc/spectrum_study.md` with its first stage drawn in `pg_ring` (attempt 15 of the ring study), with the schematic glitch cells' shorter bursts.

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

On the schematic `psd_mask` held at every point (least 0.73 dB at `ss_fast_passives`), `psd_peak` missed at `ff` and three crossings, and the burst offset was above 2 % at three fast points, up to 7.44 % at `ff_cold_high`.

With the earlier stage (`buffer_q` and the 6.67 pF ladder) the same command had missed `psd_mask` at six of the eleven points, worst −2.98 dB at `ff_slow_passives`, and `psd_peak` at ten.
