welkin-tline datasheet
======================

welkin-tline generates a 3.90 to 4.10 GHz core clock from a 121.875 to 128.125 MHz reference in IHP SG13G2 at 1.2 V. The oscillator is a differential transmission-line ring of sixteen pi sections whose ends are joined with a Möbius crossing. A cross-coupled CMOS pair at node 0 sustains it, a 4-bit binary bank of cap_cmim capacitors selects one of 16 bands, and an inversion-mode PMOS varactor tunes within the band. The crossing places a virtual short at node 8, so the ring holds one standing wave, and eight clock recoverers at nodes 1 to 4 and 12 to 15 see the same phase (the inputs of the last four are swapped). Each recoverer drives a clock buffer onto a 150 fF spine. Tap 1's spine also clocks the divide-by-32 chain, and the other seven spines carry an equal dummy load.

The loop is a tristate PFD of kit flip-flops with a delay in its reset, a current-steering charge pump with a replica leg, and a second-order filter of rppd and cap_cmim. A constant-gm core biases the recoverers, and a V/R reference built on the filter resistor's rppd sets the pump current, so the loop's Icp times R follows only the supply.

Every figure on this page is from transistor-level schematic simulation in ngspice with the kit's models, and names its run. Nothing here is extracted from a layout yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.2 V ±5%
   * - Junction temperature
     - -40 to 125 °C
   * - Reference
     - 121.875 to 128.125 MHz, CMOS levels
   * - Output
     - 3.90 to 4.10 GHz, eight in-phase taps, each on a 150 fF spine
   * - Corners used
     - tt (1.20 V, 27 °C), ss_hot (ss, 1.14 V, 125 °C, wcs passives), ff_cold (ff, 1.26 V, -40 °C, bcs passives)

Ports of ``tline_core``
-----------------------

The analog core is ``spice/tline_core.sp``. The control logic that will drive the bank, hold and reset inputs is not built yet, so these pins are the core's own.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref``
     - input
     - reference clock
   * - ``b3`` to ``b0``
     - input
     - bank code, b3 the MSB; code 0 is the highest band
   * - ``hold``
     - input
     - high: pump idle, and the control and the filter's C1 node tied to the buffered ``vmid``
   * - ``rstb``
     - input
     - active-low reset of the divide-by-8
   * - ``en``
     - input
     - high: bias on
   * - ``clk0`` to ``clk7``
     - output
     - buffered taps at ring nodes 1, 2, 3, 4, 12, 13, 14 and 15
   * - ``fb``
     - output
     - divided clock, for test
   * - ``vctrl``
     - inout
     - control voltage, for test
   * - ``vdd``, ``vss``
     - supply
     -

Leaf cells
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ``xcpair``
     - cross-coupled inverters, NMOS 48 um and PMOS 80 um, trip point within 10 mV of vdd/2 at every corner
   * - ``capbank``
     - four binary bits of cap_cmim pairs with an NMOS switch and bottom-plate bias each
   * - ``varactor``
     - 2 x 33 PMOS fingers of 1 um x 0.7 um, gates AC-coupled through 2.4 pF and held near 0.13 V; vctrl on source, drain and well
   * - ``recoverer``
     - rppd input filter, resistor-loaded pre-amplifier, NMOS pair with PMOS mirror, AC-coupled self-biased slicer, output inverter
   * - ``clkbuf``
     - two inverters, 5/10 um into 14/21 um
   * - ``divin``
     - 5 um x 5 um cap_cmim coupling into three inverters (1.5/3 um, the last 1/3 um), the first self-biased by a 24 kohm rhigh; it restores a full-swing clock from tap 1's spine whatever its level, and each other spine carries one as its dummy load
   * - ``div2``
     - TSPC divide-by-2
   * - ``div8``
     - ripple divide-by-8 of three ``sg13g2_dfrbp_1``
   * - ``pfd``
     - two ``sg13g2_dfrbp_1``, ``sg13g2_and2_1`` and a three-inverter reset delay
   * - ``cpump``
     - current-steering pump, 40 uA (mirror ratio 4), replica leg held by a unity-gain amplifier; in hold the sources are off, the output switches are parked and both filter nodes are switched to ``vmid``
   * - ``lpf``
     - 20 kohm rppd in series with 41 pF, 1.2 pF across
   * - ``bias``
     - constant-gm core with start-up (25 uA at tt), V/R pump reference (10 uA at tt), vdd/2 divider with a 200 uA follower

Performance
-----------

The results table in the README gives every row of the specification at each corner, with the run that made it. The power at tt splits roughly as follows (``taps`` and ``loop`` benches at tt, schematic): the oscillator with its eight recoverers takes 12.3 mW, of which the pair and ring take about 4 mW and the recoverers' pre-amplifiers about 3.8 mW, and the eight buffers, the dividers, the PFD, the pump and the bias take the rest of the total in the README.

Plots
-----

``doc/plots.py`` draws both plots from the benches' output.

.. image:: img/tuning_tt.png

.. image:: img/lock_tt.png

Loop design
-----------

The pump current and filter were chosen for Icp times Kvco of about 15 to 18 uA·GHz/V. With the measured gain of -398 MHz/V at tt (band 5, ``osc`` bench) and 40 uA, a continuous-time estimate with a half-period sampling delay and about 2 pF on vctrl gives a unity-gain frequency of about 1.6 MHz, a closed-loop bandwidth of 2.0 to 3.3 MHz and at least 56 degrees of phase margin over a ±25% gain spread. The high end passes the 3 MHz limit, so the pump current must come down to the measured gain. These are estimates, not the sampled z-domain model that the specification asks for, which is not built yet.

The filter's C1 is 41 pF rather than the plan's 24 pF. After a phase step the type-II loop undershoots and recovers with the filter zero's time constant, and the larger C1 halves that undershoot, which the lock bound over the last 8 of 55 cycles needs.

Limitations
-----------

* The control logic, the loop model, the jitter budget and the layouts are not built yet. Their rows stand in ``signoff/pending``.
* The tap skew and duty with mismatch at ss_hot, the divider at the top band at ss_hot and the varactor's span for temperature drift after calibration are not met. ``signoff/pending`` gives each best figure.
* The ring's inductance is ideal, because the kit has no inductor model, and its resistance has no skin effect, so the third harmonic's resonance in the ring may be sharper than in silicon.
