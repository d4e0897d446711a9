Design failures
===============

Each entry gives what failed in simulation, its cause and the fix. Where no fix was found the entry says so.

Oscillator core
---------------

* The varactor's tuning read 1.2% because its AC-coupled gate had not settled within the run. The bench used ``uic``, so the gate started from zero. Runs now start from an operating point with a small ``.ic`` kick on the ring.
* Tuning was 4.5% with the NMOS varactor's source and drain at vss, because the C-V step sat at the bottom of the control window. They were biased at 0.42 of the ring's DC level from an rhigh divider.
* An NMOS varactor drawn as one multi-finger device had a Q of 3 to 8 at 4 GHz from the RF model's gate network. It was split into 60 separate fingers.
* The bank's on-state Q was 10 with 4 um of switch per unit capacitor. The switch was widened to 12 um per unit (Q about 32), for about 85 fF of off-state capacitance per side.
* The NMOS varactor's control pin drove its gates through about 4 kohm, and each gate carried a 2.4 pF coupling capacitor to the line. The loop filter therefore saw about 5 pF behind 4 kohm, which cut the phase margin from about 68 to about 45 degrees in the continuous-time estimate. The varactor became an inversion-mode PMOS pair with vctrl on source, drain and well, and the gates AC-coupled and held at 0.12 V. vctrl now sees 0.34 to 0.84 pF.
* The PMOS varactor tuned only 4.3% at 1u/0.35u with a 0.25 V gate bias, because its minimum capacitance was 0.4 of its maximum. Channel length went to 0.7 um and the gate bias to 0.12 V.
* With 38 fingers the PMOS varactor pulled code 0 at ss_hot to 4.081 GHz at the high control end, below the band edge. It has 33 fingers.
* The PMOS channel's Q at 4 GHz is 3 to 10 times lower than the NMOS's, so the pair's small-signal loop gain at ss_hot fell to 1.26 to 1.73, short of the 3 the plan asks. The oscillator starts at every code at all three corners from the benches' kick.
* With eight recoverers on the ring the differential amplitude at ss_hot was only 0.71 V at node 0 and 0.43 V at node 4, and the weakest taps lost edges. The pair's PMOS went from 64 um to 80 um, which centres the trip point within 10 mV of vdd/2 at every corner, and the bank switches went from 12 um to 7 um a unit to pay for the added capacitance. Node 0 reached about 1.0 V at ss_hot. The loop gain there is still 1.2 to 1.7, because node 0 already swings close to the supply; this is not fixed.
* The PMOS varactor's gates were fed through about 300 kohm, so their rectified DC level settled with a 0.7 us time constant. While it settled the varactor drew about 5 uA from vctrl, which the pump had to supply, and the transistor loop at tt drifted to a 430 ps error. The gate feeds are now about 10 kohm (about 25 ns), and the loop bench starts the gates at the settled level that it measures on the oscillator alone.

* The ``osc`` bench kicked only the line, so the varactor's two coupling capacitors started 0.1 V apart, and the gates' own capacitance to vctrl shifted their charge further. It read the frequency 4 to 10 ns into a decay of about 30 ns, with the gates up to 12 mV (tt) and 9 mV (ss_hot) off their bias level. The gates now start at per-corner levels from a table written from the bench's own measured offsets (``benches/make_gate_levels.py``), and every run checks its gate offset and frequency drift.
* With the drawn pair and bank the top band at ss_hot fell to 4.015 GHz, and at ff_cold, where the pair and the bank's plates see the largest swing, the top band's middle fell to 4.04 GHz, so a 128.125 MHz reference raised ``cal_fail`` in the model bench's lock run (``PICK`` allows 3 counts). Lowering the line's capacitance barely moved ff_cold. The line is now 234 pH and 95 fF a section (244 pH and 125 fF before), which puts the top band's middle at 4.14 GHz at ff_cold and the top edge at 4.30 GHz at ss_hot (``osc`` bench, extracted pair and bank).
* The tuning runs' drift check failed at ff_cold by up to 27 ppm, in both signs. Crossings interpolated linearly on the fixed 2.5 ps step err by about 10 fs with the step's phase against the period, which repeats every 3 ns and reads as a wander of 15 to 25 ppm between 1.5 ns halves. Crossings from a cubic through four samples leave the bank plates' real drift of about 4 ppm a nanosecond.

Drawn pair and bank
-------------------

* The pair of 48 um NMOS and 80 um PMOS gave 6.5 mS of negative conductance at ss_hot and a small-signal loop gain of only 0.96 at slow and cold (code 15, control high), so it would not have started there. It is 64 um and 112 um in 8 um fingers (9.4 mS at ss_hot, loop gain 1.4 at slow and cold). Fingers of 8 um give about 4% more gm per femtofarad than 4 um ones at ss_hot.
* The bank's rhigh plate bias limited its all-off Q to 15 to 18, and its on-state Q was 11.6 at ss_hot. The switches are 1.5 times wider (10.5 um a unit), and each bottom plate is held by a weak MOS pull-up and pull-down of 0.15/2 um gated by the bit (on-state Q 17.8 at ss_hot, all-off Q 80 to 126 on the schematic).
* The IHP generator draws one gate pad per finger with 0.08 um gaps on Metal1, which gave 80 M1.b errors. The pair's script joins each row of gate pads with a Metal1 bar.
* The generator's default vias on every source and drain stripe, with interleaved Metal3 combs, gave the pair 50 fF of differential wiring. Metal2 bars that tap the stripes through Via1 give 30 fF.
* The bank's first plate buses and via stacks ran across the whole switch, 0.4 um apart, so its extracted all-off capacitance was 82 fF against 39 fF on the schematic. The vias now cover only the outer quarter of each finger and the buses start 1.2 um from the centre line (76 fF). The rest is the fingers' own source and drain strips.
* Magic's cap_cmim generator centres its array, unlike its MOS generators, so the caps landed off their rows with MIM.b errors. Each cap instance is moved to its corner after it is generated.
* A via painted in Magic gets no metal enclosure, which gave 478 via and Metal2 enclosure errors. Each via is painted with both metals 0.06 um larger around it.
* A second run of a script in a folder that held an earlier top-level .mag loaded that cell, and the save failed or a device's box came back as a point. The scripts write only the GDS.
* The drawn pair widened by a third and the drawn bank's 37 fF of added all-off capacitance moved the top band at ss_hot from 4.336 GHz to 4.015 GHz, below the 4.10 GHz edge (scratch runs of the settled oscillator, extracted pair and bank).

Clock recoverer
---------------

* With 8 um input devices the tail sat in deep triode (0.06 V). The pair was widened.
* Single-finger wide devices gave a 59 ps spine rise. Every device above 2 um is split into fingers.
* At ss_hot the mirror output was a slow triangle centred below the first inverter's trip point, so the chain lost the pulse and the spine never switched. Clamps on the mirror output, a transmission gate around the first inverter, wider or re-ratioed inverters, a larger tail and a duty-cycle loop with an NMOS correction pair each failed. The fix was to AC-couple the mirror output into a slicer inverter held at its own trip point by a 24 kohm rhigh.
* A 300 kohm slicer feedback did not settle within 6 ns, so the duty followed the line's common mode. It is 24 kohm (1.3 ns with the 55 fF coupling).
* The pair's output clipped at the tail, which follows the larger input, so the skew between strong and weak taps was 2 to 13 ps and moved with the line's common mode. The inputs are now AC-coupled, with the gates at 0.73 vdd.
* The spine driver's P/N ratio of 2 stretched the high phase by 15 points at ss_hot. The driver is 16u/24u.
* The ring's third harmonic shifts the taps' zero crossings (see the design review, case S1), so the buffered taps were skewed by 10.3 ps at tt before mismatch. A low-pass at each input alone left too little swing at the pair, so the delay followed the amplitude (7.7 ps). An input RC, a resistor-loaded pre-amplifier and a smaller pair tail brought the spread on the tap-signal bench to 0.6 to 1.8 ps, and the whole oscillator's nominal skew to 3.5 ps at tt.
* That filter loaded the line with about 0.7 mS per input and cut the amplitude at ss_hot. The filter capacitors were dropped, so the pre-amplifier's input sets the pole (0.16 to 0.18 mS per input). Not met: 0.05 mS.
* The delay sigma of a tap path is about 2.1 ps against the 0.85 ps that the skew budget allows, and at ss_hot the 8 mismatch samples of the whole oscillator give 18 to 48 ps of skew and 38 to 72% duty. The inverter chain after the pair dominates. Splitting its inverters into parallel devices made it worse (2.3 to 2.5 ps), because the kit's threshold mismatch scales with the total area. Five recorded attempts have not met the skew and duty rows with mismatch; they stand in the pending list.

* With mismatch, the tap delays at ss_hot still moved 2 to 5 ps between 5 and 10 ns. The ``taps`` bench now measures from 10 to 14 ns and checks the edge drift.

The tap path was then redesigned as a whole (design review findings 10 and 16). Before the redesign no spine toggled at ss, 1.14 V, -40 °C with wcs passives, and at ss_hot the 8 mismatch samples gave 14.4 to 33.5 ps of skew and 36.9 to 64.3% duty. After it every spine toggles there, and the samples give 3.1 to 10.5 ps of skew at ss_hot and 48.9 to 53.0% duty (``taps`` bench, schematic, before the pair and bank were drawn).

* The stuck spines at slow and cold came from bias starvation. The constant-gm core gives 13.3 uA per tail unit at ss, 1.14 V, -40 °C against 21.6 uA at tt, and the inverters held at their trip points then barely gain at 4 GHz. A strong-inversion core and an rsil resistor each lowered the current at ss_hot instead. ``vbn`` now comes from its own branch at 1.5 core units (23.9 uA cold), outside the core's loop.
* The plain inverter after the slicer set most of the delay mismatch. Turning mismatch off one device group at a time gave 4.85 ps for the slicer and output inverter, 1.37 ps for the buffer, 1.0 ps for the mirror and 1.2 ps for the pre-amplifier. A second inverter held at its own trip point, and one 1.5 PMOS/NMOS ratio for every inverter, brought the path's delay sigma at ss_hot to about 1.55 ps (three seeds of 18 weak-tap paths in a scratch deck). Not met: 0.85 ps.
* An AC coupling ahead of the mirror pair cut its input swing to 0.24 V, and no spine toggled at ss_hot. The pair stays DC-coupled.
* A buffer coupling of 150 fF with 24 kohm had not settled at 6 ns (sigma 3.7 ps, duty up to 58%), and failed the taps bench's settling bound at 10 ns. It is 96 fF with 12 kohm, and 18 kohm in the recoverer. Shorter feedback resistors cost gain at -40 °C, where the spines reached only 0.07 to 0.94 V. A DC-coupled buffer gave 53.6 to 58.4% duty at ss_hot.
* The self-biased buffer inverter driving the spine driver directly gained about 1.1 at -40 °C. A light first stage at a fanout of 1 and two plain inverters give a full swing.
* ``vbn`` took 125 ns to settle at ss_hot after a 10 ns supply ramp, because about 2 pF of tail gates sat inside the core's loop. With its own diode and a lighter core mirror it settles in 23 ns.
* The redesigned path drew far more than the total power row allows. Its buffer had four stages at a fanout of 1 to 2 (8/12 um up to a 24/36 um driver), and each of the seven spine dummies carried a working divider input stage, so the oscillator with its bias, buffers and dummies drew 42.4 mW at tt (taps deck with its total supply current, schematic). The buffer is now a 58 fF coupling into a 4/6 um self-biased stage, 4/6 and 6/9 um inverters and a 16/23 um driver, and the dummies present the divider input's load without switching (33.2 mW). Not met: the whole core still needs about 34.7 mW against 30 mW, and the smaller buffer stages widened the skew over mismatch at ss_hot from 3.1 to 10.5 ps to 4.9 to 11.8 ps.
* Ending the recoverer at its slicer saved 1.6 mW but left a DC threshold on a slow edge. At ss_hot with 8 samples the duty fell to 44.9% and the skew reached 17.4 ps, so the second self-biased stage stays.
* With only two inverters between the buffer's coupling and its driver, the spine at ss, 1.14 V, -40 °C passed the 90% level by 9 mV, and 4 um on the driver's PMOS moved the duty by 5 points. A third inverter restores about 60 mV of margin.

* The tap path was redesigned for latency, because its 353 ps at ss_hot turned each device's length offset into 2.25 ps of delay sigma (design review finding 39). A first cut dropped the pre-amplifier and kept two self-biased stages in the recoverer and two plain inverters in the buffer, with a 3u mirror. The mirror's diode sat at 0.35 V at ss_hot, so the pair ran in triode and no spine passed 92% of vdd. A 10u mirror and a tail of 20 to 28 units restored the swing.
* With a self-biased stage feeding a DC-coupled pre-driver, the block bench's delay sigma at ss_hot was 2.67 ps. Turning mismatch on one group at a time gave 1.47 ps for the second self-biased stage and 1.08 ps for the pre-driver, because the pre-driver's threshold met a slow edge at the stage's own level. The pre-driver is now AC-coupled and held at its own trip point, and the recoverer's second stage was dropped (1.04 and 1.27 ps at the weak and strong drive, 40 seeds).
* With 24 tail units the spines at ss, 1.14 V, -40 °C held in seven of eight mismatch samples, but in the sample whose constant-gm bias ran about 16% low one spine stayed above 10% of vdd and the least peak was 95.7%. The tail is 28 units and the slicer's coupling 74 fF (least peak 97.5%).
* The pre-driver's 150 fF coupling with a 16 kohm self-bias still read 2.2 to 3.4 mV across the resistor at slow and cold, against the taps bench's 2 mV bound. The resistor is 9 kohm, and that condition takes the sped-up start from 7.5 ns (at most 1.6 mV).
* The recoverers' tails did not keep 50 mV of saturation margin. Against the PSP model's own saturation voltage (0.255 V for a 2u/0.5u tail unit at 25 uA at ss_hot) the tail node sat near 0.18 V, a margin of about -70 mV at 25 uA a unit, -200 mV with the constant-gm bias's 41 uA at ss_hot, and -60 to +6 mV at slow and cold. A gate bias of 0.88 vdd with a 16u pair and a 20u mirror gave +87 mV on the block bench, but the spine's least peak fell to 92.5% over 40 seeds and the delay sigma rose to 1.5 ps. The tail unit is now 8u/0.5u in two fingers, whose saturation voltage is 0.181 V at ss_hot and 0.114 V at slow and cold, and the bias's vbn diode is built of the same unit. The tail is 26 units, the pair 10u, the mirror 20u and the gate bias 0.86 vdd, which lifts the tail node to about 0.27 V at ss_hot. The least margin is 68.6 mV at ss_hot and 100.9 mV at slow and cold over 8 mismatch samples (``taps`` bench, extracted pair and bank, the bias block's tail reference).
* The recoverers and the buffers' inner stages draw about 1.8 mW a path at tt with 25 uA a unit (1.07 mW in the recoverer and 0.75 mW in the pre-driver, block bench at ss_hot sizes), against the 1.25 mW that 10 mW for eight paths allows. Most of it is the 700 uA tail, which the slow and cold swing needs, and the pre-driver's charge into the 66 um spine driver. Not met.
* The 8u tail unit alone, with the 28-unit tail, the 8u pair and the 0.77 vdd gate bias, left -30 mV at ss_hot on the block bench. A wider pair and a higher gate bias each raised the tail node by 20 to 35 mV, but with 20 tail units the pair then ran closer to triode against its mirror diode, and the spine's low level at slow and cold rose from 8 to 18% of vdd. The 20u mirror lifts the diode to about 0.50 V at ss_hot and gave the pair its headroom back.
* A lighter slicer coupling (46 fF) with 20 tail units was tried so that less current would slew the pair's output. The slicer then saw less of the swing, and the spine at slow and cold stayed 17 to 27% of vdd above ground on the block bench. The coupling is 108 fF.
* With 16 to 20 tail units, each 0.06 mW a path less per 2 units at tt, the spine at slow and cold kept 8 to 38% of vdd at its low level on the block bench, whatever the pair, mirror and gate bias. The tail stays at 26 units.
* A smaller pre-driver (10u/15u) and spine driver (20u/36u) saved 1.4 mW in all at tt, but the least spine peak at ss_hot fell to 96.7% (3 of 8 samples under 97%) and 2 of 8 samples at slow and cold read up to 2.06 mV across the pre-driver's feedback resistor (``taps`` bench). The buffer keeps 12u/18u and 24u/42u. Smaller spine drivers trade the peak at ss_hot against the low level at slow and cold through their P/N ratio, and no ratio met both below 24u/42u.
* The 108 fF slicer coupling settles more slowly than the 74 fF one. At slow and cold the worst slicer read 1.72 mV from 8 ns against the 1.5 mV that sets the start, so that condition starts at 8.5 ns (at most 1.38 mV). At tt and ff_cold the stages settle by the end of the speed-up, and both start at 4.5 ns.
* The whole core's power is still not met. The tap path as built draws about 3.2 mW a path at tt (tail 0.82, slicer 0.37, pre-driver 0.77, spine driver with its spine 1.27, ``taps`` bench), and the spine alone takes 0.89 mW. The spine driver that keeps the peak at ss_hot sets the pre-driver's load, and the tail that keeps the low level at slow and cold sets the recoverer's, so neither can be cut in this topology. Not met: 25.8 mW for the recoverers, buffers and spine drivers at tt against the 19.5 mW budgeted.
* With the redesigned path the ``osc`` bench's tuning runs drifted by up to 38.5 ppm at tt and 19.3 ppm at ss_hot between the halves of their window, against 16.7 ppm. The line's mean falls about 18 mV as the ring starts, the couplings carry that step onto the pair's gates and the node ``gate``, and the larger couplings then relaxed through their bias resistors over several nanoseconds, which moved the pair's input capacitance and the ring's frequency. A divider 2.5 times stiffer alone gave -14.8 ppm, and an RG of a quarter with a divider ten times stiffer gave -1.3 ppm but would draw about 1 mW more. A 0.38 pF bypass on ``gate`` holds the common node, so only the couplings' own RG time constant is left. The worst drift is now 4.9, 10.3 and 10.8 ppm at tt, ss_hot and ff_cold (``osc`` bench).
* The tail unit of 8u on the bias block's reference carries 26.2 uA at tt against the 25 uA that it was centred on with the 2u unit (bias bench), which costs about 0.3 mW in the tails at tt. The reference was not retuned.

Divider
-------

* At ss_hot, code 0 with the control low, clk0 swung only from 0.21 V, and at ss with bcs passives from 0.56 to 1.16 V. The TSPC stage needs a rail-to-rail clock, so the first ``div2`` missed edges. The new cell ``divin`` AC-couples the spine into an inverter held at its own trip point and two more inverters, which restore a full swing from the spine's own mean.
* One self-biased inverter and a buffer gained less than 1 at 4.62 GHz at ss and 125 °C, and three 1u stages reached only 0.16 to 0.89 V. Three 1.5u/3u stages are needed.
* The input stage inside ``div2`` sat in both instances, and the first one's 0.5u output then drove the second coupling capacitor. The stage is its own cell, ahead of the first ``div2`` only, and each of the seven other spines carries a ``divin`` in its dummy load.
* With a 53% clock, the first ``div2`` ran at 78% duty with a low of only 0.19 V, and the second divided by 3 at 5.25 GHz at ss_hot. The output inverter's NMOS was thinned to 1u, which holds the clock high about 61% of the cycle.
* With the estimated wire loads the first ``div2`` divided 5.25 GHz by about 3 at ss_hot, because ``fb`` rose through the 1u output PMOS too late to turn the first node over in the clock's 72 ps low phase. Scaling every width by 1.5 or 1.75 moved the clock's edges and duty and still failed. Every MOS of ``div2`` and ``divin`` was doubled, and the output NMOS of ``div2`` went from 1u to 1.5u so that the second stage sees the first one's low pulse (0.22 V before). The chain divides 5.0 and 5.25 GHz at every corner and fails at 5.5 GHz at ss_hot, so its margin above the bench's 5.25 GHz is under 5%.
* The divider block bench counted edges in a fixed window, and the input stage's latency pushed an edge out of it at 5.25 GHz. The window now starts at the first output edge.
* The model bench first timed the chain's delay at 4 GHz from a kit buffer, which reached only 0.83 V on the spine at ss_hot, and two runs at two clock periods disagreed on the edge count at ff_cold. The delay is now timed at 1 GHz from one run, traced back through the chain's nodes to the falling clock edge that set off the divided edge.

Charge pump and PFD
-------------------

* In hold, 1.21 uA flowed through vctrl at ff, 1.14 V and 125 °C with ``up`` asserted. The long source and cascode devices (L = 1 um) leak far more than short ones, and the asserted switch passed that leak. In hold, transmission gates and small pulls now park the output switches off and steer both tails into the replica node, which leaves 0.81 nA.
* Equal 2u gates on the switches' hold paths raised the net charge at zero offset at tt from 0.42 to 0.51 fC, because the down path drives a PMOS switch with twice the gate. The down side's gates are 4u, which gives 0.31 fC.

* With small mirror devices the down current fell 2% near 0.9 V for lack of headroom. The mirror units are 8u/1u and 16u/1u in weak inversion, with wider switches.
* The replica amplifier's NMOS input pair ran out of headroom near 0.9 V, and the replica node fell 166 mV behind vctrl. Wider loads and 80 uA tails fixed it.
* The reset overlap is 0.42 ns at tt and 0.59 ns at ss_hot, about 0.1 ns more than planned, from the three-inverter delay in the reset.
* At ss_hot the first loop showed a static offset near 17 ps. With both clocks through matched buffers, the PFD and pump leave 6.4, 6.5 and 2.4 ps at tt, ss_hot and ff_cold at each corner's lock point (11.6 ps at ss_hot with the control at mid-rail). The steering pairs' gates cross near mid-rail, while the NMOS tail sits near 0.46 V and the PMOS tail near 0.71 V at tt, so both switches of each pair are off at every handover and the down pulse comes out about 6 ps longer than the up pulse. In the loop the divider's flop drives ``fb`` with a slower edge than the reference buffer (42 against 27 ps at tt), which cancels 3.7 to 7.7 ps, so at the loop's own edges the offset is +1.07, -0.94 and -1.05 ps (``loop`` bench's offset run, schematic, clean-clone CI run; +1.00, -0.95 and -1.15 ps at the earlier 2 ps step). The pairs were not balanced, because balancing them alone would leave the feedback edge's term.
* With slow transistors the offset at the loop's own edges was larger: 13.6 ps at ss, 1.14 V, -40 °C with wcs passives and 13.4 ps at ss with bcs passives, against 10 ps budgeted (``make crossings`` on the revision before the CI cuts, schematic). Not fixed, and not measured at the crossings since the pump was rescaled.
* With the pump raised from 41.6 to 104 uA at tt (mirror ratio 10), the 8u and 4u output switches left up and down 1.76% apart at 0.30 V at ss_hot, against the 2% limit (model bench's pump sweep, schematic). Widening the switches and their hold pass gates 2.5 times (20u and 10u switches, 5u and 10u gates) loaded the PFD's kit inverters 2.5 times as much, and the down pulse at the PFD's output narrowed from 418 to 339 ps at tt. The net charge at zero phase error went from 1.03 fC with the 8u and 4u switches to -8.4 fC, about 81 ps of the pump current (PFD deck at vdd/2, schematic, scratch run). The pass gates stay at 2u and 4u and only the switches are wider. At 16u and 8u the static offset at the loop's own edges was -3.9 ps at tt, and at 14u and 7u it is -0.97, -1.01 and +0.16 ps at tt, ss_hot and ff_cold (offset deck, schematic, scratch runs), with up and down within 0.92, 1.44 and 0.98% over the window (model bench, schematic).

Bias and filter
---------------

* The hold level settled in 1.10 us at tt with a 100 uA ``vmid`` follower, 2u hold switches and a 2 pF load, because the follower's 1/gm and the switch against 45 pF gave about 0.17 us. A wider follower and an 8u switch on the C1 node gave 0.43 us.
* At ss, 1.14 V and -40 °C the same design took 1.26 us, because at mid rail both devices of each hold switch are barely on (9 kohm for 2u). The C1-node switch is 20u, the vctrl switch 4u and the follower's tail 200 uA, which gives 0.63 us.
* With the hold switches open and a 2 pF load, the ``vmid`` follower overshot 65% on a 20 uA step. A 6 pF load brings that to about 45%. Nothing draws on ``vmid`` outside hold and the 45 pF hold load damps it, so the hold runs settle smoothly, but this is not fixed.
* The follower sits 2.8 mV above vdd/2 at tt and 5 to 6 mV at ff, about 2.6 MHz at the oscillator's gain. This is not fixed.

* A PMOS-input reference amplifier at vdd/4 left its input pair without headroom on paper. The reference was moved to vdd/2 with an NMOS pair.
* Lengthening the core's PMOS to 2 um did not cut the constant-gm current's supply sensitivity (about ±3.5%). L = 1 um was kept.
* The constant-gm core gave each recoverer tail unit 37.5 uA at tt, 41.3 uA at ss_hot and 23.9 uA at slow and cold (bias bench, schematic), so slow and cold set the tails' size and tt burnt the rest. The tail bias now comes from its own reference.
* A share of vdd over an rppd, as the pump's reference, gave the tail unit 21.0 uA at ss_hot and 29.7 uA at ff_cold against 25.0 uA at tt (bias bench, schematic, 128 units on vbn). The rppd's sheet resistance moves by ±10% with the passives' corner, and vdd moves by ±5% the same way. The reference voltage is now the gate voltage of an NMOS diode near its zero-temperature-coefficient current, which rises and falls with the process corner about as much as the rppd does.
* With that diode fed from vdd through an rppd alone, the unit read -9.6% at ss_hot and +9.2% at ff_cold, because the diode's current followed vdd and the rppd. The reference's own mirror now feeds it 25 uA, and a 5 uA rppd feed only starts it, which gives -6.3% and +5.1%.
* With the new bias the ``hold`` bench stopped at ff_cold at 0.22 us with a time step too small. The varactor's PSP NQS nodes left their solution within one step. The unchanged design did the same at ff_cold with a maximum step of 0.4 or 0.6 ns in place of 0.5 ns, and the planted fault did it at tt, so the deck had never been safe. The bench now steps at most 0.25 ns, at which the design and the fault ran clean at all three corners.

Loop
----

* The loop bench first preset the control from the oscillator alone, at a point where the varactor's gates had not settled. The preset was off by 5 to 35 mV, a frequency error of 2 to 15 MHz, and the type-II loop's slow zero (R times C1 is 0.8 us) turned that into a tail of 50 to 400 ps after 55 cycles. A run of the whole core with the divider held in reset did not help, because the varactor then drew its gates' charge through the filter. The preset now uses 100 ns runs of the oscillator alone, a secant step and the settled gate levels as initial conditions. The whole core then settles for 100 ns with the divider in reset, so that the varactor draws its charge before the loop starts, and the control preset is corrected by the frequency the core then runs at (0.3 to 0.8 MHz). The lock errors are 22.6, 15.7 and 12.1 ps at tt, ss_hot and ff_cold.

* The first loop filter (19 kohm, 24 pF, 1.2 pF) left a 25 ps undershoot 50 cycles after a 150 ps phase step, close to the 40 ps lock bound once the static offset is added. C1 was raised to 41 pF and R to 20 kohm, which roughly halves it.
* The behavioural oscillator's phase integrator was a current into a capacitor, which had no DC path, so the operating point failed. It is an XSPICE integrator with an initial value.

* With the varactor's gates started settled, the core was released after 30 ns instead of 100 ns, and the loop at ss_hot first ran away from lock (204 to 218 ps over ten cycles). As the ring starts, the varactor draws 45 to 110 fC from vctrl, which C1 returns through R over about 40 ns, so the control was still moving when the reference started. The loop run now starts with vctrl raised by that charge over C2, measured in a first settling run, and a later settling run from the loop run's start places the reference.
* One correction of the preset from the first settling run left the core 8 MHz slow at ff_cold, and 1.6 MHz fast after a second one. The loop must then move C1 as well as remove the phase error, and the fitted-oscillator run at ff_cold undershot to -66 ps and ended at 58.5 ps. The whole core's gain is 9 to 12% above the oscillator alone's (-441, -392 and -518 MHz/V at tt, ss_hot and ff_cold), so the last step is a secant on the core's own two runs.
* The preset's correction and the correction-ratio figure first read vctrl at single instants, and vctrl carries the oscillator's second harmonic at 35 to 53 mV peak to peak, so one reading was off by up to 18 mV. Both now average vctrl over 2 ns, sixteen periods of the harmonic.
* At 40 uA the model put the bandwidth at 2.79 MHz at ff_cold, 7% below the limit. The pump reference was lowered to 9 uA, which gives 36 uA and 2.10, 1.79 and 2.52 MHz at tt, ss_hot and ff_cold.
* The whole loop at tt undershot to -76 ps and ended at 61.0 ps once the start was shortened to 30 ns. The bench starts vctrl 43 mV above its preset. In the core vctrl is a filter node, not the ideal source of the oscillator-alone runs behind the gate table, so its fall at ring start pulled the varactor's gates about 5 mV below their settled charge. They recover through their feeds with a time constant of about 50 ns, so the core sped up by 4.4 MHz over 200 ns, 1.6 MHz of it after the loop started. Each whole-core run now measures the gates' offset from their bias 2.5 to 5.5 ns in, and the next run moves their start levels by it (40.0 ps at tt).
* The final secant step then read -560 MHz/V, because one of its two runs still had its gates 1.2 mV off. The secant is now taken only between runs whose gates are within 1 mV, and otherwise the oscillator-alone gain is used. The whole loop at tt then ended at 37.2 ps with a 13.8% step error, and at ff_cold at 41.2 ps (``loop`` bench, schematic, on the pair, bank and recoverers before they were redrawn and redesigned).
* Releasing the divider at 20 ns instead of 30 ns gave 44.3 ps at tt, so 30 ns stays.
* The filter was rescaled for design review findings 26 and 34 (R halved to 10 kohm, C1 doubled to 82 pF, C2 kept, pump current 2.5 times), and the bandwidth still does not stay within 1.5 to 3.0 MHz over the control window. The ``model`` bench's own five-point tuning curves of the bands that the search chooses give 1.92 to 2.84 MHz at every lock point, but 1.09 MHz at ss_hot and 1.42 MHz at tt at the window's low end (0.30 V) of the band chosen at 121.875 MHz (schematic, with xcpair and capbank extracted). The varactor tunes along an S: at ss_hot its gain is -170 MHz/V at 0.30 V and -340 MHz/V in mid-window, and over the three corners the chosen bands' gain runs from -170 to -383 MHz/V, 2.25 to 1 against the window's 2 to 1. No filter on a grid of R from 0.3 to 0.8 and C1 from 0.5 to 3 times the earlier 20 kohm and 41 pF, each with its pump current centred, brought the spread under 2.0 to 1 with a phase margin of 55 degrees or more, and even a pump current held flat over the corners leaves 2.0 to 1 (scratch calculations with the model on the bench's pump, filter and delay figures, first on the earlier band table's three-point curves and then on the five-point curves). The mirror ratio of 10 keeps every lock point and the top of the window inside (``bandwidth_high`` 2.84 MHz at ff_cold). The S is steepest at ss_hot (-170 to -340 MHz/V over the window of band 5) and nearly flat at ff_cold (-264 to -302 MHz/V on band 4), so a pump current that follows vctrl alone would push ff_cold's low end over 3 MHz while it lifts ss_hot's. Not fixed: the gain's shape over the window has to hold over the corners at the varactor.
* The model bench first read each band's gain from a parabola through its three controls. A tuning curve of band 4 at tt at nine controls (scratch runs) showed the S: the local gain is about -237 MHz/V near 0.30 V, -332 MHz/V at 0.6 to 0.675 V and -304 MHz/V at 0.90 V, where the parabola gives -269, -305 and -341 MHz/V. The bench now measures each chosen band at five controls and takes the gain from the parabola through the three nearest ones. At the quarter point between 0.30 V and mid control the gate level table's levels, interpolated between its controls, leave the gates 1 to 3 mV off, so that run is made again from the levels it showed.

Logic
-----

* ``ref`` is a SystemVerilog keyword, so a port of that name does not parse. The port is the escaped name ``\ref``, and the benches look it up under either name.
* The timescale that the testbench set made Icarus warn about the RTL, which has none. The benches pass ``+timescale+1ps/1fs`` in a command file.
* cocotb's runner replaces ``PYTHONPATH`` with its own path list, so the logic bench's modules were not found. The runner puts them into ``sys.path`` before the run.
* A ``TRACK`` time-out that always stopped left the loop in ``cal_fail`` after a held-off fault was released, because the band had been chosen under the fault. With ``auto_relock`` the time-out now searches again.
* The plant placed divided edges at each cycle's starting frequency, so edges could repeat or be lost when the model's phase was taken over at the cycle's end. The phase is now carried from the last edge placed.
* On provisional bands, a 123 MHz target sat almost midway between codes 6 and 7 (258.1 and 254.5 counts), and starts with the control at 0 V and at vdd - 0.30 V picked code 6 where a settled start picked 7, because the window's count moved by one with the counter's phase. On the measured bands every start picks the same code. The search's one-count resolution is recorded as a limitation.
* On the bands of the drawn oscillator the logic bench's case of a loop held 0.25% off and released failed. While the fault held the oscillator every code counted about 256.6 edges, and the release fell inside ``PICK``: code 2 had been counted under the fault at 257 and code 3 across the release at 258 to 259, a slower band counting more edges. ``PICK`` kept code 2, whose tuning ends 0.15% fast at the control's rail, and lock held for about 500 cycles. A longer qualification could not reject such a slip within the case's relock limit, so ``PICK`` now raises ``cal_fail`` and searches again when the slower code counts no fewer edges than the faster one. In a study that moved the release over 120 times from 2000 to 4380 cycles into the fault (RTL around the model, tt, 125 MHz, run once outside the benches), no false lock remains at +0.25% (61 before), but 27 releases early in a search relock only after a ``TRACK`` time-out, up to 26.2 us later. At -0.25% a lock asserted under the fault can still carry past the release (14 of 120).
* Without ``en`` in that new condition, a faulty oscillator with ``en`` low searched forever and never reached ``RESET``. The logic bench's case 19 caught it.

Logic flow
----------

* OpenROAD's ``write_verilog`` writes the port ``\ref`` as a plain ``ref``, a SystemVerilog keyword, so Icarus in SystemVerilog mode rejects the routed netlist. Read it as Verilog-2005.
* With two corners the flow's total-power metric keeps only the last corner. The ``flow`` bench reads each corner's total from the final report.
* Detailed routing time moved by about 50% between identical runs on a loaded machine, and doubled with area-oriented mapping, which left one violation for 18 iterations. The flow keeps speed-oriented mapping.

Benches
-------

* ngspice's control language read ``<`` and ``>`` as redirection, so missing-event checks never ran. Comparisons use ``lt`` and ``gt``.
* ``meas integ`` disagreed with a trapezoid sum of the same waveform by up to 0.35 fC, so the pump bench takes charge as mean current times the period.
* A second ``tran`` after changing a pulse source stopped with "timestep too small". The pump bench uses one transient whose offset changes each cycle.
* A bench that looked for kit cells by name found the divider's flip-flop in the sign-off's netlist and left out the kit's buffers. The kit cells are now always included after the leaves, and ngspice keeps the first definition.
* A ``.noise`` run stopped with "input source has no AC value". Each noise deck gives its input source ``ac 1``.
* After ``noise`` the current plot is the integrated one, so the spectra were not found. The jitter decks select the spectrum plot before writing it.
* A decade noise sweep stops at its last point below the end, so a sweep to 20 GHz missed the fifth harmonic. The sweep runs to 32 GHz.
* The first measure of the impulse sensitivity's settling took the largest change of any single kick (21% at tt), but the line's other modes move single steps while the rms stays put. The bench now prints the change of the rms between the second and third crossing after each kick.
* At ss and -40 °C the divider deck's operating point went to NaN once the second TSPC stage was in, because its inner nodes are held only by leakage. The crossing runs of the divider add ``rshunt=1e12``.
* The oscillator bench's gate start levels hold only at each corner's own temperature and supply. The varactor's bias follows the ring's DC level, so at -40 and 125 °C and at 1.14 and 1.26 V the drift bench's gates started 2 to 10 mV off and the runs had not settled. ``benches/make_drift_gates.py`` writes a shift table, linear in code and control, from the drift bench's own offsets. An average over the codes alone left 1.4 mV at ss_hot, -40 °C, 1.26 V and the low control.
* A 1.5 ns start left the drift bench's -40 °C runs drifting 20 to 50 ppm between the window's halves. The start is 2.5 ns, as in the oscillator bench, and a run that still drifts is run again from a 5 ns start (code 1 at ss_hot, -40 °C, 1.14 V: 32 to 36 ppm, then 0.8 ppm).
* The drift bench held its 1.75 ns window to the 20 ppm drift bound set for a 3 ns window, though the bound is a drift rate and scales with the spacing of the window's halves, so its runs could leave about 690 ppm still to settle where the osc bench leaves 400. It now takes the scaled bound, 11.7 ppm. Eight runs over the three corners drifted 12 to 24 ppm (all at -40 °C) and now run again from the longer start, and no margin moved.
* The drift bench runs at 50 steps a cycle, and one step-error factor for each corner, or for each temperature and supply, left up to 0.16% of error at the tuning ends, half the least margin. The bench now runs the band nearest 4.00 GHz at 100 steps at each temperature, supply and control, and corrects its runs by the factor found there.
* At a target exactly half way between two bands the logic's whole-number counts kept the faster band, where the drift bench's ideal counts keep the nearer. The logic bench's drift cases sit 1.25 counts inside their band, and the search's one-count resolution stays a limitation.

CI time
-------

* The first clean-clone CI on the slower host spent 488 CPU-minutes and 1 h 55 min of wall time. Every bench ran its block and oscillator runs at a fixed small step over long quiet stretches, the loop bench ran the whole 55-cycle loop at tt, and signoff's eight jobs each started up to three ngspice runs, so 24 runs shared 8 cores and each step cost up to 1.5 times more than on a quiet machine. Each bench now runs what its figures need, and CI runs one ngspice run a job.
* A larger maximum step did not shorten the block runs, because ngspice's truncation-error control does not react to the kit's PSP transistors. The step stays at the maximum everywhere but right after a source's edge, and a larger step costs more Newton iterations and moves the figures. The PFD, divider and hold runs were cut to the cycles they measure instead.
* A settled start of the tap path, with ``.ic`` on 47 coupled and self-biased nodes from a table, did not settle. The couplings came within 0.9 mV, but the self-biased stages' gain turned a few mV of start error into 9 to 11 mV of offset at tt, and at ss_hot some starts left every spine dead in the window. Mismatch moves each sample's settled levels by 2 to 15 mV from nominal, so one table cannot start the samples settled. The taps bench starts from the operating point, and a conductance beside each self-biased stage's feedback resistor, ramped out before the window, lets it measure from 5.0 to 6.5 ns at the three corners; ss_hot at -40 °C keeps a 9 ns start, because the stages still read about 3 mV at 7 ns there.
* At 5 ps the osc bench's top band (4.40 GHz) and the model bench's end bands had only 45 steps a cycle. Both now take 4.5 ps, 50 steps a cycle up to 4.44 GHz, and the osc bench fails any run below 50.
* The drift bench corrected its 50-step runs by one factor for each temperature, supply and control, taken on the preset band, but the step error differs between bands. At one temperature, supply and control the step errors differ by up to 0.52% (ss_hot, -40 °C, 1.26 V, low end: -0.61% on code 1, -0.09% on code 5), the size of the margins. Every run now takes its own factor from a committed step table (``make drift-steps``), which moved the least margin at ff_cold from 0.488 to 0.626%, and the twelve 100-step checks left CI for one check of the table.
* An ``.ic`` on the divider's coupling node did not start the chain sooner. At ss_hot clk0's first cycle stays high for about 0.6 ns and pulls the node about 0.1 V low whatever its start, and at tt a start near the stage's trip point left ngspice without an operating point. The divider runs keep the reset release at 0.5 ns and end one divided period after each code's measured chain start instead.
* The PFD and divider decks spent about a fifth of their time in gmin stepping, which fails on the kit's flip-flops at tt before source stepping finds the operating point. They now skip it (``gminsteps=0``), with the same operating point and delays at every corner.
* Joining the drawn pair's and bank's fingers left fewer devices to draw mismatch for, so every mismatch sample of the ``taps`` bench is a new draw. On the new draws at ss_hot, one spine of sample 3 peaks at 1.0258 V, 0.2 mV under 90% of vdd, so the bench counts it dead and prints no skew or duty for that sample, and sample 5's duty reads 55.6% against 55%. Magic's netlists drew 46.3 to 54.4%. The tap path's margins are that thin (design review finding 28), and both duty rows stand in ``signoff/pending`` until the tap path is redesigned.
* The 120 CPU-minute budget is still missed after three attempts: the benches printed 488, then 226 to 245, then 162 and now 128.5 CPU-minutes in clean-clone runs. The third attempt moved the ``model`` bench's block and sensitivity runs into a committed block table that the ``loop`` bench checks, cut the ``osc`` bench's window to 2.5 ns and started its divider chains preset. Several other cuts were tried and dropped. A start of the ring from a full snapshot of a settled run (every node set with ``uic``, so the line's inductors start without current) drifted by about 100 ppm a nanosecond, far longer than the kick's start. An ``.ic`` on the varactor's bias node at its oscillating level left every cycle's frequency as it was. A ``.nodeset`` from another run's operating point cut the operating point from 185 to 7 Newton iterations, but the run's CPU time did not change. KLU made a tuning run 15 to 35% slower, and a ``.save`` of the vectors a tuning run reads saved nothing. Reading and expanding a deck takes about 1.7 s of a 12 to 17 s tuning run, because each kit MOSFET is a subcircuit that includes its parameter library, and ``reset`` after ``alterparam`` expands the deck again, so runs cannot share it. The budget stays in ``signoff/pending`` until the whole specification is built.
* The ``model`` bench now makes its own oscillator, block and sensitivity runs, so the committed block and band tables of the third attempt are gone, and CI grew from 47.9 to 98.0 CPU-minutes on the faster host kind (18 min 49 s of wall time). The bench takes 3.7 to 5.3 CPU-minutes a corner, of which about two thirds are 20 to 24 band runs at 100 steps a cycle, and the filter and varactor faults rerun it at three corners each. With one ngspice run a bench the faults took 10 min 51 s of wall time, because signoff reruns a fault's corners two at a time; two runs a bench on eight cores brought them to 7 min 6 s and 7 min 30 s in two clean-clone runs. The band runs at the quarter point between 0.30 V and mid control start 1 to 3 mV off their settled gate levels and run again, and a later run at the same control starts from the shift that settled the first. Not fixed: the budget is missed by about twice.
