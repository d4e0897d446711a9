Crossings
=========

The specification's rows are signed off at tt, ss_hot and ff_cold, where the transistors, the supply, the temperature and the passives all lean the same way. On a real die they can pull apart, so each block's shortest bench also runs at four crossings, outside CI. A block that stops working at a crossing is mended and its case kept in the table below, or it is listed as unmet.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Passives
     - Line Q
     - Run as
   * - slow and cold (``slow_cold``)
     - ss
     - 1.14 V
     - -40 °C
     - wcs
     - 10
     - ss_hot moved to -40 °C
   * - fast and hot at low supply (``fast_hot``)
     - ff
     - 1.14 V
     - 125 °C
     - bcs
     - 12
     - ff_cold moved to 1.14 V and 125 °C
   * - fast transistors against wcs passives (``ff_wcs``)
     - ff
     - 1.26 V
     - -40 °C
     - wcs
     - 10
     - corner of the crossing configuration
   * - slow transistors against bcs passives (``ss_bcs``)
     - ss
     - 1.14 V
     - 125 °C
     - bcs
     - 12
     - corner of the crossing configuration

The line is a metal passive, so its Q at 27 °C follows the passives' corner, as it does at the locked corners.

Running the crossings
---------------------

Run every bench at every crossing with::

   make crossings

The target runs 28 ``signoff sim`` jobs, two at a time with one ngspice thread each, and writes ``build/crossings/summary.md`` (block by crossing) and ``build/crossings/summary.csv``. Each job's run folder is ``build/crossings/runs/BENCH_CROSSING``, and signoff's own log of it is in ``build/crossings/logs``. The target exits non-zero when a figure misses its bound, a figure is missing or a run fails, and the summary says which. ``benches/crossings/run.py --crossings ss_bcs --benches taps`` reruns a part, and ``--summary-only`` rewrites the summary from the runs already there.

Slow and cold and fast and hot are locked corners moved by ``--at``, so the pair, bank, hold and taps benches run there from their own configurations (``signoff/xcpair.toml``, ``signoff/capbank.toml``, ``signoff/tline.toml``). The passive crossings cannot be reached with ``--at``, so ``benches/crossings/crossings.toml`` holds all four crossings as corners, with the same cells, the drawn pair and bank and the same benches. It does not include the locked limits and has no rows. It also holds the benches that no sign-off configuration has: the divider runs (``divider``), and the block decks (``blocks`` and ``start``).

Every ``signoff sim`` here uses ``--samples 0``, so every figure is for nominal devices. The pair and bank are simulated from their extracted layouts in every bench that holds them, and every other leaf from its schematic.

Benches
-------

Each block runs on the shortest existing bench that exercises it.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Judged
     - Bound
   * - pair
     - ``pair`` (drawn, extracted)
     - negative conductance at 4 GHz at its trip point
     - row ``pair_negative_conductance``, at least 8 mS
   * - pair in the ring
     - block deck ``osccore_start`` (drawn pair and bank, extracted)
     - small-signal loop gain of ring, pair, bank and varactor at codes 0, 7, 8 and 15, the least of the four
     - at least 1.5, the start-up margin that the pair's row stands for at ss_hot
   * - bank
     - ``bank`` (drawn, extracted)
     - Q with every bit on
     - row ``bank_quality``, at least 15
   * - varactor's control pin
     - block deck ``varactor_ctrl``
     - the deck's own checks: known answer, a capacitive load at 0.3, 0.6 and 0.9 V
     - no failed check
   * - recoverer and buffer
     - ``taps`` with nominal devices
     - spines that toggle rail to rail, duty, swing at the recoverer inputs, nominal skew, the bench's settling criterion
     - rows ``taps_slow_cold`` (8 spines), ``tap_duty_low`` and ``tap_duty_high`` (45 to 55%), ``tap_swing`` (at least 0.5), skew at most 8 ps, settling within the bench's bounds
   * - dividers
     - the divider runs of the ``osc`` bench: tap 1 of the whole oscillator into the chain, codes 0 and 15, control at 0.30 V and vdd - 0.30 V
     - runs whose output is not exactly 1/32 of tap 1
     - row ``divider_range``, 0
   * - PFD and pump
     - block decks ``pump`` and ``pump_pfd``
     - the decks' own checks, including "hold does not idle the pump"; current into vctrl in hold with up or down asserted; up and down mismatch over the control window; static offset, as the net charge a cycle at zero phase error over the pump's charge slope
     - no failed check; at most 0.1 uA; at most 2%; at most 10 ps (the lock-error budget's static offset)
   * - hold path
     - ``hold``
     - settling from either rail; current into vctrl in hold with up asserted
     - row ``hold_settling``, at most 1.0 us; at most 0.1 uA
   * - bias and filter
     - block deck ``bias``
     - the deck's own checks: start-up within 1.5 us, off with ``en`` low, restart; R, C1 and C2 of the filter
     - no failed check

The varactor deck reads the control pin at fixed controls of 0.3, 0.6 and 0.9 V, so at 1.14 V its top point lies 0.06 V past the control window. The varactor's tuning is not swept at the crossings, because the ``osc`` bench's sweep of 48 runs is not a short bench. The logic has no crossing run here, because its timing belongs to the flow bench, which uses the kit's slow and fast Liberty.

The divider runs take the oscillator's band and the varactor's gate start levels from the locked corner with the same transistors (ss_hot or ff_cold), because a crossing has no table of its own. The taps runs of the passive crossings do the same. The ``osc`` bench's frequency sweep is not run at the crossings, so the band edges there are read from the divider runs' tap 1 over their last 5 ns, without the ``osc`` bench's settling check.

The divider runs add ``rshunt=1e12`` to the deck's options. Without it, the operating point of the whole chain diverges at ss and -40 °C, because the TSPC stages' internal nodes are held only by sub-picoamp leakage. The shunt draws about 1 pA a node.

The block decks run through the crossing configuration's ``blocks`` bench, which gives each deck signoff's corner header and netlist in place of ``benches/corners`` and ``build/xschem``. Otherwise they run as ``make block`` runs them.

Results
-------

The table comes from one ``make crossings`` on an earlier revision, the one before the CI cuts, with nominal devices. That revision predates the tap path's redesign, the bias block's tail reference, the pump and filter rescale and the joining of the drawn pair's and bank's fingers, so its figures are not this revision's. The target has not been run since, except the divider runs at slow and cold, which ran once more on a revision still before the tap path's redesign and counted 32 in every run (the table keeps the first run's figures). The pair, bank and start-up rows and the taps and divider runs used the extracted pair and bank of that revision. The varactor, PFD, pump, hold and bias rows are schematic, because those blocks are not drawn. A figure in bold misses its bound.

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 14 14 14

   * - Block
     - Figure (bound)
     - slow and cold
     - fast and hot
     - ff, wcs
     - ss, bcs
   * - pair
     - negative conductance, mS (at least 8)
     - **5.68**
     - 18.36
     - 21.96
     - 9.44
   * - pair in the ring
     - least loop gain of codes 0, 7, 8, 15 (at least 1.5)
     - 1.92
     - 4.31
     - 6.14
     - 2.39
   * - bank
     - Q with every bit on (at least 15)
     - 23.7
     - 23.0
     - 28.8
     - 21.6
   * - varactor's control pin
     - failed checks (0); load at 1 MHz over the control window, pF
     - 0; 0.36 to 0.96
     - 0; 0.47 to 0.98
     - 0; 0.37 to 1.01
     - 0; 0.36 to 0.92
   * - recoverer and buffer
     - spines toggling rail to rail (8)
     - 8
     - 8
     - 8
     - 8
   * -
     - duty, % (45 to 55)
     - 49.9 to 50.5
     - 50.1 to 50.2
     - 50.2 to 50.4
     - 51.7 to 52.4
   * -
     - swing at the recoverer inputs, share of node 0 (at least 0.5)
     - 0.66
     - 0.69
     - 0.81
     - 0.63
   * -
     - skew, nominal, ps (at most 8)
     - 7.97
     - 6.71
     - 4.50
     - 5.17
   * -
     - settling of the tap path (the bench's own bounds)
     - met
     - met
     - **slicer 3.85 mV (2)**
     - met
   * - dividers
     - runs that miss 1/32 (0)
     - 0
     - 0
     - 0
     - 0
   * -
     - tap 1 at code 0, low control, and code 15, high control, GHz
     - 4.35, 3.43
     - 4.34, 3.53
     - 4.42, 3.26
     - 4.48, 3.64
   * - PFD and pump
     - failed checks of both decks (0)
     - 0
     - 0
     - 0
     - 0
   * -
     - current into vctrl in hold with up or down asserted, nA (at most 100)
     - 0.002
     - 0.81
     - 0.014
     - 0.67
   * -
     - up and down mismatch over the window, % (at most 2)
     - 0.58
     - 1.94
     - 1.01
     - 1.55
   * -
     - static offset, ps (at most 10)
     - **13.6**
     - 2.3
     - 2.4
     - **13.4**
   * -
     - reset overlap, ns
     - 0.59
     - 0.40
     - 0.32
     - 0.61
   * - hold path
     - settling from either rail, us (at most 1.0)
     - 0.639
     - 0.270
     - 0.400
     - 0.271
   * -
     - current into vctrl in hold with up asserted, nA (at most 100)
     - 0.064
     - 0.73
     - 0.001
     - 0.63
   * - bias and filter
     - failed checks (0)
     - 0
     - 0
     - 0
     - 0
   * -
     - vbn start-up, ns; pump reference, uA
     - 87; 8.98
     - 74; 10.73
     - 70; 9.99
     - 84; 10.65
   * -
     - R, kohm; C1, pF
     - 21.8; 45.1
     - 18.4; 36.9
     - 21.8; 45.1
     - 18.4; 36.9

On this revision the ``taps_nominal`` bench gives a nominal skew of 0.45 ps at slow and cold and 0.90 ps at fast and hot, with all eight spines toggling (``signoff sim`` with ``--at``, extracted pair and bank, other leaves schematic). The passive crossings cannot be reached with ``--at``.

On that revision every block worked at every crossing: the ring started, every spine toggled, and the divider counted every band from 3.26 to 4.48 GHz. The band edges from the divider runs also lay within the band rows at every crossing (top band 4.34 to 4.48 GHz against at least 4.10, bottom band 3.26 to 3.64 GHz against at most 3.90), though these runs do not check the varactor's settling. At ff with wcs passives the bottom band ran at 3.26 GHz, below the 3.3 GHz that the dividers were designed for, and the chain still divided it exactly.

Unmet
-----

On that revision four figures missed their bounds, in three cases. Each is listed in ``signoff/pending`` under ``crossings``.

* The pair's negative conductance at slow and cold was 5.68 mS against the row's 8 mS. At ss, 1.14 V and -40 °C the pair drew only 0.66 mA at its trip point (2.14 mA with ss and bcs at 125 °C). The row stands for a loop gain of 1.5 at start-up, and the loop gain of the whole core there was 1.92 at its weakest code (code 15), because the tank lost only 2.96 mS there (a tank resistance of 337 ohm, start-up deck). The pair is drawn and sets the bands, so it was not widened for this case.
* The static offset of the PFD and pump was 13.6 ps at slow and cold and 13.4 ps with ss and bcs, against the 10 ps of the lock-error budget. The slow transistors lengthened the reset overlap to 0.59 to 0.61 ns. On that revision the same measure gave 7.7 ps at tt, 10.8 ps at ss_hot and 2.3 ps at ff_cold (``make block BLOCK=pump_pfd``, schematic), so the crossings added about 3 ps to what ss_hot already missed.
* The taps run at ff with wcs passives missed its own settling bound: a slicer's mean input-to-output offset was 3.85 mV at 10 ns against 2 mV, so the bench exited with an error after printing its figures. A run of the same bench to 20 ns (a scratch copy with a longer settling time) settled to 0.10 mV, with the same skew (4.50 ps), duty (50.2 to 50.4%) and swing (0.81), so the figures in the table held. Its 10 ns start was short at this crossing only.

CPU time
--------

On that revision ``make crossings`` took 65.0 CPU-minutes in all, one ngspice thread a run: 50.5 for the divider runs, 11.6 for the hold bench, 1.8 for the taps runs, 0.5 for the block decks, 0.3 for the start-up runs and 0.2 for the pair and bank. Two runs at a time, the first 24 jobs took 52 minutes of wall time on a machine shared with other work, and the four start-up runs, added afterwards and run on their own (``benches/crossings/run.py --benches start``), about one minute more. The divider runs at slow and cold took 11.4 CPU-minutes when they ran once more. The target's cost on this revision has not been measured. It is not part of CI.
