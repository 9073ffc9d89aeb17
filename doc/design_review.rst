Design review findings
======================

The plan of the pulse generator was read against its specification before any
design work, and each finding below changed the plan. The table keeps every
finding with the fix that the design carries and the test or run that shows
it. A finding whose part is not built yet says so, and its part is listed in
``signoff/pending`` until it is.

The figures in the failing cases are the plan's pre-layout runs (1.2 V,
27 °C, kit models). Figures of this project's own runs are in
``doc/ring_study.md``, ``doc/glitch.md`` and ``doc/spectrum_study.md`` and in
the signoff report, each with its command.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Test or run, and state
   * - R1
     - The glitch generator had four inversions in its delayed path, so a
       falling ``din`` edge gave a 4.3 ns to 4.75 ns enable and the width fell
       as the code rose.
     - serious
     - Exactly three inverters in the delayed path, after section 7.2.1 of
       "Ultra-wideband impulse generator in CMOS technology".
     - ``pg_glitch`` has exactly three inverters from ``din`` to the NOR, and
       a unit test follows the path in its netlist. On the extracted cells
       the ``glitch`` bench gives one pulse on every falling edge, none on a
       rising edge, and widths that rise with the code at every corner and
       crossing (255.9 to 1003.4 ps at ``tt`` with 6.5 µm bank units,
       ``doc/glitch.md``).
   * - R2
     - A series control PMOS in stage 1 stopped the ring inside the ``vctrl``
       sweep at every corner, and at FF the swing never crossed VDD/2.
     - serious
     - The ring keeps full swing over the whole ``vctrl`` range. Its tuning
       method was chosen by the recorded ring study.
     - The study sweeps every candidate at ``tt``, ``ss`` and ``ff`` in
       0.1 V steps (``doc/ring_study.md``). The ``tune`` bench counts a step
       only with a swing below 0.2·VDD and above 0.8·VDD and prints 0 for a
       dead step. On the extracted ring every step of every corner runs and
       ``f0_continuous`` is met in ``signoff run``, and at every crossing of
       ``doc/crossings.md``.
   * - R3
     - The top of the tuning range was short at SS. A plain three-stage ring
       sits near the 5.5 GHz limit, and all-stage starving topped out at
       4.85 GHz.
     - serious
     - ``f0_high`` at SS is the principal risk. The pre-layout gate is
       6.6 GHz at SS with every device, the real ``rppd``, the buffer input
       and 2 fF a node. Attempts are recorded, and the limit stays.
     - ``doc/ring_study.md`` and the extracted ``tune`` run in ``signoff
       run``. The stacked layout gave 4.51 GHz at ``ss`` after extraction.
       The ring resized for its rows layout gives 6.86 GHz at ``ss`` before
       layout. With the ``vv`` decoupling cut to three fingers for R14, the
       rows layout gave 5.509 GHz at ``ss`` with the buffer's first stage on
       an ideal wire. With that stage drawn in the ring (R19) it gives
       5.632 GHz at ``ss``, 6.842 GHz at ``tt`` and 8.300 GHz at ``ff``
       after extraction, so ``f0_high`` is met by 2.4 % at ``ss``. It misses
       at the two slow crossings at 1.14 V (``doc/crossings.md``), which are
       listed.
   * - R4
     - In the stop state each feedback resistor carried VDD/R, up to 6.2 pJ
       in each 10 ns period, against a static budget of 0.3 pJ.
     - serious
     - The stop state draws no DC current through the feedback path, or the
       current is counted against the 10 pJ row.
     - ``tune`` prints ``stop_current_ua`` at every corner. The chosen ring
       blocks the feedback of stages 2 and 3 with a series MIM capacitor and
       keeps both ends of the stage-1 feedback high, so the stop current is
       leakage (0.19 µA at ``ff`` after extraction). On the schematic of
       ``uwb_pg`` the ``pulse`` bench gives 4.47, 5.09 and 4.59 pJ a pulse
       at ``tt``, ``ss`` and ``ff`` (code 3, the costliest), within the
       10 pJ row. On the extracted top it gives 6.94, 8.32 and 6.46 pJ
       (``doc/top.md``), which meets the row.
   * - R5
     - A burst whose mean level moves puts as much power near 1 GHz as at
       f0, and no amplitude met both ``psd_mask`` and ``psd_peak`` with a
       third-order ladder.
     - serious
     - ``psd_peak`` is judged on the highest in-band line over the four
       codes. The burst leaves the buffer with no shift in mean level, and
       the filter's poles, widths and amplitude are chosen by a recorded
       search.
     - Built as schematics: ``pg_buffer`` (tristate last stage and a return
       switch to ``mid``) and ``pg_filter`` (a twin-T notch ahead of a
       fifth-order ladder), chosen by the study of
       ``doc/spectrum_study.md``. On the schematic of ``uwb_pg`` the
       ``pulse`` bench misses ``psd_mask`` at ``ss`` (−0.46 dB, line at
       1.6 GHz) and ``ff`` (−0.55 dB, line at 1.0 GHz), and ``psd_peak`` at
       every corner (−51.90, −51.34 and −54.44 dBm/MHz at ``tt``, ``ss``
       and ``ff``). Both are listed with these figures. The PSD measure is
       checked against the closed form of a fifth-derivative Gaussian train
       and against ngspice's ``fourier`` (``tests/test_pulsemeas.py``), and
       the study's own chain deck read the same point within 0.02 dB at
       ``ff`` (``doc/spectrum_study.md``, "The chain and the pulse bench").
   * - R6
     - Benches that raised ``cal`` at t = 0 left the ring at its equilibrium,
       and a failed measure voided the run.
     - serious
     - Every step starts from the stop state with the start input rising at
       a fixed time. Per-step measures are in ``may_fail`` and a dead step
       prints 0. Small-signal start-up is a check of its own from 10 mV off
       the equilibrium.
     - ``tune``, ``ring`` and the project's ``startup`` row on the extracted
       ring. The measure's tests include a waveform with no crossing, which
       gives 0.
   * - R7
     - Under a layout fault signoff reaches only labelled nets, and the plan
       probed inner nets.
     - serious
     - Every net that a bench probes is a labelled port. The ring's monitor
       is its port ``mon``.
     - The ``half_feedback_resistor`` fault runs on the extracted ring and
       reads ``mon``, a labelled port of ``pg_ring``. ``uwb_pg`` labels
       ``start``, ``mon``, ``monb``, ``x``, ``b0``, ``b1``, ``pulse``,
       ``bo`` and ``mid`` with text on their metal, none of them a port
       (``crates/uwb-pg/src/top.rs``, checked in its unit test), and
       ``pulse`` reads ``xdut.mon``, ``xdut.mid``, ``xdut.start`` and
       ``xdut.bo`` on the extracted top.
   * - R8
     - ``half_feedback_resistor`` was caught only for some values of R, and a
       halved ring that stopped voided the run.
     - serious
     - Benches always print their figures. Once R was chosen, the halved
       ring was simulated at every corner, and each row that the clean ring
       passes and the halved one fails has its own named entry.
     - The halved chains were simulated at every corner (``doc/ring_study.md``).
       Before the rows layout only the stage-3 chain failed a row,
       ``f0_continuous`` at every corner. On the extracted rows layout the
       halved stage-3 chain fails no row, so its ``[[fault]]`` entry is
       listed as a miss in ``signoff/pending``.
   * - R9
     - An open bit-1 unit of the bank makes codes 1 and 2 equal, so
       ``monotonic`` depends on a picosecond of layout offset while DNL is
       1.0 LSB.
     - serious
     - Named entries on ``width_dnl``, ``width_dnl_mc`` and
       ``width_monotonic_mc``. The monotonic entry is listed as a miss if the
       extracted layout passes it.
     - Four ``bank_unit_open`` entries in ``signoff/uwb_pg.toml``, on
       ``width_dnl`` and ``width_monotonic`` at three corners and on both
       mismatch rows. With bit 1 on, the open unit's switch still hangs its
       drain on ``x``, so code 2 stays 14 to 21 ps wider than code 1: DNL
       fails at every corner (0.89 to 0.91 LSB with 6.5 µm units) and both
       monotonic entries are listed misses.
   * - R10
     - An off bank unit floats, and on the width-setting edge its plate is
       pushed below ground and clamped by its switch, so the first pulse after
       an idle and a code change while ``din`` is high read wrong.
     - serious
     - The bank sits on a node whose width-setting edge rises, or its
       switches are on the top-plate side.
     - The switches sit on the top-plate side and ``x`` rises on the
       width-setting edge. ``glitch`` judges the steady-state pulse, the first
       pulse after 50 ns with ``din`` high and the first pulse after a code
       change made while ``din`` is high. With 6.5 µm units the three stay
       within 8.6 ps of each other at ``tt``, ``ss`` and ``ff``. Over the
       crossings the pulse after a code change is up to 25.1 ps short at
       code 3 (``ss_hot_low``), still wider than code 2, so every code stays
       monotonic (``doc/glitch.md``, ``doc/crossings.md``). The 4.5 µm bank
       kept all three within 4.2 ps at every crossing.
   * - R11
     - The CI budget did not hold for benches at three corners, 40-sample
       rows and faults on a 180-transistor netlist.
     - serious
     - Mismatch rows run on the sub-block that sets the figure, fine steps
       only inside bursts, one trim a corner. A whole ``signoff run`` is
       timed on two cores.
     - The README records the time of ``.ci/run`` under ``taskset -c 0,1``.
       The benches of the extracted ring print every 5 ps. In one
       comparison (``doc/ring_study.md``, after layout) a ``tune`` step took
       13 s at 5 ps against 44 s at 1 ps, with f0 within 0.1 %. The
       ``glitch`` bench chains every case into one 372 ns transient and forces
       a time point every 50 ps only around the edges, so one run takes about
       18 s against 53 s with a point every 10 ps throughout.

After the first layout
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Failing case
     - Fix in the design
     - State
   * - R12
     - The stacked layout put 37 fF, 28 fF and 27 fF of wiring on ``n1``,
       ``n2`` and ``mon`` and covered 8,021 µm², and f0 at SS fell from
       6.69 GHz to 4.51 GHz.
     - Blocks are drawn in rows with their fast nodes local, the ring within
       2,000 µm² (the project's ``ring_area`` row). The study's gates add
       6.0 GHz at SS with the measured wiring of each node.
     - The rows layout covers 1,964.8 µm² with three fingers on ``vv`` and
       meets ``f0_high``. Its nodes still carry 29, 26 and 25 fF, most of it inside the arrays, and the
       study's wired gate gives 5.965 GHz, 0.6 % short. Both are listed in
       ``signoff/pending``.
   * - R13
     - A layout with half the wiring capacitance still misses ``f0_high`` if
       the wire resistance stays.
     - Each attempt is judged by f0 with every wire resistor shorted and with
       every wire capacitor removed, each at most 1.15 times f0 as extracted.
     - ``scripts/ring_cost.py`` prints both. Attempt 8 with three fingers
       on ``vv`` gives 1.13 with the resistors shorted (met) and 1.22 with
       the capacitors removed (missed, listed).
   * - R14
     - A burst starts with ``vv`` at VDD, so its first periods run faster
       than the settled f0 that a ``cal``-mode trim measures.
     - The ``ring`` bench prints the frequency of the first two periods after
       ``start`` rises beside the settled f0.
     - Mended in the ring: the ``vv`` decoupling was cut from five
       fingers to three, and the first periods of the extracted ring are
       within 1.4 % of the settled f0 at every corner
       (``doc/ring_study.md``). On the schematic chain ``pulse`` prints the
       ring's own frequency inside the code-3 burst. On the extracted top
       cell the burst ran 2.37 % above the trim at ``ff``, so the
       decoupling's three fingers were narrowed from 8 µm to 5.4 µm (ring
       attempt 17), and ``burst_offset`` is met at 0.76 %, 0.69 % and
       1.46 % at ``tt``, ``ss`` and ``ff`` (``signoff sim
       signoff/uwb_pg.toml pulse --samples 0``, ``doc/top.md``).
   * - R15
     - The ring stops with ``mon`` high, so the return switch dumps the
       charge of ``bo`` and the ladder into ``mid`` each period, and a weak
       mid-rail source drifts and brings back the mean-level shift of R5.
     - The mid-rail source is sized from the measured return current, and
       ``periodic_error`` is judged on ``mid`` as well as on ``out``.
     - The return current reached −9.2 µA at ``ff`` code 3 with the longer
       widths, and a 12.5 kΩ divider let ``mid`` fall to 0.41 V at ``ss``
       without settling in eight periods (``doc/spectrum_study.md``). The
       buffer uses a 6 kΩ divider (two 0.5 µm × 23 µm ``rppd``) with
       1.9 pF, which draws about 50 µA, 0.6 pJ a period. The project's
       ``pulse_settled`` row (1 %) is met on the schematic at every corner,
       at most 0.72 % at ``ss``.
   * - R16
     - Four ``bank_unit_open`` entries, two over 40 samples, with a
       ``glitch`` bench of several hundred nanoseconds a sample, would take
       CI past 60 minutes on two cores.
     - One chained transient a sample with coarse steps in the idles, one
       sample timed first. Entries on the mismatch rows only while CI stays
       within 50 minutes.
     - One ``glitch`` run takes about 18 s on one core, and all four entries
       are in ``signoff/uwb_pg.toml``. With ``pulse`` on the extracted top
       ``.ci/run`` took 45 min 8 s on two cores (README, "Sign-off time"),
       under the 50 minutes, so the two mismatch entries stay.
   * - R17
     - The plan's ring line of 1.2 pJ is short: about 280 fF switched a
       cycle gives about 1.9 pJ for four cycles.
     - The budget is rebuilt from simulated bursts at ``ff``, the costly
       corner, and the search gets the rest of the 10 pJ.
     - Rebuilt with one supply a sub-block in ``doc/spectrum_study.md``
       ("Energy"). The limit stays at 10 pJ.

After the output spectrum study
-------------------------------

Once the spectrum study was recorded, the output stage, the layout of the
buffer and filter and the top cell were read again against the
specification. The figures in these failing cases come from that reading,
unless a row cites a document of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Test or run, and state
   * - R18
     - ``start`` is the OR of ``pulse`` and ``cal``, and it enables the last
       stage. With ``cal`` held high for a trim the ring runs continuously
       and the last stage drives it onto ``out``, a 5 GHz line of −27.5,
       −29.3 and −26.9 dBm at ``tt``, ``ss`` and ``ff``. That is 12 dB to
       14 dB over the mask, and more once ``psd_peak`` is met. The trim has
       to be repeated in the field, because the trim point moves with
       temperature (0.529 V at ``ss_cold_low`` and 0.606 V at
       ``ss_hot_low`` on the schematic, ``doc/crossings.md``).
     - serious
     - The last stage is enabled by the NAND of ``start`` and the inverted
       ``cal``, and ``bo`` is held at ``mid`` in ``cal`` mode. The gate
       alone left ``b2``'s edges coupling through the off last stage onto
       ``bo`` (−4.36 dB at ``ff``, near 15 GHz), so ``cal`` also cuts the
       first stage's pull-up and holds its output low (``b1``, named
       ``monb`` since the stage moved into ``pg_ring``).
     - The ``pulse`` bench prints ``cal_margin_db``, the least line margin
       of ``out`` under the mask with ``cal`` held high after the trim, and
       the project's ``cal_mask`` row requires at least 0 dB. On the
       schematic of ``uwb_pg`` it reads 33.29, 31.01 and 36.12 dB at
       ``tt``, ``ss`` and ``ff``, and at least 29.8 dB at every crossing
       (``doc/crossings.md``). The chain on the drawn upstream cells reads
       31.76, 29.59 and 34.30 dB (``doc/spectrum_study.md``, "Cal mode").
       The row waits in ``signoff/pending`` for the layout of ``uwb_pg``.
   * - R19
     - With the buffer's first stage on an ideal wire, the extracted ring
       gives ``f0_high`` of 5.509 GHz at ``ss``, about 0.3 ps of period
       inside the limit (``doc/ring_study.md``, "First periods of a burst",
       ``signoff sim signoff/uwb_pg.toml tune --corner ss,tt,ff --samples 0``
       in a project copy). Wiring on ``mon`` costs 0.4 ps to 0.6 ps a
       femtofarad, so about 0.6 fF more loses the row, and the input of a
       first stage drawn as a row cell extracts at 3.9 fF to 4.9 fF.
     - serious
     - The first buffer inverter is drawn inside ``pg_ring`` on ``mon``'s own
       strap, and the benches load the ring with the extracted stage. Before
       the top cell is drawn, the ring must be at least 1 % above the limit
       at ``ss`` after extraction (``f0_high`` of at least 5.555 GHz).
     - Done in the work item "Ring with its first buffer stage". The first
       stage (1.2/1.8 µm, with its ``cal`` header and hold device) is drawn
       in ``pg_ring`` beside stage 3, its gates on a strap off ``mon``'s
       column, and ``pg_ring`` drives ``monb``. ``tune``, ``ring`` and
       ``startup`` load ``monb`` with the buffer's second stage. On the
       extracted ring ``signoff sim signoff/uwb_pg.toml tune startup
       --corner tt,ss,ff --samples 0`` gives ``f0_high`` of 5.6318 GHz at
       ``ss`` (2.4 % above the limit), 6.842 GHz at ``tt`` and 8.300 GHz
       at ``ff``, on 1,986.3 µm². The gain came from supply straps at a 2 µm
       pitch instead of 3 µm and up to 0.5 µm from a ring node, the stage-1
       feedback switch merged into stage 3's PMOS array, and the ``vv``
       decoupling mirrored to make room for stage 2's ``vv`` straps
       (``doc/ring_study.md``, "The first buffer stage in the ring"). The
       two slow crossings at 1.14 V still miss (5.012 and 5.043 GHz,
       ``doc/crossings.md``), and the row is judged again on the extracted
       top cell. The move costs the spectrum on the drawn cells: the chain
       misses ``psd_mask`` by up to 2.71 dB at ``ff`` and ``psd_peak`` at
       ``ss``, because the drawn stage changes the duty on ``bo``
       (``doc/spectrum_study.md``, "With the first stage in the ring").
       With the buffer and filter drawn, their wiring on ``monb`` and ``b2``
       cost up to 12 dB of peak more. The first stage was widened to
       2.4/6 µm and the second to 4/8 µm (ring attempt 16), which gives
       ``f0_high`` of 5.592 GHz at ``ss`` on the extracted ring
       (``signoff sim signoff/uwb_pg.toml tune --corner tt,ss,ff
       --samples 0``), and the chain on every drawn cell is recorded in
       ``doc/spectrum_study.md``, "With the buffer and filter drawn".
       On the extracted top the ring first ran 2.3 % slower than alone,
       because stacks at the ends of its rails left it 22 mV short of
       supply. Stacks along the rails brought the top within 0.22 % of the
       ring alone: 5.585 GHz at ``ss`` with ``vctrl`` = 0 against 5.597 GHz
       in the same window (``scripts/top_f0.py``, ``doc/top.md``, "The ring
       on the top"). ``f0_high`` itself is judged by ``tune`` on the
       extracted ring, 5.591 GHz at ``ss`` on attempt 17.
   * - R20
     - The schematic of ``uwb_pg`` uses the schematic glitch generator and
       bank, whose ``start`` widths at ``tt`` are 113, 350, 554 and 753 ps.
       The drawn cells give 255.9, 518.1, 770.8 and 1003.4 ps
       (``doc/glitch.md``, "Widths"). The study puts about 0.9 dB of mask
       margin on the longer widths (``doc/spectrum_study.md``, "Widths"),
       more than the spare of the candidates (0.07 dB and −0.28 dB), and
       they add about 1 pJ at ``ss`` at code 3, which brings a segmented
       last stage near 8.8 pJ.
     - serious
     - The output stage is chosen on the chain with the extracted ring,
       glitch generator, bank and start logic, and the energy budget is
       rebuilt at ``ss``.
     - The study's chain ran as ``benches/study/chain.py --cells
       build/extracted --trim`` on the netlists of ``pg_ring``,
       ``pg_glitch``, ``pg_bank`` and ``pg_start`` written by ``signoff
       extract``, with ``vctrl`` trimmed in ``cal`` mode on those cells, and
       chose the output stage on them: 1.24 dB of mask margin and a peak of
       −48.19 dBm/MHz at the weakest corners, 7.66 pJ at ``ss``. The energy
       budget at ``ss`` comes from a ``--split`` run (``doc/spectrum_study.md``,
       "Energy at ``ss``"). The chain's ``start`` widths are 1.2 ps to
       33.7 ps longer than the datasheet's, because the ``glitch`` bench
       loads ``start`` with a fixed 147 fF and not with the buffer's enable
       input. That miss is listed in ``signoff/pending``.
   * - R21
     - The tiler draws one unit size an array, so a filter in one array with
       a shared dummy border needs a unit that divides its smallest
       capacitor. The balanced small filter then takes 20 units in 42
       sites, about 4,600 µm², and a 3 pF filter about 11,500 µm², which
       puts the generator near 22,800 µm², over the 20,000 µm² of the
       ``area`` row.
     - serious
     - Each filter and decoupling capacitor is one plain ``cap_cmim`` plate
       of its own size with no dummy units (about 1,060 µm² for 0.94 pF).
       Only the bank keeps dummies, because its units must match.
     - Done in the work item "Output buffer and high-pass filter through
       layout and sign-off". Each of the filter's five capacitors is one
       plain plate of its own side (10.495 µm to 17.675 µm), and the
       mid-rail decoupling one 36 µm plate over the buffer's rows. In
       ``signoff run`` ``pg_filter`` measures 1,841.2 µm² and ``pg_buffer``
       1,529.1 µm², 3,370.3 µm² together (``doc/output.md``). The drawn
       ``uwb_pg`` measures 12,440.2 µm² in ``signoff run``, which meets the
       ``area`` row (``doc/top.md``).
   * - R22
     - ``.ci/run`` on a clean clone took 41 min 58 s on two cores (README,
       "Sign-off time"), and 37 min 44 s in the review's own run. Both came
       before the ``pulse`` bench runs on the extracted top cell, whose ring
       alone costs several times the schematic top cell a time point. A
       fault build that starts from an empty cargo target folder costs up
       to 90 s.
     - minor
     - One cargo target folder a patch, seeded from a copy of the clean
       build, and trim transients that end as soon as their cycles are
       counted.
     - The README records the time of ``.ci/run`` on a clean clone under
       ``taskset -c 0,1``, and ``.ci/run`` prints the time of ``make test``
       as a whole. Every ``[[fault]]`` entry in ``signoff/uwb_pg.toml``
       builds with ``make fault-views FAULT=NAME`` in a cargo target folder
       of its own under ``build/cargo/``, seeded from a copy of ``target/``,
       and prints the build's time. In a project copy with the
       ``bank_unit_open`` patch the seeded build took 6 s and one from an
       empty folder 41 s, on two cores. Each trim step of ``pulse`` ends at
       4.5 ns, which saves 20 s to 26 s of about 3 min 15 s a corner on the
       schematic top, with every figure unchanged. The 8 periods at each
       code stay (``doc/spectrum_study.md``, "Periods of the pulse bench").
       ``make signoff`` prints every fault build's time after the run. With
       the top cell drawn, ``pulse`` on its extraction and the KLU solver,
       ``.ci/run`` on a clean clone took 45 min 8 s under ``taskset -c
       0,1``, the five fault builds 6 s to 7 s each. ngspice holds one step
       bound for a whole transient, so the bench can't step finely only
       inside bursts, and ``mid`` started at its settled level still needs
       the eight periods (``doc/spectrum_study.md``, "Periods of the pulse
       bench").
   * - R23
     - From 1 kΩ, ``vctrl`` dips in each burst through the header's gate,
       and bursts run well above the trim.
     - serious
     - None in the circuit. The datasheet asks for a low-impedance or
       decoupled ``vctrl``.
     - ``pulse`` drives ``vctrl`` ideally.
   * - R24
     - In ``pg_buffer`` the via stack from ``mid``'s 300 nm Metal3 column
       up to the decoupling plate's tab put a 420 nm TopVia1 on a Metal5 pad
       as narrow as the column, 60 nm off each side (TV1.c). The kit deck's
       TV1.c rule did not report it in ``signoff run`` on fd565c9.
     - serious
     - A via stack refuses an area that can't hold a cut inside its
       enclosure. ``pg_buffer`` stacks from the tab's whole 1.26 µm landing
       square down to Metal5, and the column lands on that pad.
     - ``cargo test``: the floorplan's stacks to TopMetal1 on a 300 nm and
       one grid step short of 1.26 µm are refused, and every cut of
       ``uwb_pg`` and its blocks lies whole on both its layers.

Cases from the second reading
-----------------------------

These cases were found by reading the plan and the specification. Each is
kept here with the fix that its part must carry.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Fix in the design
     - State
   * - S1
     - With ``din`` low just after a pulse, raising a code bit pulls the
       loaded node low through the bank, the NOR sees both inputs low and a
       burst leaves without a falling edge on ``din``. The ``glitch`` bench
       changed codes only while ``din`` was high.
     - ``d0`` and ``d1`` pass through latches that are open only while
       ``din`` is high. ``glitch`` gets a case that raises each bit with
       ``din`` low and prints ``monotonic`` = 0 if ``start`` pulses.
     - Built. In ``glitch`` each cleared bit is raised and lowered again
       while ``din`` is low at every code, and no pulse left at any corner
       or crossing. The measure's test plants a pulse in that window and
       reads ``monotonic`` = 0.
   * - S2
     - The crossing study ran each block's shortest bench, which for the ring
       is ``ring`` (a 40-sample spread, no limit to miss in one run) and for
       the top cell only stretch rows, so a ring too slow to trim at 1.14 V
       and 85 °C would pass.
     - At every crossing, ``tune``, ``glitch`` and ``pulse`` run in full and
       their figures are compared with the binding limits.
     - ``tune`` and ``glitch`` run at every crossing (``doc/crossings.md``).
       With three fingers on ``vv`` ``tune`` misses ``f0_high`` at the two
       slow crossings at 1.14 V and at ``ss_fast_passives`` (5.492 GHz),
       which are listed, and ``glitch`` meets its three rows at every crossing.
       ``pulse`` has run at every crossing on the extracted ``uwb_pg``:
       ``psd_mask`` misses at two of eleven (worst −1.87 dB at
       ``ss_fast_passives``), ``psd_peak`` at four and ``burst_offset`` at
       one, all listed in ``signoff/pending`` (``doc/crossings.md``).
   * - S3
     - A divider slow enough for the static budget (at least 48 kΩ) can't
       return the buffer output to mid-rail within a period, so the burst's
       cut-off voltage steps the output by up to 0.6 V and the low band rises.
     - After each burst the output is connected through a low-ohmic switch to
       a decoupled mid-rail node, and the spectrum model takes the real
       cut-off voltage and return time before the filter search.
     - Built in the schematic of ``pg_buffer``: a transmission gate from
       ``bo`` to ``mid``, on while ``start`` is low, and a mid-rail divider
       decoupled by 1.9 pF. The line model of the study takes the lines of
       ``bo`` from schematic chain runs, so the real cut-off voltage and
       return are in it (``doc/spectrum_study.md``, "The line model").
