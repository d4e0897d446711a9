welkin-tline datasheet
======================

welkin-tline generates a 3.90 to 4.10 GHz core clock from a 121.875 to 128.125 MHz reference in IHP SG13G2 at 1.2 V. The oscillator is a differential transmission-line ring of sixteen pi sections whose ends are joined with a Möbius crossing. A cross-coupled CMOS pair at node 0 sustains it, a 4-bit binary bank of cap_cmim capacitors selects one of 16 bands, and an inversion-mode PMOS varactor tunes within the band. The crossing places a virtual short at node 8, so the ring holds one standing wave, and eight clock recoverers at nodes 1 to 4 and 12 to 15 see the same phase (the inputs of the last four are swapped). Each recoverer drives a clock buffer onto a 150 fF spine. Tap 1's spine also clocks the divide-by-32 chain, and the other seven spines carry a passive dummy of the same load.

The loop is a tristate PFD of kit flip-flops with a delay in its reset, a current-steering charge pump with a replica leg, and a second-order filter of rppd and cap_cmim. A diode's voltage over an rppd biases the recoverer tails at 25 uA a unit over the corners, and a V/R reference built on the filter resistor's rppd sets the pump current, so the loop's Icp times R follows only the supply.

The control logic ``tline_ctrl`` is synthesisable SystemVerilog clocked by the reference. It sequences start-up, chooses the band by a binary search that counts the divided clock against the reference, and detects lock.

Every figure on this page names its run and says whether it comes from the sampled loop model or from transistor-level simulation in ngspice with the kit's models. The cross-coupled pair and the bank are drawn, and every bench simulates their netlists extracted by Magic, so a transistor figure of the oscillator is schematic for every other leaf and extracted for those two. The model's parameters come from block runs that the ``model`` bench makes itself at the same corner, the oscillator's bands and gain among them.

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

Ports of ``tline_pll``
----------------------

The whole IP is the subcircuit ``tline_pll`` in ``spice/tline_pll.sp``. It joins the analog core ``tline_core`` and the logic ``tline_ctrl`` as its synthesised netlist of kit cells, which ``make pll`` converts from the flow's routed netlist. Buses are written bit by bit in SPICE (``reg_addr_2`` for ``reg_addr[2]``).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V ±5%
   * - ``ref``
     - input
     - reference clock, 121.875 to 128.125 MHz
   * - ``rst_n``
     - input
     - asynchronous reset, active low, synchronised to ``ref`` inside
   * - ``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - input
     - register write port, sampled on ``ref``
   * - ``reg_rdata[7:0]``
     - output
     - register read data
   * - ``clk[7:0]``
     - output
     - eight buffered in-phase taps, each on a 150 fF spine
   * - ``lock``
     - output
     - lock indicator
   * - ``cal_fail``
     - output
     - the band search found no band for the target

Ports of ``tline_core``
-----------------------

The analog core is ``spice/tline_core.sp``. Inside ``tline_pll``, ``tline_ctrl`` drives ``b3`` to ``b0`` from ``band``, ``hold``, ``rstb`` from ``div_rstb`` and ``en`` from ``bias_en``, and counts ``fb``. ``vctrl`` stays inside ``tline_pll``.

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
   * - ``vddo``, ``vddr``, ``vddb``, ``vdds``, ``vddd``, ``vddp``, ``vddi``
     - supply
     - one supply pin a group, all tied to ``vdd`` in ``tline_pll``: pair and bank, recoverers, buffers' inner stages and spine dummies, spine drivers, dividers, PFD and pump, bias
   * - ``vss``
     - supply
     -

Control logic
-------------

``tline_ctrl`` (``rtl/tline_ctrl.sv``) runs on ``ref``. ``rst_n`` is asynchronous and is synchronised to ``ref`` inside. The ``div_clk`` edges are counted by a 10-bit Gray counter in their own domain, reset by ``div_rstb``, and sampled into the ``ref`` domain through two flops every cycle.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref``
     - input
     - reference clock (declared as the escaped name ``\ref``, because ``ref`` is a SystemVerilog keyword)
   * - ``rst_n``
     - input
     - asynchronous reset, active low
   * - ``div_clk``
     - input
     - divided clock from the core (``fb``)
   * - ``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - input
     - register write port, sampled on ``ref``
   * - ``reg_rdata[7:0]``
     - output
     - register read data
   * - ``band[3:0]``
     - output
     - bank code to ``b3`` to ``b0``
   * - ``hold``, ``div_rstb``, ``bias_en``
     - output
     - to the core's ``hold``, ``rstb`` and ``en``; each a flop
   * - ``lock``, ``cal_fail``
     - output
     - lock indicator, and no band found for the target

The sequencer starts in ``RESET`` with code 8, ``hold`` high and the divider in reset, and leaves it once ``rst_n`` is released and ``en`` is set. ``SETTLE`` waits 128 reference cycles for the bias, the oscillator, the dividers and the hold level. ``SEARCH`` sets the bank code MSB first. For each bit it waits 8 cycles, then counts ``div_clk`` edges over 256 cycles, and keeps the bit when the count is above 256 (the band is too fast). The search ends on the slowest band that is still too fast, so ``PICK`` counts the code one above it and keeps the code whose count is nearer 256. When the search ends on code 0, ``PICK`` counts code 0 as well. A tie keeps the lower code. A pick more than 3 counts from 256 raises ``cal_fail`` and stops the sequencer. When the code one above counts no fewer edges than the code below it, the oscillator did not follow the bank (a slower band can never count more), so ``PICK`` raises ``cal_fail`` and, with ``auto_relock`` and ``en`` set, searches again from ``SETTLE``. Otherwise the sequencer stops. ``TRACK`` releases ``hold`` and accumulates the difference of reference and ``div_clk`` edges. ``lock`` is set once that difference has moved by at most 1 over 256 cycles and is cleared by a move of 2 or more. With ``auto_relock`` set, a loss of lock raises ``hold`` and returns to ``SETTLE``, and a ``TRACK`` that has not locked within 512 cycles raises ``cal_fail`` and searches again. Without it, a loss of lock returns to ``TRACK`` and a time-out stops the sequencer. With ``manual_band`` set, the sequencer passes from ``SETTLE`` to ``TRACK`` on ``band_manual``.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Bits
     - Reset
   * - 0
     - ``ctrl``
     - read/write
     - [0] ``en``, [1] ``auto_relock``, [2] ``manual_band``
     - 0x03
   * - 1
     - ``band_manual``
     - read/write
     - [3:0] code
     - 0x08
   * - 2
     - ``status``
     - read
     - [0] ``lock``, [1] ``cal_fail``, [4:2] state
     - 0x00
   * - 3
     - ``band``
     - read
     - [3:0] code on the bank
     - 0x08
   * - 4
     - ``count``
     - read
     - last window count [8:1]
     - 0x00
   * - 5 to 7
     - unused
     - read 0, writes ignored
     -
     - 0x00

The state field reads 0 to 6 for ``RESET``, ``SETTLE``, ``SEARCH``, ``PICK``, ``TRACK``, ``LOCKED`` and ``STOPPED``. The sequencer reads ``ctrl`` and ``band_manual`` only in ``RESET``, so a write during the search takes effect at the next ``RESET``. Clearing ``en`` outside the search returns to ``RESET`` at once, and during the search when the search ends.

The ``logic`` bench (cocotb on Icarus) closes the logic's loops around the sampled model with each corner's measured bands and loop parameters, and the ``reset`` bench runs the RTL through reset in Icarus and counts every output bit that is X or Z. Yosys with ``read_slang`` synthesises the RTL to 132 flops with no latch.

Logic implementation
~~~~~~~~~~~~~~~~~~~~

``tline_ctrl`` is placed and routed by the kit's stock OpenROAD flow (platform ihp-sg13g2). You run it with ``make flow``, which reads ``flow/config.mk`` and ``flow/tline_ctrl.sdc`` and leaves the routed and the synthesised gate-level netlists in ``build/flow/``. Yosys reads the RTL through ``read_slang``. The flow repairs and times the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners together, with a 5% derate on cells and nets and a hold margin of 0.1 ns. ``ref`` is constrained at 128.125 MHz and ``div_clk`` at 147 MHz (4.7 GHz / 32). The two clocks are declared asynchronous, because the Gray count crosses through two flops and ``div_rstb`` releases a stopped ``div_clk``. The register port and ``rst_n`` carry 0.2 to 2.0 ns of input delay against ``ref``, and every output carries up to 2.0 ns of output delay into 20 fF. The clock tree is built with clusters of 8 sinks, the kit's fanout limit. Global routing keeps 95% of Metal2 and 80% of Metal3 free, because every kit cell's pins sit on Metal1 under the Metal2 tracks, and placement leaves a free site beside each cell, so that detailed routing ends without violations in three iterations.

.. list-table::
   :header-rows: 1

   * - Figure (``flow`` bench, routed block, the flow's own extraction)
     - Value
   * - Detailed-route violations
     - 0
   * - Worst setup slack
     - 0.955 ns (slow corner)
   * - Worst hold slack
     - 0.123 ns (fast corner)
   * - Cells
     - 1227, of which 132 flops
   * - Cell area
     - 17 870 um²
   * - Die area
     - 50 614 um²
   * - Power, every data input toggling on one reference cycle in ten
     - 2.36 mW (slow), 3.60 mW (fast)
   * - Power in ``LOCKED`` at the typical Liberty (1.20 V, 25 °C)
     - 1.813 mW, 100% of the pins annotated

The first power figures come from the flow's final report, with every data input toggling on one reference cycle in ten. The ``flow`` bench then runs the routed netlist on Icarus with the kit's cell models from reset through the search into ``LOCKED``, and OpenSTA reads the activity of 2048 reference cycles inside ``LOCKED`` at the typical Liberty, which gives ``logic_power_mw`` (row ``logic_power``, at most 2.5 mW). The window counter and the timer, which nothing reads in ``LOCKED``, hold still there. Most of what is left is the flops' clock pins and the two clock trees. A second run swallows two divided edges in ``LOCKED`` and must see ``lock`` fall, which it does after 5 reference cycles.

Leaf cells
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ``xcpair``
     - cross-coupled inverters, NMOS 64 um and PMOS 112 um in 8 um fingers, trip point 6 to 16 mV below vdd/2 over the corners; drawn in Magic Tcl
   * - ``capbank``
     - four binary bits of cap_cmim pairs, each with an NMOS switch of 10.5 um per unit and a weak PMOS pull-up and NMOS pull-down (0.15 um x 2 um) on every bottom plate
   * - ``varactor``
     - 2 x 33 PMOS fingers of 1 um x 0.7 um, gates AC-coupled through 2.4 pF and held near 0.13 V; vctrl on source, drain and well
   * - ``recoverer``
     - rppd and cap_cmim input network set per tap position, 10 um NMOS pair with a 20 um PMOS mirror and a tail of 26 units of 8/0.5 um, and an 8/12 um slicer AC-coupled through 108 fF and held at its own trip point by an rhigh; the couplings' gate bias (0.86 vdd) carries a 0.38 pF bypass
   * - ``clkbuf``
     - 150 fF coupling into a 12/18 um pre-driver held at its own trip point by an rhigh, and a 24/42 um spine driver
   * - ``divin``
     - 5 um x 5 um cap_cmim coupling into three inverters (3/6 um, the last 2/6 um), the first self-biased by a 24 kohm rhigh; it restores a full-swing clock from tap 1's spine whatever its level. Each other spine carries a dummy of its coupling and first gates, held near the trip point by two rhigh, which does not switch
   * - ``div2``
     - TSPC divide-by-2
   * - ``div8``
     - ripple divide-by-8 of three ``sg13g2_dfrbp_1``
   * - ``pfd``
     - two ``sg13g2_dfrbp_1``, ``sg13g2_and2_1`` and a three-inverter reset delay
   * - ``cpump``
     - current-steering pump, 104 uA at tt (mirror ratio 10 of the 10.4 uA reference), replica leg held by a unity-gain amplifier; in hold the sources are off, the output switches are parked and both filter nodes are switched to ``vmid``
   * - ``lpf``
     - 10 kohm (two 20 kohm rppd in parallel) in series with 82 pF, 1.2 pF across
   * - ``bias``
     - constant-gm core with start-up (25 uA at tt) for the amplifiers' tails, tail reference of a diode's voltage over an rppd mirrored onto a vbn diode of two tail units (25 uA a unit), V/R pump reference (10.3 uA at tt, on an rppd of the filter resistor's width), vdd/2 divider with a 200 uA follower that runs only in hold

Estimated wire loads
~~~~~~~~~~~~~~~~~~~~

A leaf that stays a schematic carries an estimated wire load on every net but vdd and vss: one kit ``cparasitic`` to vss named ``CW_`` and the net's name, of 0.1 fF per um of the net's estimated length, rounded to 0.1 fF. The length is 3 um for every device terminal on the net (a MOS drain, gate or source, a bulk that is not tied to a supply, a resistor end, a cap_cmim plate or a standard cell's pin). A MOS of more than one finger (``ng`` times ``m``) adds 0.5 um a finger to each of its terminals, and every cap_cmim plate adds its side. A port counts like any other net, because the block on its far side counts its own terminals. The net and its length stand beside each load in the schematic. The varactor's well capacitance ``CW`` on ``vctrl`` stays in addition to ``CW_vctrl``, because it models the n-well's junction to the substrate, not wiring. The wiring between blocks (the ring's taps and the 150 fF spines) lies outside the rule, and a drawn block loses its estimated loads once its extraction replaces them. ``tests/test_wires.py`` recomputes every load from the netlist that xschem writes.

The netlists that xschem writes carry no ``as``, ``ad``, ``ps`` or ``pd`` on any MOS of the leaves. The kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` compute them from the width and finger count when ``as`` is zero, so the junction capacitances are simulated with those estimates. The standard cells carry their own.

Performance
-----------

Every row of the specification and the project at each corner, with the run that made it and its kind (the clean-clone ``.ci/run`` of this revision; "extracted pair and bank" means the drawn pair and bank extracted and every other leaf schematic):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - run, kind
     - status
   * - band low edge (GHz)
     - at most 3.90
     - 3.451
     - 3.404
     - 3.429
     - ``osc``, extracted pair and bank
     - met
   * - band high edge (GHz)
     - at least 4.10
     - 4.391
     - 4.296
     - 4.300
     - ``osc``, extracted pair and bank
     - met
   * - band overlap (% of step)
     - at least 20
     - 187
     - 139
     - 237
     - ``osc``, extracted pair and bank
     - met
   * - divider range (runs that miss 1/32)
     - 0
     - 0
     - 0
     - 0
     - ``osc``, extracted pair and bank
     - met
   * - tap skew, 8 mismatch samples (ps)
     - at most 8 at ss_hot
     - 1.79 to 5.09
     - 1.55 to 4.87
     - 1.43 to 4.64
     - ``taps``, extracted pair and bank
     - met
   * - tap skew without mismatch (ps)
     - at most 1.5 (own row)
     - 0.32
     - 0.45
     - 0.45
     - ``taps_nominal``, extracted pair and bank
     - met
   * - tap duty, 8 mismatch samples (%)
     - 45 to 55
     - 50.05 to 51.13
     - 49.47 to 51.75
     - 50.12 to 50.94
     - ``taps``, extracted pair and bank
     - met
   * - spines toggling at ss, 1.14 V, -40 °C, wcs, 8 mismatch samples
     - 8 (own row)
     -
     - 8 in every sample
     -
     - ``taps`` at ss_hot moved to -40 °C, extracted pair and bank
     - met
   * - least spine peak, 8 mismatch samples (% of vdd)
     - at least 97 at ss_hot and at -40 °C (own rows)
     - 103.5
     - 97.76; 99.10 at -40 °C
     - 103.5
     - ``taps``, extracted pair and bank
     - met
   * - least tail saturation margin, 8 mismatch samples (mV)
     - at least 50 at ss_hot and at -40 °C (own rows)
     - 168
     - 68.2; 101.1 at -40 °C
     - 261
     - ``taps``, extracted pair and bank
     - met
   * - tap swing (share of node 0)
     - at least 0.5
     - 0.69
     - 0.65
     - 0.76
     - ``taps``, extracted pair and bank
     - met
   * - oscillator and recoverers (mW)
     - stretch, at most 10 at tt
     - 14.6
     - 12.1
     - 17.7
     - ``taps``, extracted pair and bank
     - stretch missed
   * - hold level settling (us)
     - at most 1.0 (own row)
     - 0.537
     - 0.745
     - 0.384
     - ``hold``, schematic
     - met
   * - lock from reset (us)
     - at most 20
     - 13.99
     - 13.99
     - 15.37
     - ``model``, RTL around the model
     - met
   * - loop bandwidth (MHz)
     - 1.5 to 3.0
     - 2.23
     - 2.22
     - 2.52
     - ``model``, model
     - met
   * - phase margin (deg)
     - at least 55
     - 70.7
     - 70.0
     - 70.6
     - ``model``, model
     - met
   * - least bandwidth over the lock points and control windows (MHz)
     - at least 1.5 (own row)
     - 1.42
     - 1.09
     - 1.86
     - ``model``, model on the bench's own five-point tuning curves
     - pending: tt, ss_hot
   * - largest bandwidth over the lock points and control windows (MHz)
     - at most 3.0 (own row)
     - 2.70
     - 2.34
     - 2.84
     - ``model``, model on the bench's own five-point tuning curves
     - met
   * - least phase margin over the lock points and control windows (deg)
     - at least 55 (own row)
     - 69.3
     - 69.3
     - 69.9
     - ``model``, model on the bench's own five-point tuning curves
     - met
   * - reference spur (dBc)
     - at most -40
     - -65.6
     - -62.8
     - -68.9
     - ``model``, pump ripple on the schematic with the model's gain
     - met
   * - lock error, both start signs (ps)
     - at most 40 (own row)
     - 17.4
     - 15.7
     - 18.3
     - ``model``, model
     - met
   * - jitter, 10 kHz to 62.5 MHz (ps rms)
     - at most 1.5 (stretch 1.2)
     - 0.467
     - 0.620
     - 0.417
     - ``model``, estimate from the impulse sensitivity and ``.noise`` on the schematic, extracted pair and bank
     - met
   * - start error (ps)
     - at least 150
     - 185.4
     - 185.6
     - 185.3
     - ``loop``, ten cycles of the whole core, extracted pair and bank
     - met
   * - lock error, last 8 of 55 cycles (ps)
     - at most 40
     - 22.7
     - 14.6
     - 26.1
     - ``loop``, settling run with the fitted oscillator and dividers, PFD, pump, filter and bias on the schematic
     - met
   * - slipped cycles, last 10
     - 0
     - 0
     - 0
     - 0
     - ``loop``, ten cycles of the whole core, extracted pair and bank
     - met
   * - correction over ten cycles, against the model
     - 0.5 to 2.0
     - 1.05
     - 1.03
     - 1.07
     - ``loop``, ten cycles of the whole core, extracted pair and bank against the model
     - met
   * - step response against the model (% of step)
     - at most 20
     - 7.0
     - 8.3
     - 7.3
     - ``loop``, ten cycles of the whole core against the model, extracted pair and bank
     - met
   * - total power of the core (mW)
     - at most 30 at tt
     - 32.4
     - 26.5
     - 37.7
     - ``loop``, whole core on transistors over ten cycles, extracted pair and bank
     - pending: tt
   * - logic power in ``LOCKED``, typical Liberty (mW)
     - at most 2.5 (own row)
     - 1.813
     -
     -
     - ``flow``, routed block on Icarus with the kit's cell models, OpenSTA at 1.20 V and 25 °C
     - met
   * - logic bench failures, cases
     - 0 failures, at least 6 cases
     - 0 of 25
     -
     -
     - ``logic``, RTL around the model
     - met
   * - unknown outputs after reset
     - 0
     - 0
     -
     -
     - ``reset``, RTL
     - met
   * - drift after calibration, least margin (%)
     - at least 0 (own row)
     - 1.054
     - 0.686
     - 0.391
     - ``drift``, extracted pair and bank
     - met
   * - detailed-route violations
     - 0
     - 0
     -
     -
     - ``flow``, routed block
     - met
   * - setup slack, slow and fast Liberty, 5% derate (ns)
     - at least 0
     - 0.955
     -
     -
     - ``flow``, routed block
     - met
   * - hold slack, slow and fast Liberty, 5% derate (ns)
     - at least 0
     - 0.123
     -
     -
     - ``flow``, routed block
     - met
   * - pair's negative conductance (mS)
     - at least 8
     - 14.2
     - 9.4
     - 22.0
     - ``pair`` in ``signoff/xcpair.toml``, extracted
     - met
   * - bank's Q with every bit on
     - at least 15
     - 26.7
     - 17.8
     - 35.0
     - ``bank`` in ``signoff/capbank.toml``, extracted
     - met

The ``flow`` rows come from one run that times the slow and fast Liberty together, and the ``logic`` and ``reset`` rows from the RTL, so they stand in the tt column.

Power by group
~~~~~~~~~~~~~~

Each group of ``tline_core`` has its own supply pin, and the ``loop`` bench feeds each through its own sense source in its ten-cycle run of the whole core, so the groups add up to the core's total in lock. The logic's figure comes from the ``flow`` bench, which runs the routed netlist into ``LOCKED`` on Icarus and reads its power at the kit's typical Liberty.

.. list-table::
   :header-rows: 1

   * - Group (tt, in lock)
     - Supply pin
     - mW
     - Run, kind
   * - pair and ring, bank
     - ``vddo``
     - 5.01
     - ``loop``, extracted pair and bank
   * - eight recoverers
     - ``vddr``
     - 9.46
     - ``loop``, schematic
   * - eight buffers' pre-drivers and the seven spine dummies
     - ``vddb``
     - 6.12
     - ``loop``, schematic
   * - eight spine drivers with their 150 fF spines
     - ``vdds``
     - 10.21
     - ``loop``, schematic
   * - divider input stage, two ``div2`` and ``div8``
     - ``vddd``
     - 0.81
     - ``loop``, schematic
   * - PFD and pump
     - ``vddp``
     - 0.59
     - ``loop``, schematic
   * - bias, ``vmid`` follower off outside hold
     - ``vddi``
     - 0.23
     - ``loop``, schematic
   * - core (row ``total_power``, at most 30)
     -
     - 32.43
     - ``loop``
   * - logic in ``LOCKED``
     -
     - 1.81
     - ``flow``, routed block, typical Liberty
   * - whole IP
     -
     - 34.24
     -

The core misses its 30 mW row. The spines alone need about 7.1 mW at 4 GHz, and the spine drivers that keep every spine's peak at 97% of vdd at ss_hot add their own drain charge. The tails that keep the spine's low level at slow and cold set the recoverers' share. ``signoff/pending`` gives the attempts.

Layout
------

The pair and the bank are drawn in Magic by one short Tcl script each (``layout/xcpair.tcl``, ``layout/capbank.tcl``) from the kit's device generators, and wired by hand-placed boxes and paths. ``make layouts`` writes their GDS into ``build/layout/``. Each has its own sign-off configuration (``signoff/xcpair.toml``, ``signoff/capbank.toml``), which checks DRC in the kit's KLayout deck, LVS against the schematic, and the block's own row on its extracted netlist at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um²)
     - Wiring (fF)
     - Own row, extracted (tt, ss_hot, ff_cold)
   * - ``xcpair``
     - 562
     - 102
     - negative conductance 14.2, 9.4 and 22.0 mS (at least 8)
   * - ``capbank``
     - 3822
     - 153
     - Q with every bit on 26.7, 17.8 and 35.0 (at least 15)

The areas and wiring capacitances are from ``signoff run`` on each configuration. Area is reported and does not bind. The pair is mirror-symmetric about its centre line except for the two Metal3 bars that cross lp and ln, and its extracted lp and ln capacitances are equal. In the bank each bit is a column of cap_cmim units (1, 2, 4 and 8 a side) above and below its switch, and the lp and ln top plates are joined on TopMetal1. The switches' own source and drain strips couple the two plates of each bit, so the drawn bank's all-off capacitance is 76 fF at tt against 39 fF on its schematic.

.. image:: img/xcpair.png

.. image:: img/capbank.png

``layout/plot.py`` draws both layout plots from the GDS.

Plots
-----

``doc/plots.py`` draws the tuning and lock plots from the benches' output, and the phase noise plot in the jitter section from the ``model`` bench's ``phase_noise.txt``.

.. image:: img/tuning_tt.png

.. image:: img/lock_tt.png

Loop design
-----------

The loop is designed on the sampled z-domain model in ``python/tline/model.py``. Each reference cycle it puts the phase error's pump pulse and the PFD's reset overlap into the filter, solves R, C1 and C2 exactly over the period, and advances the oscillator's phase from its gain and the gain's slope at the lock point. In hold the pump is off and both filter nodes relax to ``vmid`` with the hold path's measured time constant. Every parameter comes from block runs that the ``model`` bench makes itself at the corner that the model describes, with the drawn pair and bank extracted (single-bench runs of this revision). The lock band is the band that the search chooses at 125 MHz, and its gain and lock point come from its tuning curve at five controls, each read from the parabola through the three controls nearest it:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ff_cold
     - Block run
   * - lock band at 125 MHz
     - 4
     - 3
     - 2
     - lock runs of the logic around the model on the measured bands
   * - Kvco at lock (MHz/V)
     - -318.2
     - -326.0
     - -342.4
     - oscillator alone at five controls, settled
   * - Kvco slope (MHz/V²)
     - -126
     - -261
     - 0
     - same runs
   * - lock control (V)
     - 0.567
     - 0.632
     - 0.685
     - same runs
   * - up and down current (uA)
     - 103.83, 103.89
     - 88.54, 88.46
     - 122.60, 122.60
     - pump DC sweep, bias block's reference
   * - worst up and down mismatch, 0.30 V to vdd - 0.30 V (%)
     - 0.92
     - 1.44
     - 0.98
     - same sweep
   * - PFD reset overlap (ns)
     - 0.409
     - 0.585
     - 0.296
     - PFD and pump at zero phase error
   * - net charge at zero phase error (fC a cycle)
     - 0.62
     - 0.72
     - 0.10
     - same run
   * - static phase offset at the loop's own edges (ps)
     - -0.95
     - -0.83
     - +0.07
     - PFD and pump with the reference through a kit buffer and the feedback from the divider's flop (``make loop-whole``)
   * - R, C1, C2 with the varactor's pin (kohm, pF, pF)
     - 9.99, 81.86, 2.12
     - 11.21, 89.89, 2.22
     - 8.90, 73.80, 2.02
     - AC run of the control pin at mid control, 10 kHz to 125 MHz
   * - divider and PFD delay (ns)
     - 0.86 + 0.30
     - 1.21 + 0.42
     - 0.62 + 0.21
     - divider from one run at 1 GHz, traced back through the chain's nodes; PFD run
   * - hold time constant (us)
     - 0.187
     - 0.199
     - 0.167
     - hold from both rails

From these the model gives (``model`` bench, model):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - closed-loop bandwidth at the lock band's lock point (MHz)
     - 2.23
     - 2.22
     - 2.52
     - 1.5 to 3.0
   * - phase margin there (deg)
     - 70.7
     - 70.0
     - 70.6
     - at least 55
   * - least and largest bandwidth over the lock points and the control window (MHz)
     - 1.42, 2.70
     - 1.09, 2.34
     - 1.86, 2.84
     - 1.5 to 3.0
   * - least phase margin over the same points (deg)
     - 69.3
     - 69.3
     - 69.9
     - at least 55
   * - reference spur (dBc)
     - -65.6
     - -62.8
     - -68.9
     - at most -40
   * - lock error, last 8 of 55 cycles, +185 ps and -185 ps starts (ps)
     - 16.9, 17.4
     - 15.7, 14.4
     - 18.3, 18.3
     - at most 40
   * - lock from reset at 121.875, 125 and 128.125 MHz (us)
     - 13.99, 13.64, 13.31
     - 13.99, 13.64, 13.31
     - 13.99, 13.64, 15.37
     - at most 20

The bands of the lock runs are the bench's own. It starts from the preset band (the band nearest 4.00 GHz at mid control in the ``osc`` bench) at three controls and from code 8, where the search starts, at the hold level. Each round runs the logic on the bands measured so far, with the codes between them estimated from 1/f² linear in code, and then measures every code that the runs reached: the window's ends and mid control for a code taken away from the hold level, and the hold level alone for a code that the search only compared there. A round whose runs took every frequency from a measurement is final. At tt the second round is final, with bands 2, 4 and 6 at three controls and bands 1, 3, 5 and 8 at the hold level. Every band run takes 100 steps a cycle, and one whose gates start off their settled level runs again from the levels that it showed.

The bandwidth is judged over every lock point that the search chooses (at 121.875, 125 and 128.125 MHz, each on its own band and control) and over the control window of each of those bands, where the loop may sit after the temperature drifts (five controls from 0.30 V to vdd - 0.30 V, the ends among them). Each point takes the gain, the pump currents and the control pin's capacitance at its own control:

.. list-table::
   :header-rows: 1

   * - Point
     - tt (MHz)
     - ss_hot (MHz)
     - ff_cold (MHz)
   * - lock at 121.875 MHz
     - 1.94 (band 6)
     - 1.92 (band 5)
     - 2.22 (band 4)
   * - lock at 125 MHz
     - 2.23 (band 4)
     - 2.23 (band 3)
     - 2.53 (band 2)
   * - lock at 128.125 MHz
     - 2.70 (band 2)
     - 2.07 (band 2)
     - 2.84 (band 1)
   * - least over the windows, at 0.30 V
     - 1.42 (band 6)
     - 1.09 (band 5)
     - 1.86 (band 4)
   * - largest over the windows
     - 2.66 (band 2, 0.60 V)
     - 2.34 (band 2, 0.705 V)
     - 2.84 (band 1, 0.63 V)

The varactor tunes along an S. At ss_hot its gain is -170 MHz/V at 0.30 V and -340 MHz/V in mid-window, and over the three corners the chosen bands' gain runs from -170 to -383 MHz/V, 2.25 to 1 against the bandwidth window's 2 to 1. The filter is scaled for a low pump and resistor noise and for a second varactor pin (R 10 kohm as two 20 kohm rppd in parallel, C1 82 pF, C2 1.2 pF, pump mirror ratio 10 of the 10.4 uA reference), which keeps the filter's zero, puts the third pole at 6.3 to 11.7 MHz over the window and leaves at least 63.7 degrees of phase margin with 0.85 pF more on ``vctrl`` at the control's top (scratch calculation with the model on the bench's figures). The ratio of 10 keeps every lock point and the top of every window inside 1.5 to 3.0 MHz, and the window's low end at tt and ss_hot falls below 1.5 MHz, so ``bandwidth_low`` stands in ``signoff/pending``. No filter with a phase margin of 55 degrees or more brings the spread under 2 to 1, so the gain itself must be flatter, or the pump current must follow it. Icp times R follows the supply alone, because the reference resistor is an rppd of the filter resistor's unit width.

The spur comes from the pump's current at zero phase error: its component at the reference rate, less the part that the loop's own offset pulse cancels in lock, drives the filter's impedance, and the ripple on vctrl (414 uV at tt) modulates the oscillator through Kvco.

The reset overlap and a pump mismatch of up to 1.44% leave a static offset that adds to the tail of the step response for one sign of start error. The model runs both signs at every corner, and the worse is held to the 40 ps lock bound as the project's own row (18.3 ps at most). A study with 2% mismatch and a ±25% gain spread (``python/tline/loop_study.py``) gave 37.7 ps at ss_hot for the worse sign on the earlier filter. The lock time is the RTL of ``tline_ctrl`` run by cocotb around the model with the corner's measured bands, from reset to ``lock``: settle 1.05 us, search and pick 10.8 us, then tracking and the 256-cycle qualification.

On transistors the loop follows the model. After a 185 ps start the control moves 1.03 to 1.07 times the model's prediction over the first ten cycles of the whole core, and the edge errors stay within 8.3% of the step over those cycles at every corner. The settling runs with the fitted oscillator and dividers end at 22.7, 14.6 and 26.1 ps over the last 8 of 55 cycles at tt, ss_hot and ff_cold (``loop`` bench, clean-clone CI run of this revision). The whole loop on transistors ends at 6.9, 2.7 and 7.8 ps, with step errors of 7.7, 11.0 and 7.3% against the model over 55 cycles and no slip (``make loop-whole`` on this revision). An earlier start undershot far more than the model, because vctrl's fall at the ring's start pulled the varactor's gates off their settled charge, and each whole-core run now starts from the committed start table and checks that start.

The oscillator's second harmonic reaches vctrl, because the varactor's two halves add their even-order currents there. In the whole core vctrl carries about 53 mV peak to peak at 8 GHz at tt and 35 mV at ss_hot (``loop`` bench settling runs of an earlier revision, schematic). It lies far above the loop bandwidth, but it shifts the core's frequency against the oscillator-alone runs, which hold vctrl on a source, so the core's start table holds the core's own preset, checked to 0.5 MHz of 4.000 GHz at every run.

Drift after calibration
-----------------------

The band is chosen once, and the die can then cross the whole junction range. The ``drift`` bench keeps the process and passives of its corner and runs the oscillator at -40 and 125 °C and at 1.14 and 1.26 V. At each temperature and supply it finds the band that the search keeps for every reference from 121.875 to 128.125 MHz (the count nearest 256 at the hold level), then runs that band at the other temperature at both ends of the control window. With the band kept at -40 °C and run at 125 °C, or the reverse, at either supply, the control reaches every target within 0.30 V to vdd - 0.30 V with at least 1.054, 0.686 and 0.391% of frequency to spare at tt, ss_hot and ff_cold (``drift`` bench in the clean-clone CI run, extracted pair and bank). At fixed control, 125 °C against -40 °C moves a band by -1.82 to +1.28% over the three corners and both supplies. The bench runs at 50 steps a cycle and corrects each run by its own step error from a committed table of every key run at 50 and 100 steps (``make drift-steps``), and it checks the table at 100 steps on the key with the largest step error. On an earlier revision, whose bench took one step factor a temperature, supply and control from the band nearest 4.00 GHz, ``make drift-sweep`` ran both tuning ends of every band instead, outside CI, and read the margins within 0.023% of the bench's; it was not run again. The logic bench repeats the case on the model: a band kept on one temperature's measured bands keeps its code, tracks and holds ``lock`` while the bands move to the other temperature's over 3000 reference cycles.

Jitter
------

The random jitter is a model estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the estimate combines the oscillator's impulse sensitivity from a transient with device noise from ``.noise`` runs, and shapes each source by the sampled loop model's transfer functions. The ``model`` bench makes the sensitivity runs and the ``.noise`` runs at the lock point of the corner it reports and prints ``jitter_rms_ps`` with one figure a source. The integral runs from 10 kHz to 62.5 MHz at the 4.0 GHz output.

The oscillator's phase noise follows the impulse sensitivity function of Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators, the sections on cyclostationary noise and on 1/f noise). The sensitivity comes from one transient of ``tline_osc`` alone at the corner's band, with the control held at the lock point and the varactor started settled, as in the tuning runs. Sixteen triangular current pulses of 5 fC and 10 ps go into node 0's p side at phases spread over the cycle, three cycles apart, and four more into recoverer 0's input at node 1. A second run is identical but for pulses of zero charge, so both runs share every time point, and each kick's phase step is the shift of the third rising zero crossing of node 0 after the kick. Each step is placed at the centre of its pulse's charge, 5 ps (7.2° at 4 GHz) after the pulse starts, and the steps are fitted by a Fourier series of five harmonics, which gives Gamma's rms and mean. Gamma is normalised to q_max, the capacitance that node 0 shows to a kick times its swing. Doubling the charge once at tt, with the kicks four cycles apart, scaled the rms step by 2.001 and every step above 30% of the largest by 1.99 to 2.02, so 5 fC lies well inside the linear range. The n side is taken as the p side half a cycle later, because the ring is symmetric, so Gamma's odd harmonics act on the difference of the two sides' noise currents and its even harmonics, its mean among them, on their sum.

.. list-table::
   :header-rows: 1

   * - Source
     - ``.noise`` run
     - Shaping
   * - pair
     - current into the p side of the pair, with both sides held at 32 points of the cycle taken from the kick run's own node-0 voltages, each device's share fitted as white plus flicker
     - oscillator: Hajimiri and Lee, each device weighed with Gamma over the cycle on its own and the powers added, then high-passed by the loop
   * - line, bank, varactor and recoverer inputs
     - difference and sum of the currents into both sides of node 0, held at its mean, from the ring with the bank, varactor and eight recoverers
     - oscillator: each harmonic of Gamma takes the noise at that harmonic of the output
   * - varactor gate bias
     - voltage at each of the varactor's gates and at their mean, with the line held at the ring's mean level and ``vctrl`` at the lock point
     - at the oscillator's control input: each gate moves the frequency by half the oscillator's gain, so the gates' mean acts as ``vctrl``, high-passed by the loop
   * - pump and its reference
     - current into ``vctrl`` held at the lock point from the pump, filter, varactor pin and bias block, with both sources on less both off, switched by the PFD's reset overlap
     - current into ``vctrl``, as a reference phase error, times N² in band
   * - filter resistor
     - the same run with both sources off
     - as the pump
   * - reference
     - a -150 dBc/Hz floor
     - times N² in band
   * - divider and PFD
     - noise of a kit inverter at its trip point driving a like gate, over the slew of its own edge, for each of the 36 gate transitions from the spine to the PFD's outputs
     - white at the divided edge, as a reference edge
   * - recoverer and buffer
     - noise of a recoverer with balanced inputs driving its buffer and spine, at its pair stage and referred to the input by the midband gain, over the ring's differential slew at node 1, plus three inverters as above
     - white at the output, sampled at 4 GHz

The noise of each source reaches the output through the model's transfer functions at the corner's own loop parameters. With G the sampled open loop, the reference, pump, filter, divider and PFD see N G/(1+G), the oscillator and the varactor's gates see 1/(1+G), and the taps add their noise at the output unfiltered. The pair's devices are independent sources. Each is weighed over the cycle on its own and their powers are added, because their Gamma-weighted flicker means have opposite signs and cancel in one lumped source (computed once outside the bench from the same runs, the split flicker reads 1.8, 3.6 and 1.8 times the lumped one at tt, ss_hot and ff_cold). The varactor's gates are fed from a resistive divider on the line through 10 kΩ, and their slow noise moves the frequency. The tank's run holds the ring at its mean level and cannot see that, so a run of its own refers the gates' mean to ``vctrl``. The pump's sources are steered onto ``vctrl`` only while both are on in the PFD's reset overlap, so their noise counts as a current switched at the overlap's share of the period, which passes slow noise at that share squared and white noise at that share. Edge noise is sampled once an edge, so its power above half the edge rate folds into the band.

Jitter by source, integrated from 10 kHz to 62.5 MHz (``model`` bench run alone at each corner with ``signoff sim``, model estimate from the schematic's impulse sensitivity and device noise, with the pair and bank extracted, runs of this revision, which the clean-clone CI run repeats to the digit):

.. list-table::
   :header-rows: 1

   * - Source (ps rms)
     - tt
     - ss_hot
     - ff_cold
     - Budget
   * - oscillator: pair, line, bank, varactor and recoverer inputs
     - 0.173
     - 0.146
     - 0.242
     - 0.15
   * - varactor gate bias
     - 0.166
     - 0.188
     - 0.149
     -
   * - pump and its reference
     - 0.338
     - 0.498
     - 0.242
     - 0.35 with the filter resistor
   * - filter resistor
     - 0.161
     - 0.204
     - 0.136
     -
   * - reference floor, -150 dBc/Hz
     - 0.097
     - 0.096
     - 0.104
     - 0.10
   * - divider and PFD
     - 0.101
     - 0.166
     - 0.069
     - 0.10
   * - recoverer and buffer
     - 0.030
     - 0.047
     - 0.019
     - 0.15
   * - total, root sum of squares
     - 0.467
     - 0.620
     - 0.417
     - 0.45 (limit 1.5, stretch 1.2)

The worst corner is ss_hot at 0.62 ps, within the 1.5 ps row and the 1.2 ps stretch row. Before the pump current was raised 2.5 times and the filter resistor halved, the same estimate read 0.580, 0.746 and 0.558 ps, and without the pair's devices split and the gate bias counted, 0.540, 0.710 and 0.502 ps. The pump and the filter resistor together take 0.37 ps at tt and 0.54 ps at ss_hot, still over their 0.35 ps budget at ss_hot. With both sources on, the pump puts far more current noise into ``vctrl`` than the filter resistor, so even at the overlap's 5% share of the period it matches the resistor. The oscillator is over its 0.15 ps budget at tt and ff_cold, most at ff_cold, where the pair's flicker, weighed over the cycle, passes the oscillator's white noise below a few megahertz. The varactor's gate bias adds 0.15 to 0.19 ps. At 1 MHz about half of the gates' mean noise comes from the divider's lower rhigh, which both gates share and whose current adds flicker, and most of the rest from the two 10 kΩ gate feeds (a run at tt outside the bench).

.. list-table::
   :header-rows: 1

   * - Sensitivity and noise figure
     - tt
     - ss_hot
     - ff_cold
   * - Gamma at node 0, rms
     - 0.371
     - 0.293
     - 0.470
   * - Gamma at node 0, mean
     - 0.0027
     - 0.0103
     - -0.0023
   * - q_max at node 0 (fC)
     - 900
     - 677
     - 1075
   * - free-running phase noise at 1 MHz (dBc/Hz)
     - -111.0
     - -112.8
     - -106.9
   * - pair flicker with Gamma moved 7° either way, PMOS and NMOS terms (ratio to the centred term)
     - 0.45 to 1.64, 0.001 to 3.58
     - 1.18 to 9.26, 12.5 to 30.4
     - 0.61 to 1.35, 0.51 to 1.47
   * - oscillator's jitter with Gamma moved 7° either way (ps)
     - 0.154 to 0.194
     - 0.147 to 0.159
     - 0.206 to 0.271
   * - frequency gain of each varactor gate (MHz/V)
     - 159
     - 163
     - 171
   * - noise of the gates' mean at 1 MHz (nV/√Hz)
     - 13.7
     - 14.7
     - 12.5
   * - free-running phase noise from the gates at 1 MHz (dBc/Hz)
     - -110.2
     - -109.4
     - -110.4
   * - clk0's shift per charge at recoverer 0's input, rms (fs/fC)
     - 18.5
     - 14.3
     - 21.9
   * - one kit inverter's edge jitter (fs)
     - 78
     - 130
     - 50
   * - CPU time of the ``model`` bench's noise runs (minutes)
     - 0.05
     - 0.05
     - 0.05

The figures are from the ``model`` bench of this revision, whose sensitivity runs take a 5 ps step (50 steps a cycle) and kicks from 1 ns. Against a 2.5 ps step at tt the rms sensitivity reads 1.7% higher and q_max 0.4% higher. The CPU time is that of the clean-clone CI run. The kicks at recoverer 0's input give the tap's timing sensitivity. They add no term of their own, because the line's noise, recoverer inputs included, reaches the sum through node 0's held currents.

.. image:: img/phase_noise.png

The estimate leaves out the following, each for the reason given:

* The varactor and the bank are held at their bias with node 0 at its mean, not over the cycle. Only the pair is weighed over the cycle, because it dominates the oscillator's noise.
* The n side's sensitivity is the p side's half a cycle later, because the ring and the pair are symmetric. It is not kicked.
* The pair's flicker terms are ill-conditioned, because Gamma changes sign inside each device's conduction window. A move of Gamma by 7° against the bias points, about a pulse's half width, moves them by the ratios in the table above. The white terms move by at most 8%.
* Each device's flicker amplitude keeps one sign over the cycle. Where node 0 swings past a rail (below vss or above vdd), the device's drain current reverses and its flicker may change sign. At those points its flicker amplitude is 10 to 29% of its peak (the bench's own pair runs at the three corners), and the effect was not estimated.
* The pair is held at 32 points of the cycle. Eight points of the same reference runs read the pair's flicker 1%, 19% and 36% higher at tt, ss_hot and ff_cold (run once outside the bench, on the earlier filter).
* Each varactor gate's gain is half the oscillator's gain, because each half's channel charge follows its gate-to-``vctrl`` voltage alone. Oscillator runs at the lock point (run once outside the bench) that moved one gate's bias by 20 mV read 0.485 to 0.521 of the gain from moving ``vctrl`` by 20 mV, over both gates and the three corners.
* Each phase step is read on the third crossing after its kick, to keep the runs short. The rms over the cycle moves by 1.5% at tt, 4.5% at ss_hot and 3.6% at ff_cold from the second crossing to the third.
* The divider and PFD are 36 transitions of one kit inverter driving a like gate, not their own gates. Each transition's noise at the trip point is integrated over the whole sweep and divided by its edge's slew, which overstates a fast edge's jitter.
* Supply and substrate noise, the reference buffer and the recoverers' kick-back into the line are not modelled.

Verification
------------

``signoff run signoff/tline.toml`` judges every row of the specification at every corner it names, and CI runs it on a clean clone. Five planted faults check that it catches a slip, each a patch in ``tests/faults/`` applied to a copy of the project:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``lock_slip_tolerance``
     - the lock check clears lock only on a move of more than 2 counts
     - ``logic_bench``: the loop held 0.25% off keeps ``lock``
   * - ``filter_resistor_short``
     - each unit of the filter resistor drawn 7.76 um long in place of 77.6 um (about 1 kohm)
     - ``loop_bandwidth``: 1.05, 0.79 and 0.88 MHz at tt, ss_hot and ff_cold
   * - ``vmid_tail_one_unit``
     - the ``vmid`` follower's tail left at one unit in place of eight
     - ``hold_settling``: no settling time within the run, so the row fails as unmeasured
   * - ``varactor_fewer_fingers``
     - each half of the varactor drawn with 16 fingers in place of 33
     - ``loop_bandwidth``: 0.94, 1.08 and 1.11 MHz, on the ``model`` bench's own oscillator runs
   * - ``bank_open_plate`` (``signoff/capbank.toml``)
     - bit 3's plate bus without its via stack
     - LVS of the drawn bank

The fault figures come from ``signoff sim`` runs on patched copies (schematic, extracted pair and bank).

Each block's shortest bench also runs at four crossings outside CI (``make crossings``, the Crossings page): slow and cold, fast and hot at 1.14 V, fast transistors against wcs passives and slow against bcs. The target ran once, on the revision before the CI cuts, the tap path's redesign, the bias block's tail reference and the pump and filter rescale, where every block worked at all four; it has not been run on this revision. The misses of that run are listed under Limitations and in ``signoff/pending``. On this revision the nominal tap skew is 0.45 ps at slow and cold and 0.90 ps at fast and hot (``taps_nominal``, ``signoff sim`` with ``--at``, extracted pair and bank, other leaves schematic).

Limitations
-----------

* The whole core's power at tt (32.4 mW against 30 mW, before the logic's 1.81 mW) is not met, and ``signoff/pending`` gives its attempts. The oscillator with its recoverers takes 14.6 mW at tt against the 10 mW stretch row.
* The least spine peak over mismatch at ss_hot is 97.2 to 97.8% of vdd on the three draws run (``taps`` bench and ``make taps-draws``), close to its 97% row.
* The bandwidth falls below 1.5 MHz at the control window's low end at tt and ss_hot (1.42 and 1.09 MHz), where the varactor's gain is lowest, and ``bandwidth_low`` stands in ``signoff/pending``. Every lock point that the search chooses gives 1.92 to 2.84 MHz.
* The jitter is a model estimate. The pump and the filter resistor take 0.37 ps at tt and 0.54 ps at ss_hot of it, against the 0.35 ps budgeted, and the oscillator 0.15 to 0.24 ps against 0.15 ps. The varactor and the bank are held at their DC bias in the noise runs, the n side's sensitivity is taken from the p side's, and supply and substrate noise are not modelled.
* The lock qualification counts a slip slower than one count in 256 reference cycles as lock. A fault that holds the oscillator within 0.4% of its target can be qualified as lock, and a fault that clears during a search can cost one ``TRACK`` time-out and a new search, or stop the sequencer with ``cal_fail`` until ``en`` or ``rst_n`` is cycled.
* A supply change after calibration is not part of the drift case. At fixed control, 1.26 V against 1.14 V moves a band by -2.57 to +0.74%.
* At the crossings with slow transistors the static phase offset reached 13.4 to 13.6 ps, and the pair's negative conductance at slow and cold was 5.68 mS against the 8 mS of its row, though the ring still started with a loop gain of 1.92 (``make crossings`` on the revision before the CI cuts, not run on this revision).
* The ``vmid`` follower overshoots about 45% on a load step while the hold switches are open, and sits 3 to 6 mV above vdd/2. Nothing draws on it outside hold, and the hold runs settle without ringing.
* The band search resolves one count in 256. A target that falls almost midway between two bands can pick either neighbour, depending on the counter's phase at the window's start. Both lie within half a band step, which the varactor covers.
* The ring's inductance is ideal, because the kit has no inductor model, and its resistance has no skin effect, so the third harmonic's resonance in the ring may be sharper than in silicon.
