Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. Each finding below was worked as a concrete failing case by hand from the plan's numbers, the kit's models and its Liberty. A second reading of the plan added two more cases (R1 and R2). The table gives the case, its severity, the fix that was made and the run or row that covers it now. Where that run is not built yet, the finding is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The bank search is one-sided, so at ss_hot with a 125 MHz reference it ends on band 6 at 4.045 GHz, and tracking needs 45 MHz more than the varactor reaches. At tt with 124.0625 MHz it raises ``cal_fail`` for a target inside the bank.
     - critical
     - ``PICK`` counts the neighbour one code up and keeps the count nearer 256. ``cal_fail`` is raised beyond 3 counts, and ``TRACK`` times out after 512 cycles. The varactor spans about three to four band steps at tt (see R1).
     - Logic bench: targets at both reference ends on each corner's measured bands, and targets above and below the bank (``cal_fail``). ``lock_time`` at every corner: 14.51, 13.99 and 13.99 us (``model`` bench, RTL around the model).
   * - 2
     - With the first loop values the closed-loop bandwidth reaches 3.04 to 3.26 MHz at the high end of the gain spread.
     - critical
     - Icp times Kvco is held near 15 uA·GHz/V. The pump is 40 uA against a measured gain of -398 to -451 MHz/V at tt, so the product is 16 to 18 uA·GHz/V. With 20 kohm, 41 pF and about 2 pF on vctrl (1.2 pF plus the varactor), a continuous-time estimate with a half-period sampling delay gives 2.0 to 3.3 MHz and at least 56 degrees over a gain spread of ±25%, so the high end still passes 3 MHz. The pump current is to be set from the measured gain once the model is built.
     - ``loop_bandwidth`` and ``phase_margin`` from the model at every corner, with the Kvco measured at each lock point. The pump is now 36 uA, which gives 2.10, 1.79 and 2.52 MHz and 63.2, 63.5 and 62.7 degrees at tt, ss_hot and ff_cold (``model`` bench).
   * - 3
     - After a 200 ps step the error undershoots and decays over 40 to 54 cycles, so a run of the planned length cannot settle to the first bound.
     - critical
     - The lock rows bound the error over the last 8 of 55 cycles at 40 ps after a start error of at least 150 ps. C1 was raised from 24 pF to 40 pF, which halves the undershoot (25 ps to about 14 ps at nominal gain in an event-driven estimate). The whole loop runs on transistors.
     - ``lock_typical``, ``lock_corners``, ``lock_start_error``, ``lock_slips``, ``lock_correction`` and ``model_agreement`` (the ``loop`` bench).
   * - 4
     - One count in a 64-cycle window is 1.56%, so a loop railed 0.25% off holds ``lock`` while it slips a cycle every 3.2 us.
     - critical
     - Lock follows the accumulated difference of reference and feedback edges since ``TRACK``.
     - Logic bench: a loop held 0.25% off drops ``lock`` and never holds it, and relocks with ``auto_relock`` once released.
   * - 5
     - The skew budget used the typical range of eight taps, where the row holds every one of 8 mismatch samples.
     - major
     - The mismatch term is the worst of 8 samples, so each recoverer and buffer path must have a delay sigma of at most 0.85 ps.
     - ``tap_skew``, 8 samples at ss_hot (the ``taps`` bench).
   * - 6
     - The planned span of 3.64 to 4.37 GHz leaves 0.1% at the bank's edges after the cap corners, and integration at 50 steps a cycle reads 0.13% low.
     - major
     - The span is 3.58 to 4.44 GHz at tt, and the ``osc`` bench ran at 100 steps a cycle. As built the bank spans 3.41 to 4.28 GHz at the worst corners against 3.90 and 4.10 GHz, so the bench's tuning runs now take 50 steps a cycle to save CI time: they read the top band 0.4 to 0.6% high and the bottom band within 0.1% of the 100-step runs (single-bench runs at all three corners), well inside both margins.
     - ``band_low_edge``, ``band_high_edge``, ``band_overlap``, ``tap_swing`` (the ``osc`` and ``taps`` benches).
   * - 7
     - The kit flip-flop takes 0.24 to 0.29 ns from RESET_B to Q at typical, so the PFD's reset overlap is at least 0.31 ns and a 5% pump mismatch gives 16 ps of static offset.
     - major
     - Up and down currents are held within 2% over the control window, and the overlap is measured on the pump bench.
     - The ``model`` bench measures the overlap (0.40, 0.57 and 0.29 ns) and the worst mismatch (1.0, 1.6 and 1.1%) at tt, ss_hot and ff_cold, and ``reference_spur`` holds the spur (-70.9, -68.9 and -73.1 dBc).
   * - R1
     - The band is chosen once, cold, and the die then heats by up to 165 degC. Temperature and supply move the frequency by up to 3%, and band choice leaves up to 0.7%, while the planned varactor reaches only ±1.8% at tt and ±1.3% at ss_hot. The control leaves the pump's compliance and the loop slips.
     - critical
     - The first fix asked the varactor to span band-choice error plus the whole drift, 7.4% over the control window, and the varactor as built spans only 4.56, 3.90 and 5.33% at tt, ss_hot and ff_cold. The direct case was then simulated, and the varactor was left as it is. At fixed control and supply, 125 °C against -40 °C moves a band by -1.82 to +1.28% over the three process corners and both supply ends, not 3%, and the search's choice at the hold level leaves up to half a band step. The band kept at either end of the temperature range still reaches every target at the other end with the control inside 0.30 V to vdd - 0.30 V. The proxy row ``drift_tuning_span`` was dropped once the direct row ran at every corner, because it held the span against a budget of drift that the direct runs do not show. A supply change after calibration is not part of the case: at fixed control, 1.26 V against 1.14 V moves a band by -2.57 to +0.74%.
     - The project's row ``drift_after_calibration`` (``drift`` bench, at least 0%): 0.751, 0.333 and 0.443% at tt, ss_hot and ff_cold (transistors, extracted pair and bank). The logic bench's six drift cases track a kept band from one temperature's bands to the other's at each corner, and lock holds.
   * - R2
     - When every trial code 8, 4, 2, 1 is too slow, the search ends on code 0, which has no count, and ``PICK`` counts only code 1. A slow part with a 128.125 MHz reference then raises a false ``cal_fail``.
     - major
     - When the search ends on code 0, ``PICK`` counts code 0 as well as code 1 (one more 264-cycle window, 2.2 us, within the 20 us lock time).
     - Logic bench: searches that end on code 0 keep code 0 or code 1, as the counts say, and lock.

Found in simulation
-------------------

The plan's budgets missed two effects that the first transistor runs showed. They are recorded here with the same columns, and each changes the architecture, so each goes through the same review when it is fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Each half ring is a shorted stub of about 62 degrees at 4 GHz, so at 12 GHz it is close to a half-wave resonance with its peak near node 4. The pair's third-harmonic current builds a third harmonic of up to 0.38 of the fundamental at node 4, which moves that tap's zero crossing by about 15 ps. The skew of the buffered taps is 10.3 ps at tt before mismatch, against the plan's 0.5 ps for the residual travelling wave (``taps`` bench at tt, schematic). The fundamental itself is in phase within 0.8 ps at every tap.
     - critical
     - A low-pass at each recoverer input that cuts the harmonic while every tap keeps the same delay at 4 GHz.
     - ``tap_skew`` (the ``taps`` bench)
   * - S2
     - The varactor's control pin first drove its gates through about 4 kohm, and each gate carried a 2.4 pF coupling capacitor to the line, so the loop filter saw about 5 pF behind 4 kohm on vctrl. In a continuous-time estimate that cut the phase margin from about 68 to about 45 degrees.
     - critical
     - An inversion-mode PMOS varactor with vctrl on source, drain and well, whose gates are AC-coupled and held at 0.12 V. vctrl sees 0.34 to 0.84 pF (varactor block bench).
     - ``phase_margin`` from the model, with C2 and the varactor's pin taken from an AC run of the control pin
   * - S3
     - The PMOS varactor's gates are AC-coupled to the line, and the large swing rectifies on their nonlinear capacitance. With 300 kohm gate feeds the rectified level settled over 0.7 us, drawing about 5 uA from vctrl, so the transistor loop at tt drifted to a 430 ps error (``loop`` bench at tt, schematic).
     - critical
     - Gate feeds of about 10 kohm (25 ns), and the loop bench starts the gates at their settled level.
     - ``lock_typical``, ``lock_corners`` (the ``loop`` bench)

Second review, after the first transistor loop
----------------------------------------------

The plan was brought up to date with the first loop's design changes and reviewed again. One review worked cases by hand from the specification, the plan and the as-built schematics. Another read the netlists and the waveforms of a clean CI run and ran block benches at tt, ss_hot and the crossings. Findings 10, 11, 12 (sizing), 13 and 16 belong to the tap path, wire loads and drawn pair and bank, and are listed with the part that will take them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - ``vmid`` was an unbuffered divider of two 241 kohm rppd, and in hold C1 charged through R, so the hold level settled over 5.8 us while the search counts from 1.1 us. A 123 MHz target could end in ``cal_fail`` for a band inside the bank.
     - critical
     - ``vmid`` is buffered by a follower in ``bias``, and in hold ``cpump`` switches it onto both ``vctrl`` and the C1 node. The model's hold has the measured time constant.
     - The project's row ``hold_settling`` (``hold`` bench, at most 1 us): 0.334, 0.309 and 0.286 us at tt, ss_hot and ff_cold, and at most 0.634 us at the four crossings (run once outside CI), schematic. The logic bench's starts with ``vctrl`` and C1 at 0 V, 0.30 V and vdd - 0.30 V choose the same code as a settled start.
   * - 9
     - ``osc`` read the frequency at 4 to 10 ns while the varactor's gates settle over 25 to 40 ns, and one tap at ss_hot started late in ``taps``.
     - major
     - Every oscillator run starts with the gates at their settled charge from a per-corner table, and checks its own frequency drift and gate offset. ``taps`` measures from 10 ns and checks its couplings, slicers and edge drift. The model takes its gain from the same settled runs.
     - ``osc`` (``settle_drift_ppm``, ``settle_gate_offset_mv``), ``taps`` (``settle_edge_drift_ps``), ``model``
   * - 10
     - The ss_hot skew and duty misses are steady state, from slow edges at single-ended thresholds.
     - critical
     - The tap path was redesigned as a whole. The recoverer's slicer is followed by a second inverter held at its own trip point, every inverter has the same P/N ratio, the buffer's first stage is AC-coupled and self-biased, and the tails come from their own ``vbn`` branch. Duty now holds with mismatch at every corner. Skew with mismatch at ss_hot still misses, because each path's delay sigma is about 1.5 ps against the 0.85 ps budgeted and the strong and weak taps differ by about 5 ps.
     - ``tap_skew`` (listed in ``signoff/pending`` with its figure), ``tap_duty_low``, ``tap_duty_high``
   * - 11
     - The schematics carry no estimated wire loads.
     - critical
     - Every leaf that stays a schematic carries one ``cparasitic`` a net by the rule in the datasheet, and the drawn pair and bank are simulated from their extracted netlists. With the loads the divider missed 5.25 GHz at ss_hot, so ``divin`` and ``div2`` were widened.
     - ``tests/test_wires.py`` recomputes every load from the netlists; ``osc``, ``taps`` and ``loop`` at every corner
   * - 12
     - The line was simulated only at Q 11, and the pair barely starts it at ss_hot.
     - critical
     - The ring takes each corner's ``qline`` (11, 10, 12), so every row at ss_hot is judged with Q 10. The pair is 64 um NMOS and 112 um PMOS, drawn, and gives 9.4 mS at ss_hot on its extracted layout. Its small-signal loop gain with the line at the corner's Q is 1.6 to 2.8 at ss_hot and 1.4 to 2.7 at slow and cold over the codes and controls, and the oscillator starts from a supply ramp with no kick at both (scratch runs of the oscillator core, extracted pair). The wider pair pulled the bands down, so the line's capacitance went from 125 to 95 fF a section.
     - Every oscillator bench (``qline``); ``pair_negative_conductance`` in ``signoff/xcpair.toml``, extracted
   * - 13
     - The bank's Q with every bit on is 11.6 at ss_hot.
     - major
     - The switches are 1.5 times wider and the plates are held by weak MOS pull-ups and pull-downs in place of rhigh. The drawn bank's Q with every bit on is 26.7, 17.8 and 35.0 at tt, ss_hot and ff_cold (extracted).
     - ``bank_quality`` in ``signoff/capbank.toml``, extracted
   * - 14
     - The CI critical path passed 60 minutes, and CI needed 184 CPU-minutes, so a loaded or 2-core machine timed out.
     - critical
     - The oscillator benches start settled (``osc`` fell from about 25 to 12 to 15 CPU-minutes a corner), the block runs go side by side on workers, and CI runs the whole transistor loop at tt and the two-run form at ss_hot and ff_cold. The whole loop at every corner is the make target ``loop-whole``.
     - CI time in the README: the clean-clone ``.ci/run`` with the drawn pair and bank took 52 minutes on 8 cores, and its benches printed 183 CPU-minutes
   * - 15
     - The static phase offset takes half the lock bound, and a start of the other sign would end near +48 ps at ss_hot.
     - critical
     - The model runs both start signs at every corner with the measured pump mismatch and overlap: 24.1 and 24.4 ps at tt, 23.7 and 21.7 ps at ss_hot, 26.1 and 26.0 ps at ff_cold for starts of +185 and -185 ps, so the damping and the zero were kept. On the pump bench at each corner's lock point the PFD and pump with matched clock edges leave 6.4, 6.5 and 2.4 ps, almost all from the steering pairs, whose gates cross near mid-rail with both switches of each pair off at every handover. Mismatch over the overlap gives at most 0.8 ps and leakage at most 0.3 ps. In the loop the divider's flop drives ``fb`` with a slower edge than the reference buffer, which cancels 3.7 to 7.7 ps, so at the loop's own edges the offset is +1.07, -0.94 and -1.05 ps (``loop`` bench), and it was not mended. The whole loop at ss_hot from a -181 ps start ends at 33.2 ps with no slip, against 21.3 ps from the model on the same start; a model start 0.35 MHz below lock reproduces the transistor errors within 5.2 ps, which points to the bench's preset rather than the loop.
     - ``static_offset_ps`` (``loop`` bench under ``make loop-whole``, outside CI, schematic); ``model_lock_both_signs``; ``make loop-opposite`` (run once outside CI, extracted pair and bank)
   * - 16
     - No spine toggles at slow and cold.
     - critical
     - The tails come from their own ``vbn`` branch at 1.5 core units, so the self-biased stages gain at -40 °C, and the buffer has a light first stage. Every spine toggles at slow and cold.
     - The project's row ``taps_slow_cold`` (``taps`` at ss_hot moved to -40 °C), and ``make crossings`` on the revision before the CI cuts, where every spine toggled at all four crossings
   * - 17
     - The divider misses the top band at ss_hot and at ss with bcs passives, where clk0 swings only 0.565 to 1.162 V.
     - major
     - A new cell, ``divin``, AC-couples the spine into a self-biased inverter and two more inverters ahead of the first ``div2``, so the chain sees a full-swing clock whatever the spine's level. Every other spine carries the same stage in its dummy load.
     - ``divider_range`` (``osc``): no run misses 1/32 at tt, ss_hot or ff_cold. ``make crossings`` on the revision before the CI cuts (extracted pair and bank) found no miss at any of the four crossings, where tap 1 spanned 3.26 to 4.48 GHz
   * - 18
     - The pump was not idle in hold when fast and hot: 1.21 uA through ``vctrl`` at ff, 1.14 V and 125 °C with bcs passives.
     - major
     - In hold the output switches are parked off and both tails steered into the replica node.
     - ``hold`` bench (``hold_leak_ua``) at every corner, and the pump bench's hold check at the four crossings (``make crossings`` on the revision before the CI cuts, schematic): at most 0.81 nA into ``vctrl`` in hold.

Found in the final loop runs
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S4
     - The whole loop on transistors at tt crossed zero at cycle 17 and undershot to -76 ps after a 190 ps start, and ended at 61.0 ps over the last 8 of 55 cycles, where the model undershoots to -24 ps. The whole loop at ss_hot and ff_cold, run once outside CI, ended at 55.8 and 78.5 ps.
     - critical
     - The start was wrong, not the loop. The bench starts vctrl above its preset, and in the core vctrl is a filter node, so its fall at ring start pulled the varactor's gates about 5 mV off the charge that the oscillator-alone table gives them. They recover over about 50 ns, so the core sped up by 1.6 MHz after the loop had started. Each whole-core run now measures the gates' offset and the next run moves their start by it, and the final secant step is taken only between settled runs. On the earlier pair, bank and tap path this gave 37.2 ps and a 13.8% step error at tt, and 41.2 ps for the whole loop at ff_cold. With the drawn pair and bank and the redesigned tap path the whole loop at tt ends at 9.0 ps with an 8.5% step error (``loop`` bench, single-bench run of this revision). ``make loop-whole`` on that revision ended at 9.0, 17.1 and 40.3 ps at tt, ss_hot and ff_cold, with step errors of 8.5, 3.7 and 16.3%, so the whole loop at ff_cold missed the 40 ps bound by 0.3 ps while the model gives 26.1 ps there. With the start table of finding 27 the whole loop ends at 1.3, 11.0 and 34.8 ps, and the ff_cold case left ``signoff/pending``.
     - ``lock_typical``, ``lock_corners``, ``model_agreement`` (the ``loop`` bench); ``make loop-whole``

Found in the built design
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - CI did not fit a slower host or a 2-core machine. A clean-clone ``.ci/run`` on an 8-core host of the slower kind spent 488 CPU-minutes and 1 h 55 min of wall time against CI's 120 minutes: the whole 55-cycle loop at tt alone took about 60 CPU-minutes, ``osc`` 33 to 36 a corner and ``drift`` 20 to 21.
     - critical
     - The ``loop`` bench takes the two-run form at every corner, and the whole core starts from a committed start table that each run checks, so no settling runs are made. Every bench simulates the drawn pair and bank with their parallel fingers joined, a third less per oscillator run. The ``osc`` bench's divider chain rides on the four end tuning runs, starts preset a few tap edges before a divided edge and stops one divided period after it, every tuning run takes a 2 ns start and a 2.5 ns window at 4.5 ps, and the model bench's lock-time run takes its bands from the ``osc`` bench's committed table. The ``model`` bench takes its block figures and the impulse sensitivity from a committed block table that the ``loop`` bench checks against its own runs, so the planted fault that reruns the ``model`` bench costs 0.8 CPU-minutes. Finding 29 later removed both tables, and the ``model`` bench makes its own runs again. The ``drift`` bench takes each run's step factor from a committed table that it checks once at 100 steps. The block runs, the hold bench and the taps bench run only the cycles that their figures read, the taps bench speeds its self-biased stages during the start, and the static offset run is made only under ``make loop-whole``. The flow routes in three short iterations on one core. CI runs one ngspice run a bench job. The clean-clone ``.ci/run`` of this revision took 25 minutes of wall time, with no bench above 14.7 CPU-minutes at one corner, but its benches print 128.5 CPU-minutes in all (162 and 146.5 on the revision before), over the budget of 120, so the budget stays open in ``signoff/pending`` after three recorded attempts (design failures, CI time).
     - CPU minutes of each bench in the README, printed by ``.ci/run``

Found in the review of the built design
---------------------------------------

The built design was reviewed again from its netlists and its clean-clone CI run, and the tap path's spread was measured over 40 mismatch seeds on one tap path. These findings were mended by the tap path and bias of the revision before the model bench made its own block runs. The runs named below are that revision's clean-clone ``.ci/run`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Strong and weak taps shared one input network. At ss_hot nodes 1 to 4 carry about 0.92, 0.82, 0.71 and 0.58 of node 0's amplitude, and the partly limiting path turned that spread into 4.4 to 5.7 ps of nominal skew.
     - critical
     - One recoverer cell whose input network is set on each instance in ``tline_osc`` (``rin_l`` and ``cin_w``). The strong taps get a longer series rppd and a smaller coupling, which delays them by as much as the third harmonic advances the weak taps. Nothing is trimmed.
     - ``skew_nominal`` (``taps_nominal`` bench, no mismatch): 0.32, 0.45 and 0.45 ps at tt, ss_hot and ff_cold. Outside CI (``signoff sim`` of this revision with ``--at``) 0.45 ps at ss, 1.14 V, -40 °C with wcs passives and 0.90 ps at ff, 1.14 V, 125 °C with bcs passives.
   * - 20
     - The recoverer's second tail ran in triode at ss_hot (its node near 0.09 V), so its current followed the pre-amplifier's common mode.
     - major
     - The pre-amplifier is gone. The tail unit is 8/0.5 um, whose saturation voltage at 25 uA is 0.181 V at ss_hot against 0.255 V for the 2/0.5 um unit, and the bias's ``vbn`` diode is built of the same unit. A 10 um pair, a 20 um mirror and a gate bias of 0.86 vdd lift the tail node to about 0.27 V at ss_hot.
     - ``tail_margin`` and ``tail_margin_slow_cold`` (``taps`` bench, 8 samples, the drain voltage less the PSP model's own saturation voltage over whole cycles): at least 68.2 mV at ss_hot and 101.1 mV at slow and cold.
   * - 21
     - ``clk0``, the reference of every skew figure, carried no divider load in the oscillator decks, so it ran about 12 fF lighter than the other spines.
     - major
     - The divider's input stage ``divin`` sits on ``clk0`` inside ``tline_osc``, and the seven other spines carry its passive dummy, so every oscillator deck carries the chip's loads.
     - ``taps``, ``osc``, ``drift`` and ``loop`` benches, which all instantiate ``tline_osc``.
   * - 22
     - The power was spent where the binding row does not look: 34.7 mW for the core at tt, of which the recoverers took 12.0 mW and the buffers with their spines 15.9 mW, with the tails sized for slow and cold, where the constant-gm core gave 0.6 of its tt current.
     - critical
     - The tails take their current from their own reference, a diode's voltage over an rppd (23.5 to 26.4 uA a unit over the corners and crossings, bias bench), the ``vmid`` follower runs only in hold, the pre-amplifier and two inverter stages are gone, and the logic's idle timer and window count are held in ``LOCKED``. Each group of ``tline_core`` has its own supply pin, so the ``loop`` bench measures every group's power in lock.
     - ``total_power`` (``loop`` bench): 32.1 mW at tt (32.4 mW once the pump current was raised for finding 34), still over 30 mW and listed with three attempts in ``signoff/pending``. ``logic_power`` (``flow`` bench): 1.81 mW in ``LOCKED`` at the typical Liberty. The datasheet gives the table by group.
   * - 28
     - The spines peaked at only 91 to 96% of vdd at ss_hot, and on a further mismatch draw one spine failed the rail-to-rail count.
     - major
     - A self-biased 12/18 um pre-driver behind a 150 fF coupling drives a 24/42 um spine driver on its own supply pin.
     - ``spine_peak`` and ``spine_peak_slow_cold`` (``taps`` bench, 8 samples): at least 97.76% at ss_hot and 99.10% at slow and cold.
   * - 30
     - A met row was moved to the pending list. On the draws made after the drawn fingers were joined, one sample at ss_hot read 55.61% duty and another had a dead spine, so the duty never had margin.
     - critical
     - The tap path was redesigned with margin for a fresh draw, and the duty rows are met again at every corner.
     - ``tap_duty_low`` and ``tap_duty_high`` (``taps`` bench, 8 samples): 50.05 to 51.13% at tt, 49.47 to 51.75% at ss_hot and 50.12 to 50.94% at ff_cold. ``make taps-draws`` (seeds 5 and 6 at ss_hot, 8 samples each, with their samples at -40 °C): 49.13 to 52.84% duty, 2.07 to 6.65 ps of skew and a least spine peak of 97.20%.
   * - 31
     - At slow and cold two of eight mismatch samples failed the ``taps`` bench's own settling bound, and the crossings carried the largest nominal skew (8.13 ps at slow and cold).
     - major
     - The self-biased stages settle within the window at slow and cold with mismatch (start at 8.5 ns with the start-up speed-up), the slow-and-cold rows run with 8 mismatch samples, and the per-position input networks hold the nominal skew at the crossings.
     - ``taps_slow_cold``, ``spine_peak_slow_cold`` and ``tail_margin_slow_cold`` with 8 samples, each run checking its own settling. Nominal skew at the crossings as in finding 19.
   * - 39
     - The buffer's latency, not the recoverer's offsets, set the spread: the path took 353 ps at ss_hot, and the kit's per-instance length offset over that latency gave a delay sigma of 2.25 ps against the 1.4 ps that the skew budget allows.
     - critical
     - The path is the pair and three inverters (the recoverer's slicer, the buffer's pre-driver and the spine driver), each inverter before the driver AC-coupled and held at its own trip point.
     - ``latency_ps`` (``taps`` bench, no mismatch): 161, 200 and 126 ps at tt, ss_hot and ff_cold. On the ``recoverer_taps`` block bench at ss_hot (one path at 25 uA a unit, 80 seeds, scratch decks at ``reltol=1e-4``, the tap path before the couplings' bypass) the delay sigma is 1.20 ps at a weak tap's drive and 1.12 ps at a strong tap's. ``tap_skew`` (``taps`` bench, 8 samples): 1.55 to 4.87 ps at ss_hot.

Found in the review after CI was cut to fit any host
----------------------------------------------------

The revision that cut CI to fit the slower host was reviewed from its benches, its sign-off configuration and its pending list, and a noise audit re-derived the jitter estimate from the ``model`` bench's outputs. These findings were mended by this revision. The figures below come from ``signoff sim`` runs of this revision at each corner (schematic, with the drawn pair and bank extracted) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The ``model`` bench did not see the oscillator. It took the lock band, the divider delay, the PFD's charge, the hold figures and the impulse sensitivity from a committed block table, and its lock-time run took every band from a committed band table. With the varactor cut from 33 to 22 fingers a side it printed the unchanged design's gain and lock point and met every row.
     - critical
     - The block and band tables and their generators are gone. The ``model`` bench runs the hold level, the pump, the filter, the PFD, the divider and the impulse sensitivity itself. Its lock-time runs at 121.875, 125 and 128.125 MHz measure, round by round, every band that the search reaches: a row at the window's ends and mid control for a band taken away from the hold level, a point at the hold level for a band that the search only compares. A round whose runs took every frequency from a measurement is final (two or three rounds, 3 or 4 rows and 4 points a corner in the clean-clone CI run). The chosen bands get two more controls for their gain. The ``loop`` bench runs its own lock band and blocks. A band run that starts off its settled gate levels runs again from the levels that it showed. Committed tables keep only start conditions (the gate levels, the whole core's start) and the ``drift`` bench's step factors, each checked by the run that uses it.
     - The planted fault ``varactor_fewer_fingers`` (16 fingers a side) fails ``loop_bandwidth`` at every corner (0.94 to 1.11 MHz). With 22 fingers a side it moved ``loop_bandwidth`` to 1.60, 1.21 and 1.69 MHz and ``bandwidth_low`` to 1.02, 0.76 and 1.27 MHz, where the unchanged design's runs read 2.23, 2.22 and 2.52 MHz and 1.42, 1.09 and 1.86 MHz (planted faults of an earlier clean-clone CI run of this change, in which the fault named ``bandwidth_low``, which the unchanged design misses at tt and ss_hot). The ``model`` bench prints each band it measured and its lock points.
   * - 24
     - The jitter decks added the pair's NMOS and PMOS noise as one source, and their sensitivity-weighted means have opposite signs, so the sum cancelled noise.
     - major
     - Each of the pair's devices has its own white and flicker term, weighted by the impulse sensitivity over the cycle at 32 bias points, and the terms add in power. Each kick's phase is read at the centre of its charge. The bench prints the oscillator term's range with the sensitivity moved 7 degrees either way (``jitter_osc_shift_min_ps`` and ``jitter_osc_shift_max_ps``).
     - ``jitter``: the oscillator's share is 0.173, 0.146 and 0.242 ps at tt, ss_hot and ff_cold (0.154 to 0.194, 0.147 to 0.159 and 0.206 to 0.271 ps with the 7 degree moves).
   * - 25
     - The varactor's gate bias was not counted as a noise source. Its 10 kohm rhigh feeds move the frequency by about half the oscillator's gain per gate.
     - major
     - A ``.noise`` deck of the gate-bias network at the lock point, with each gate's gain taken as half the bench's own measured gain (each half's channel charge depends only on its gate-to-vctrl voltage). The term enters at the oscillator's control input and is shaped by the loop.
     - ``jitter``: the gate bias gives 0.166, 0.188 and 0.149 ps. Before the filter was rescaled the repaired estimate read 0.580, 0.746 and 0.558 ps, against 0.540, 0.710 and 0.502 ps without the repairs. With the rescaled filter it reads 0.467, 0.620 and 0.417 ps.
   * - 26
     - The bandwidth left its window toward the control's low end, and the row was judged only at the band nearest 4.00 GHz at mid control.
     - major
     - The ``model`` bench prints the bandwidth and phase margin at the lock point of the band that the search chooses at each of the three references and at five controls across the window of each of those bands, the window's ends among them, each with the gain, the pump currents and the control pin's capacitance at that control. The filter is rescaled and centred (finding 34). The gain is not flat enough for the window: the varactor tunes along an S, -170 MHz/V at 0.30 V and -340 MHz/V in mid-window at ss_hot.
     - ``bandwidth_high`` (at most 2.70, 2.34 and 2.84 MHz) and ``phase_margin_low`` (at least 69.3, 69.3 and 69.9 degrees) are met. ``bandwidth_low`` reads 1.42, 1.09 and 1.86 MHz, short at tt and ss_hot at the window's low end, and stands in ``signoff/pending``. Every lock point gives 1.92 to 2.84 MHz.
   * - 34
     - A second varactor pin on ``vctrl`` for the two interlocked rings would move the third pole into the bandwidth window and cost the phase margin at the control's top.
     - major
     - R halved to 10 kohm (two 20 kohm rppd units in parallel), C1 doubled to 82 pF, C2 kept at 1.2 pF, and the pump's mirror ratio raised from 4 to 10 (104 uA at tt), with wider output switches and a doubled replica amplifier. The zero stays where it was and the third pole lies at 6.3 to 11.7 MHz over the window.
     - ``loop_bandwidth`` 2.23, 2.22 and 2.52 MHz, ``phase_margin`` 70.7, 70.0 and 70.6 degrees, ``reference_spur`` -65.5, -62.7 and -68.9 dBc, pump mismatch at most 1.44% (``model`` bench). With 0.85 pF more on ``vctrl`` at the control's top the phase margin stays at 63.7 degrees or more (scratch calculation with the model on the bench's figures). The pump adds 0.28 mW at tt (``loop`` bench's group power).
   * - D1
     - The crossings page presented an earlier revision's figures as this revision's.
     - minor
     - Table dated to that revision; this revision's nominal skew added.
     - ``taps_nominal`` at slow and cold and at fast and hot: 0.45 and 0.90 ps.
