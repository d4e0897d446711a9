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

The target runs 24 ``signoff sim`` jobs, two at a time with one ngspice thread each, and writes ``build/crossings/summary.md`` (block by crossing) and ``build/crossings/summary.csv``. Each job's run folder is ``build/crossings/runs/BENCH_CROSSING``, and signoff's own log of it is in ``build/crossings/logs``. The target exits non-zero when a figure misses its bound, a figure is missing or a run fails, and the summary says which. ``benches/crossings/run.py --crossings ss_bcs --benches taps`` reruns a part, and ``--summary-only`` rewrites the summary from the runs already there.

Slow and cold and fast and hot are locked corners moved by ``--at``, so the pair, bank, hold and taps benches run there from their own configurations (``signoff/xcpair.toml``, ``signoff/capbank.toml``, ``signoff/tline.toml``). The passive crossings cannot be reached with ``--at``, so ``benches/crossings/crossings.toml`` holds all four crossings as corners, with the same cells, the drawn pair and bank and the same benches. It does not include the locked limits and has no rows. It also holds the two benches that no sign-off configuration has: the divider runs and the block decks.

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

The divider runs take the oscillator's band and the varactor's gate start levels from the locked corner with the same transistors (ss_hot or ff_cold), because a crossing has no table of its own. The taps runs of the passive crossings do the same. The ``osc`` bench's frequency sweep is not run at the crossings, so the band edges there are read from the divider runs' tap 1 over their last 5 ns, without the ``osc`` bench's settling check.

The divider runs add ``rshunt=1e12`` to the deck's options. Without it, the operating point of the whole chain diverges at ss and -40 °C, because the TSPC stages' internal nodes are held only by sub-picoamp leakage. The shunt draws about 1 pA a node.

The block decks run through the crossing configuration's ``blocks`` bench, which gives each deck signoff's corner header and netlist in place of ``benches/corners`` and ``build/xschem``. Otherwise they run as ``make block`` runs them.
