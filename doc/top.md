# Top cell

`uwb_pg` places the six drawn blocks in one row over a channel of Metal4 tracks, from the data input on the left to the antenna port on the right: the capacitor bank, the glitch generator with the start logic above it, the ring, the output buffer and the filter. Supplies arrive on two TopMetal2 straps along the lower and upper edges, and reach every block's rails through via stacks, so that Metal5 and TopMetal1 stay free for the MIM plates. The cell is written by `crates/uwb-pg/src/top.rs` with the library's `Floorplan`, which refuses a wire that crowds another net or a block's shape.

## Ports

| Port | Layer | Place |
|---|---|---|
| `din`, `d0`, `d1` | Metal5 | lower edge, under the glitch generator |
| `cal` | Metal5 | lower edge, under the glitch generator |
| `vctrl` | Metal5 | lower edge, under the ring's left edge |
| `out` | Metal5 | the filter's last plate at the right edge |
| `vss` | TopMetal2 | 5 µm strap along the lower edge |
| `vdd` | TopMetal2 | 5 µm strap along the upper edge |

Every net that a bench probes carries a text label in the top cell without being a port: `start`, `mon`, `monb`, `x`, `b0`, `b1`, `pulse`, `bo` and `mid`. Under a layout fault these are the nets that `signoff` still reaches.

## Floorplan

The bank sits at the left so that the glitch generator's `x` pin, at its left edge, meets the bank's `x` pin on one straight Metal4 wire. The glitch generator is raised 0.59 µm to put both pins on one line. The start logic sits on the glitch generator, its `pulse` input directly above the generator's `pulse` output. The ring's inputs `vctrl`, `start` and `cal` all enter from below on Metal5, and the buffer is raised 2 µm so that `monb` runs straight across from the ring's Metal3 pin. `start` and `cal` reach the buffer's right edge on Metal3 risers between the buffer and the filter, where `bo` crosses to the filter on Metal4.

| Net | Route |
|---|---|
| `x` | Metal4 from the bank's pin through the 1 µm gap into the glitch generator |
| `b0`, `b1` | Metal5 down from the glitch generator's right edge, back along channel tracks, Metal5 up into the bank |
| `pulse` | Metal5 straight up into the start logic |
| `start` | from the start logic down to the channel, up into the ring's start strap, and along the channel to a riser beside the buffer |
| `cal` | from its pin up into the start logic, along the channel to the ring's `cal` strap and to a riser beside the buffer |
| `monb` | 7 µm of Metal4 from the ring to the buffer |
| `bo` | Metal4 from the buffer across to the filter's Metal3 input |

The cell is 238.73 µm × 52.11 µm. `signoff run` measures 12,440.2 µm², against 20,000 µm² in the specification and a plan of 14,000 µm². The blocks take 8,334 µm² of it.

## Supplies

The `vss` strap lies over the channel and the `vdd` strap along the upper edge, over the top of the bank. Every stack is drawn outside a block or where the block has no Metal5, with a TopMetal2 spur to its strap.

| Block | Stacks |
|---|---|
| glitch generator, start logic | one on each rail, 2 µm |
| bank | one on its `vss` rail, 2 µm |
| ring | on each rail at both ends (2 µm), and 4 µm stacks along the rails in the gaps of the ring's Metal5: three on `vdd` and three on `vss` |
| buffer | its `vdd` pin joined to the ring's rail across the gap, a 2 µm stack on its `vss` pin |
| filter | its `vss` rail across to a riser and a 2 µm stack under the filter |

The first layout had stacks only at the ends of the ring's rails. The ring then ran on 22 mV less supply than at its ports (a device's `vdd` at 1.188 V and `vss` at 10 mV, 3.8 mA in all) and 2.3 % slower. A stack at the middle of each rail and wider straps recovered most of it, and the stacks along the rails the rest:

| Attempt | Supply stacks on the ring | f0 at `ss`, `vctrl` = 0 |
|---|---|---|
| 1 | rail ends only, 3 µm straps | 5.4679 GHz |
| 2 | and one 4 µm × 2 µm stack at the middle of each rail | 5.5530 GHz |
| 3 | middle stacks on 4 µm squares of Metal5, 5 µm straps | 5.5695 GHz |
| 4 | and two more 4 µm stacks along each rail (kept) | 5.5859 GHz |
| | the ring alone, ideal supply at its ports | 5.5981 GHz |

## The ring on the top

`scripts/top_f0.py` runs the extracted top in `cal` mode with `din` high and `vctrl` held, and measures f0 on `mon` over eight rising crossings from 5 ns. With `--ring` it runs the extracted `pg_ring` alone in the same window, with `start` tied to `cal` and `monb` loaded by the buffer's second stage as in `tune`. The top keeps the ring within 0.22 % of the ring alone, and above the 5.5 GHz of `f0_high` at `ss`. The table is for the kept ring (attempt 17 of `doc/ring_study.md`), and the supply attempts above were run with attempt 16.

| Corner | `uwb_pg` | `pg_ring` alone |
|---|---|---|
| `ss` | 5.5846 GHz | 5.5966 GHz |
| `tt` | 6.7907 GHz | 6.8044 GHz |
| `ff` | 8.2434 GHz | 8.2607 GHz |

These come from `signoff extract signoff/uwb_pg.toml uwb_pg` and `python3 scripts/top_f0.py NETLIST --corner C --window 5e-9 --cycles 8`, with `--ring` on the extracted ring. In that run `monb` stays within 66 mV of ground and `bo` at `mid`, so the buffer does not load the ring in `cal` mode.

## Wiring

The top adds wiring to the nets that join blocks. The table compares the top's extraction with the sum of the blocks' own, from `python3 scripts/wiring.py --nets NETS NETLIST`, which counts a coupling capacitor on both of its nets:

| Net | In the blocks | In the top | Added by the top |
|---|---|---|---|
| `x` | 16.32 fF | 20.84 fF | 4.52 fF |
| `b0` | 10.15 fF | 26.31 fF | 16.16 fF |
| `b1` | 9.21 fF | 23.03 fF | 13.81 fF |
| `pulse` | 9.41 fF | 11.10 fF | 1.69 fF |
| `start` | 27.21 fF | 57.55 fF | 30.34 fF |
| `cal` | 17.69 fF | 53.01 fF | 35.32 fF |
| `monb` | 11.12 fF | 11.70 fF | 0.58 fF |
| `mon` | 29.21 fF | 29.44 fF | 0.23 fF |
| `bo` | 26.62 fF | 27.23 fF | 0.60 fF |
| `mid` | 29.75 fF | 32.40 fF | 2.64 fF |
| `out` | 6.58 fF | 6.75 fF | 0.17 fF |

`start` and `cal` run the length of the channel. The `glitch` bench loads `start` with 147 fF. In the top `start` carries 57.6 fF of wiring besides the gates of the ring's start switch and the buffer's enable, which were not summed here. The ring's own nodes gain less than 0.4 fF each from the stacks and spurs over the ring (`n1` 29.59 fF, `n2` 26.70 fF).

## Trim

With `cal` high the ring runs continuously at the frequency that `vctrl` sets, and the output stage is held still (R18 of the design review). No port carries `mon` or `monb`, and nothing on the chip counts the ring. You read f0 from the ring's fundamental line on `out` in `cal` mode with a spectrum analyser, and step `vctrl` until that line sits at 5 GHz. `cal_mask` keeps every line of `out` in `cal` mode at least 22.06 dB under the mask at the signed-off corners (table below). No run of this project gives the level of the fundamental line itself. The `pulse` bench reads f0 on `mon`, which only a simulation reaches.

The trim point moves with supply and temperature, so repeat the trim whenever either moves. On the extracted top an `ff` die trims at 0.805 V at 1.2 V and 27 °C, at 0.828 V at 1.26 V and −40 °C (`ff_cold_high`) and at 0.783 V at 1.14 V and 85 °C (`ff_hot_low`). An `ss` die trims at 0.579 V at 1.2 V and 27 °C, and at both 1.14 V crossings falls to the end of the range at 0.001 V, where the ring barely reaches 5 GHz (`doc/crossings.md`, "Pulse generator").

## Pulse rows

`signoff sim signoff/uwb_pg.toml pulse --samples 0` runs the `pulse` bench on the extracted top at the three signed-off corners, about 10 minutes a corner on one core. It trims `vctrl` to 5 GHz in `cal` mode, runs 12 ns in `cal` mode at the trim, then eight periods at each code. Every row is met.

The bench drives `vctrl` from an ideal voltage source, and the figures below are for such a source. Drive `vctrl` from a low-impedance source or decouple it at the pin. The pin is the gate of the ring's 600 µm header, and at the start of each burst the step on `vv` couples into it through the header's gate-drain capacitance. Near the trim point at `tt` f0 falls by about 21 GHz/V (5.170 GHz at 0.7 V and 3.081 GHz at 0.8 V, `tune` on ring attempt 17 in `doc/ring_study.md`), so a dip of `vctrl` during a burst raises the burst's frequency above the trim. No run of this project bounds the source impedance that keeps these figures.

| Row | Limit | `tt` | `ss` | `ff` |
|---|---|---|---|---|
| `energy` | at most 10 pJ | 6.94 pJ | 8.32 pJ | 6.46 pJ |
| `psd_mask` | at least 0 dB | 1.96 dB | 0.40 dB | 3.55 dB |
| `psd_peak` | at least −50 dBm/MHz | −46.76 | −46.21 | −49.39 |
| `bw10` | at least 500 MHz | 1,482 MHz | 1,258 MHz | 1,984 MHz |
| `pulse_settled` | at most 1 % | 0.09 % | 0.29 % | 0.03 % |
| `cal_mask` | at least 0 dB | 24.58 dB | 22.06 dB | 27.92 dB |
| `burst_offset` | at most 2 % | 0.76 % | 0.69 % | 1.46 % |

The least mask margin is at 1.0 GHz, code 3, at `ss`, where the notch's skirt meets the −75.3 dBm/MHz band. The peak at `ff` keeps 0.61 dB. The chain of `doc/spectrum_study.md` on the drawn cells without the top's wiring gave 3.76 dB of margin at `ss` and −50.02 dBm/MHz at `ff`, so the top costs 3.4 dB of mask margin at `ss` and gains 0.6 dB of peak at `ff`. One-off runs of the `ss` deck on copies of the extracted top, each with the wiring capacitors of some nets removed, show where part of it goes:

| Wiring removed | Least margin, code 3 at 1.0 GHz | Peak |
|---|---|---|
| none | 0.40 dB | −46.21 dBm/MHz |
| `start` (57.6 fF) | 1.53 dB | −45.83 dBm/MHz |
| `bo` and `mid` (51.9 fF) | 0.40 dB | −44.95 dBm/MHz |
| `x` (20.8 fF) | 3.77 dB, and code 0 sends no burst | −47.63 dBm/MHz |

All of the wiring on `start`, of which the top adds 30.3 fF, costs about 1.1 dB of the margin, and the wiring on `bo` and `mid` costs 1.3 dB of peak. `x` sets the widths, so its run says only that the margin at 1.0 GHz follows the burst's length. The decks were signoff's own run decks with the capacitors taken out of the netlist, and were not kept.

Before the ring's decoupling was narrowed (ring attempt 16), the same command gave a burst offset of 2.37 % at `ff`, and with the first supply layout (stacks at the ring's rail ends only, sparse solver) 1.54 %. Between the three runs the least mask margin moved by up to 1.28 dB (at `ff`, 0.08 dB at `ss`), the peak by up to 0.48 dB, `bw10` by up to 95 MHz and the energy by up to 0.30 pJ.
