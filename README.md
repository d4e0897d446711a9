# welkin-tline

welkin-tline is a 4 GHz clock generator IP in IHP SG13G2 (1.2 V thin-oxide CMOS) for the core clock of a many-core die. It is a charge-pump PLL whose oscillator is a differential transmission-line ring closed by a Möbius crossing. The crossing puts a virtual short half way round the ring from the cross-coupled pair, so the ring holds one standing wave and every tap swings in phase (sign flipped past the short). Eight clock recoverers tap the ring at nodes 1 to 4 and 12 to 15 and drive eight 150 fF clock spines, with no clock tree between them. A 4-bit switched-capacitor bank sets the band and a PMOS varactor tunes within it. The loop divides by 32 (two TSPC divide-by-2 stages and a static divide-by-8) against a 121.875 to 128.125 MHz reference.

```
                    +--------------------- tline_osc ---------------------+
 b3..b0 ----------->| capbank   xcpair   varactor         8 x recoverer  |--> clk0..clk7
                    |     \        |        /              + clkbuf      |    (150 fF spines)
                    |      node 0 of the Möbius ring (tline_ring)        |
                    +----------------------^------------------+----------+
                                           | vctrl            | clk0
  ref --> pfd --up/dn--> cpump --> lpf ----+        divin -> div2 -> div2 -> div8 --> fb
           ^                 ^                                                        |
           +-----------------|--------------------------------------------------------+
                 bias: vbn (recoverer tails), ipump (V/R pump reference), vmid (hold level)
```

## Results

Every figure below names its run and kind. Transistor figures come from ngspice with the kit's models, on the xschem netlists of every leaf but the cross-coupled pair and the bank, whose netlists Magic extracts from their drawn layouts ("extracted pair and bank" below). Model figures come from the sampled z-domain loop model, whose parameters the `model` bench measures on the same netlists at the same corner. Each figure is from the clean-clone `.ci/run` of this revision.

| row | limit | tt | ss_hot | ff_cold | run, kind | status |
| --- | --- | --- | --- | --- | --- | --- |
| band low edge (GHz) | at most 3.90 | 3.451 | 3.404 | 3.429 | `osc`, extracted pair and bank | met |
| band high edge (GHz) | at least 4.10 | 4.391 | 4.296 | 4.300 | `osc`, extracted pair and bank | met |
| band overlap (% of step) | at least 20 | 187 | 139 | 237 | `osc`, extracted pair and bank | met |
| divider range (runs that miss 1/32) | 0 | 0 | 0 | 0 | `osc`, extracted pair and bank | met |
| tap skew, 8 mismatch samples (ps) | at most 8 at ss_hot | 1.79 to 5.09 | 1.55 to 4.87 | 1.43 to 4.64 | `taps`, extracted pair and bank | met |
| tap skew without mismatch (ps) | at most 1.5 (own row) | 0.32 | 0.45 | 0.45 | `taps_nominal`, extracted pair and bank | met |
| tap duty, 8 mismatch samples (%) | 45 to 55 | 50.05 to 51.13 | 49.47 to 51.75 | 50.12 to 50.94 | `taps`, extracted pair and bank | met |
| spines toggling at ss, 1.14 V, -40 °C, wcs, 8 mismatch samples | 8 (own row) |  | 8 in every sample |  | `taps` at ss_hot moved to -40 °C, extracted pair and bank | met |
| least spine peak, 8 mismatch samples (% of vdd) | at least 97 at ss_hot and at -40 °C (own rows) | 103.5 | 97.76; 99.10 at -40 °C | 103.5 | `taps`, extracted pair and bank | met |
| least tail saturation margin, 8 mismatch samples (mV) | at least 50 at ss_hot and at -40 °C (own rows) | 168 | 68.2; 101.1 at -40 °C | 261 | `taps`, extracted pair and bank | met |
| tap swing (share of node 0) | at least 0.5 | 0.69 | 0.65 | 0.76 | `taps`, extracted pair and bank | met |
| oscillator and recoverers (mW) | stretch, at most 10 at tt | 14.6 | 12.1 | 17.7 | `taps`, extracted pair and bank | stretch missed |
| hold level settling (us) | at most 1.0 (own row) | 0.537 | 0.745 | 0.384 | `hold`, schematic | met |
| lock from reset (us) | at most 20 | 13.99 | 13.99 | 15.37 | `model`, RTL around the model | met |
| loop bandwidth (MHz) | 1.5 to 3.0 | 2.23 | 2.22 | 2.52 | `model`, model | met |
| phase margin (deg) | at least 55 | 70.7 | 70.0 | 70.6 | `model`, model | met |
| least bandwidth over the lock points and control windows (MHz) | at least 1.5 (own row) | 1.42 | 1.09 | 1.86 | `model`, model on the bench's own five-point tuning curves | pending: tt, ss_hot |
| largest bandwidth over the lock points and control windows (MHz) | at most 3.0 (own row) | 2.70 | 2.34 | 2.84 | `model`, model on the bench's own five-point tuning curves | met |
| least phase margin over the lock points and control windows (deg) | at least 55 (own row) | 69.3 | 69.3 | 69.9 | `model`, model on the bench's own five-point tuning curves | met |
| reference spur (dBc) | at most -40 | -65.6 | -62.8 | -68.9 | `model`, pump ripple on the schematic with the model's gain | met |
| lock error, both start signs (ps) | at most 40 (own row) | 17.4 | 15.7 | 18.3 | `model`, model | met |
| jitter, 10 kHz to 62.5 MHz (ps rms) | at most 1.5 (stretch 1.2) | 0.467 | 0.620 | 0.417 | `model`, estimate from the impulse sensitivity and `.noise` on the schematic, extracted pair and bank | met |
| start error (ps) | at least 150 | 185.4 | 185.6 | 185.3 | `loop`, ten cycles of the whole core, extracted pair and bank | met |
| lock error, last 8 of 55 cycles (ps) | at most 40 | 22.7 | 14.6 | 26.1 | `loop`, settling run with the fitted oscillator and dividers, PFD, pump, filter and bias on the schematic | met |
| slipped cycles, last 10 | 0 | 0 | 0 | 0 | `loop`, ten cycles of the whole core, extracted pair and bank | met |
| correction over ten cycles, against the model | 0.5 to 2.0 | 1.05 | 1.03 | 1.07 | `loop`, ten cycles of the whole core, extracted pair and bank against the model | met |
| step response against the model (% of step) | at most 20 | 7.0 | 8.3 | 7.3 | `loop`, ten cycles of the whole core against the model, extracted pair and bank | met |
| total power of the core (mW) | at most 30 at tt | 32.4 | 26.5 | 37.7 | `loop`, whole core on transistors over ten cycles, extracted pair and bank | pending: tt |
| logic power in `LOCKED`, typical Liberty (mW) | at most 2.5 (own row) | 1.813 |  |  | `flow`, routed block on Icarus with the kit's cell models, OpenSTA at 1.20 V and 25 °C | met |
| logic bench failures, cases | 0 failures, at least 6 cases | 0 of 25 |  |  | `logic`, RTL around the model | met |
| unknown outputs after reset | 0 | 0 |  |  | `reset`, RTL | met |
| drift after calibration, least margin (%) | at least 0 (own row) | 1.054 | 0.686 | 0.391 | `drift`, extracted pair and bank | met |
| detailed-route violations | 0 | 0 |  |  | `flow`, routed block | met |
| setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.955 |  |  | `flow`, routed block | met |
| hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.123 |  |  | `flow`, routed block | met |
| pair's negative conductance (mS) | at least 8 | 14.2 | 9.4 | 22.0 | `pair` in `signoff/xcpair.toml`, extracted | met |
| bank's Q with every bit on | at least 15 | 26.7 | 17.8 | 35.0 | `bank` in `signoff/capbank.toml`, extracted | met |

The `loop` bench takes the specification's two-run form at every corner, tt included, because the whole 55-cycle loop on transistors takes 37 to 44 CPU-minutes a corner on the slower host kind. A settling run of 55 cycles with a behavioural oscillator and divider fitted to that corner's block runs (PFD, pump, filter, bias and the varactor's control pin on transistors) gives the lock error. Ten reference cycles of the whole core on transistors, started with the same phase error, give the start error, the slip count, the correction, the step comparison and the total power. The bench prints each group of figures under the name of its run. `make loop-whole` runs the whole loop on transistors at every corner, outside CI, from the same start table. On this revision it ends at 6.9, 2.7 and 7.8 ps over the last 8 of 55 cycles at tt, ss_hot and ff_cold, with no slip and step errors of 7.7, 11.0 and 7.3% against the model over 55 cycles, where the two-run form gives 22.7, 14.6 and 26.1 ps, and its whole-core runs took 20.4, 17.7 and 21.2 CPU-minutes on the faster host kind (the three corners side by side). The same runs give the PFD and pump's static offset at the loop's own edges, -0.95, -0.83 and +0.07 ps. `make loop-opposite` runs the whole loop at ss_hot from a start error of the other sign. On an earlier revision, whose start came from three settling runs, it ended at 33.2 ps with no slip from a -181 ps start, against 21.3 ps from the model on the same start, and it was not run again on this revision.

The jitter is a model estimate: the oscillator's impulse sensitivity from charge kicks in one transient, device noise from `.noise` at 32 bias points of the cycle with each of the pair's devices weighed on its own, the varactor's gate bias as noise at the control input, and the reference at -150 dBc/Hz, each shaped by the loop model's transfer functions. The datasheet gives the budget by source. The drift case keeps the band that the search chooses at -40 °C and runs it at 125 °C, and the reverse, at 1.14 and 1.26 V. The `flow` bench takes `tline_ctrl` through the kit's stock OpenROAD flow with the slow and fast Liberty, a 5% derate and the two clocks asynchronous. It then runs the routed netlist on Icarus with the kit's cell models (`flow/locked_tb.v`), from reset through the search to `LOCKED`, with the oscillator divided by 32 and pulled onto the reference once `hold` falls. The activity of 2048 reference cycles inside `LOCKED` gives the logic's power at the kit's typical Liberty (1.20 V, 25 °C) in OpenSTA. The bench fails when fewer than 98% of the pins take their activity from that window, and when a slip of two divided edges in a second run does not clear `lock`.

The whole core's power at tt is not met and stands in `signoff/pending` with its figure and three recorded attempts. The logic adds 1.81 mW in `LOCKED` at the typical Liberty (`flow` bench, `logic_power_mw`), which the `loop` bench's core deck leaves out, so the whole IP draws 34.2 mW at tt. The pump runs at 104 uA at tt (mirror ratio 10) into a 10 kohm, 82 pF and 1.2 pF filter, scaled for a low pump and resistor noise and for a second varactor pin. The bandwidth stays within 1.5 to 3.0 MHz at every lock point that the search chooses and at the top of every control window, but falls to 1.42 and 1.09 MHz at the window's low end at tt and ss_hot, where the varactor's gain is lowest, so `bandwidth_low` stands in `signoff/pending`. The datasheet's loop design section gives every point.

### Tap path

Each recoverer is a differential pair with a current-mirror load and one self-biased slicer inverter, and each buffer is a self-biased pre-driver and the spine driver, so the path from the tap to its spine holds the pair and three inverters. Every inverter before the spine driver is AC-coupled and held at its own trip point, so no fixed threshold meets a slow edge. The path's latency from the tap's line crossing to its spine is 161, 200 and 126 ps at tt, ss_hot and ff_cold (`taps` bench, no mismatch), against 353 ps at ss_hot for the path that it replaces, because the kit draws each device's length offset once per instance and the delay spread follows the latency (design review, finding 39).

You set each tap position's input network on its instance in `spice/tline_osc.sp`, as in the table below. The strong taps near node 0 get a longer series resistor and a smaller coupling cap, which delays them by as much as the third harmonic advances the weak taps. Nothing is trimmed.

| tap nodes | `rin_l` (rppd, 1 um wide) | `cin_w` (cap_cmim side) |
|---|---|---|
| 1 and 15 | 7 um | 5 um |
| 2 and 14 | 6 um | 5.5 um |
| 3 and 13 | 5 um | 6.5 um |
| 4 and 12 | 4 um | 7 um |

The couplings' gate bias (0.86 vdd) carries a 0.38 pF bypass, which keeps the line's start-up step off the pairs' gates, so the ring's frequency settles within the `osc` and `drift` benches' windows. Each recoverer's tail is 26 units of 8/0.5 um, and the bias block's `vbn` diode is built of the same unit. The tail reference is a diode's voltage forced over an rppd, which gives each unit 23.5 to 26.4 uA over the corners and crossings (bias bench, schematic, 2/0.5 um unit) where the constant-gm core gave 0.6 of its tt current at slow and cold. The 8/0.5 um unit saturates at 0.181 V at ss_hot against 0.255 V for a 2/0.5 um unit, and with a 10 um pair, a 20 um mirror and the 0.86 vdd gate bias every tail keeps at least 68 mV of saturation margin at ss_hot.

`make taps-draws` runs the `taps` bench at ss_hot on two more mismatch draws (`--seed 5` and `--seed 6`, 8 samples each, with their 8 samples at -40 °C), outside CI. On this revision they give 2.07 to 6.65 ps of skew, 49.13 to 52.84% duty, a least spine peak of 97.20% at ss_hot (97.80% at -40 °C) and a least tail margin of 64.1 mV (94.7 mV at -40 °C), so every row holds on both draws. The spine peak of 97.20% (seed 6, sample 3) is the thinnest margin. On the `recoverer_taps` block bench at ss_hot (one tap path at 25 uA a unit, 80 mismatch seeds, scratch decks at `reltol=1e-4`, before the couplings' bypass was added) the path's delay sigma is 1.20 ps at a weak tap's drive (0.62 V) and 1.12 ps at a strong tap's (0.98 V). The skew budget's 1.4 ps a path is met, and the two interlocked rings' 1.2 ps only at its limit. Without mismatch the `taps_nominal` bench gives 0.45 ps of skew at ss, 1.14 V, -40 °C with wcs passives and 0.90 ps at ff, 1.14 V, 125 °C with bcs passives (`signoff sim` of this revision with `--at`, outside CI).

The core draws 32.4 mW at tt in lock (`loop` bench), against 34.7 mW before this tap path and bias and 32.1 mW before the pump current was raised. The datasheet gives its power by group, each group measured on its own supply pin. The spines alone take 7.1 mW. The spine driver that keeps every spine's peak at 97% of vdd at ss_hot and the tail that keeps the spine's low level at slow and cold set most of the rest, and every cut tried lost one of them (design failures, Clock recoverer).

`tline_pll` (`spice/tline_pll.sp`) is the whole IP: `tline_core` and the logic's routed netlist of kit cells, which Yosys writes to SPICE. `make pll` runs it on transistors at tt from reset release, outside CI. On an earlier revision `make pll PLL_CYCLES=10` (the flow's routed netlist of 1309 cells then, tt, every analog leaf schematic, the pair and bank too) was read at 84 ns of its 88 ns while it still ran, after about 100 CPU-minutes: the logic holds code 8 and `hold` from reset release, releases the divider and the bias 3.07 reference cycles after the first reference edge, and its Gray counter reads 6, the same as the `fb` edges counted in SPICE, at every reading. Register reads through `reg_rdata` give 0x00 in `RESET`, 0x04 (`SETTLE`) in `status`, 0x03 in `ctrl` after a write through the port, and 0x08 in `band`. All eight taps swing rail to rail 77 times in the last 20 ns (3.85 GHz), and the whole IP draws 34.9 mW there. `SETTLE` lasts 128 reference cycles, so the search, the pick and lock are not reached on transistors; the logic bench covers them on the RTL.

Each block's shortest bench also runs at four crossings, outside CI: slow and cold, fast and hot at 1.14 V, ff with wcs passives and ss with bcs passives (`make crossings`, the Crossings page). The target ran once, on the revision before the CI cuts, the tap path's redesign, the bias block's tail reference and the pump and filter rescale, and has not been run since, except its divider runs at slow and cold, which ran once more on a revision still before the tap path's redesign (every run counted 32, 11.4 CPU-minutes). On that revision every block worked at every crossing: the ring started with a least loop gain of 1.92, every spine toggled with 49.9 to 52.4% duty, the divider counted every band from 3.26 to 4.48 GHz, and the hold level settled within 0.64 us (extracted pair and bank, other leaves schematic). Three cases missed there and stand in `signoff/pending`: the pair's negative conductance at slow and cold (5.68 mS against 8), the static phase offset with slow transistors (13.4 to 13.6 ps against the 10 ps budgeted), and the `taps` bench's own settling check at ff with wcs passives. The target took 65 CPU-minutes then. This revision's nominal skew at slow and cold and at fast and hot is given under Tap path above.

`signoff/tline.toml` plants four faults in copies of the project, and `signoff/capbank.toml` a fifth: a lock check one count too loose (caught by `logic_bench`), each unit of the loop filter resistor drawn at a tenth of its length (`loop_bandwidth`, 0.79 to 1.05 MHz), the `vmid` follower's tail left at one unit (`hold_settling`, no settling time within the run, so the row fails as unmeasured), the varactor drawn with 16 fingers a side in place of 33 (`loop_bandwidth`, 0.94 to 1.11 MHz on the `model` bench's own oscillator runs), and a missing via stack in the bank's layout (LVS). In the clean-clone run each was caught. The filter and varactor faults rerun the whole `model` bench at three corners. The static offset run is made only under `make loop-whole`.

CPU time of each bench, as the benches printed it in the clean-clone `.ci/run` of this revision with an empty HOME, on an 8-core host (`nproc` 8) of the faster of the two kinds seen here. CI runs two ngspice runs at a time inside each bench on eight cores (`TLINE_WORKERS`, one for every four cores), because signoff reruns each planted fault's bench on its corners two at a time and one run a bench left most cores idle there.

| bench | tt | ss_hot | ff_cold | in all | runs at one corner |
|---|---|---|---|---|---|
| `osc` | 4.66 | 4.57 | 4.69 | 13.9 | 44 tuning runs of 4.5 ns (2 ns start, 2.5 ns window) and 4 with the divider chain on clk0, preset a few edges before a divided edge (one divided period after the first), 4.5 ps |
| `loop` | 5.85 | 5.49 | 6.52 | 17.9 | the lock band at five controls (6 runs with one again), divider, PFD, pump, filter and hold, ten cycles of the whole core and the 55-cycle settling run at 30 ps |
| `model` | 3.77 | 3.69 | 4.53 | 12.0 | 20 to 24 band runs (the search's bands, five-point curves of the three chosen bands, the runs made again), divider, PFD, pump, hold, 9 filter runs, both impulse-sensitivity runs, the `.noise` decks and 6 to 9 lock runs of the logic |
| `drift` | 3.28 | 3.41 | 3.55 | 10.2 | 37 to 43 runs of 3.75 ns at 50 steps a cycle, a few again from a 4 ns start, and one check of the step table at 100 |
| `taps` | 0.09 to 0.18 a run | | | 4.2 | 35 runs of a 2 ns window after a 4.5 to 8.5 ns start, 4.8 ps: 8 mismatch samples at each corner and at ss_hot moved to -40 °C, and one without mismatch at each corner |
| `taps_nominal` | 0.10 | 0.13 | 0.11 | 0.3 | the `taps` deck without mismatch |
| `flow` | | | | 2.9 | the stock flow on one core, and the routed netlist into `LOCKED` on Icarus for the logic's power |
| `logic`, `reset` | | | | 0.7 | |
| planted faults | | | | 35.9 | the `model` bench at three corners under `filter_resistor_short` (15.3) and under `varactor_fewer_fingers` (19.7, whose band runs start off the gate level table and run again), and the `logic` bench (0.9) |
| all benches | | | | 98.0 | |

The whole `.ci/run` took 18 min 49 s of wall time and 103 CPU-minutes of user time: 10 min 52 s for the specification's benches and 7 min 30 s for the four planted faults of `tline`. Two more clean-clone runs gave the same verdicts and figures: one of an earlier revision with the same code printed 97.8 CPU-minutes in 18 min 18 s, and one of the last code change (the jitter estimate's centred terms computed once, no figure moved) printed 103.1 in 19 min 11 s, so the host's speed moved the CPU minutes by about 5% between runs. It ended SIGNOFF OPEN for `tline` (37 of 39 rows of the specification and the project met, `total_power` and `bandwidth_low` listed, the four planted faults caught) and SIGNOFF PASS for `capbank` (its planted fault caught) and `xcpair`, exit 0. The revision before printed 47.9 CPU-minutes in 8 min 7 s on this host kind, with the `model` bench at 0.4 and its one planted fault at 0.3 CPU-minutes, because it took the oscillator, the divider, the PFD, the hold figures and the impulse sensitivity from committed tables. The `model` bench's own runs cost 11.6 CPU-minutes more in the specification's run and 34.7 more under the two planted faults that rerun it, 46 of the 50 CPU-minutes that CI grew by. Hosts of this kind differ by about 3× in speed (the revision before printed 104.8 to 128.5 CPU-minutes on the slower kind), so this revision is expected near 215 to 265 CPU-minutes and 40 to 50 minutes of wall time on the slower kind, and the CI budget stays open in `signoff/pending`. No bench takes more than 7.0 CPU-minutes at one corner here. The `hold` bench and the pair's and bank's benches are plain decks and print no CPU time.

![Tuning curves at tt](doc/img/tuning_tt.png)

![Lock at tt](doc/img/lock_tt.png)

![Phase noise by source at ss_hot](doc/img/phase_noise.png)

The tuning curves are from the `osc` bench at tt and the phase noise by source is the `model` bench's estimate at ss_hot, the worst corner, both from the clean-clone CI run of this revision, and the lock transient is the whole loop at tt from `make loop-whole` on this revision, all with the extracted pair and bank; `doc/plots.py` draws them.

### Drawn blocks

The cross-coupled pair and the bank are drawn in Magic, each by one short Tcl script in `layout/`, and every bench of `signoff/tline.toml` simulates their extracted netlists. Magic extracts each finger of a drawn transistor and each MIM unit as its own device, 44 in the pair and 76 in the bank. `make extracted` takes Magic's extraction through `signoff extract` and `layout/join_fingers.py` joins the fingers of one model and size between the same nets into one device with `m` (4 in the pair, 28 in the bank), with the fingers' mean diffusion areas and perimeters and every capacitance kept. `signoff/tline.toml` names these joined netlists as the cells' own extraction (`extracted`), and signoff matches them against the schematics. A drift bench run at tt, 125 °C and 1.14 V took 12.1 CPU-seconds with Magic's netlists and 7.8 with the joined ones, and its frequency moved by 0.005 ppm. The kit's mismatch model scales a device's threshold spread by its area times `m`, so a joined device keeps the spread of its fingers taken together, while its 4 nm width offset is drawn once for all its fingers. The joined pair and bank draw fewer random values, so every mismatch sample of the `taps` bench is a new draw. Each block has its own configuration (`signoff/xcpair.toml`, `signoff/capbank.toml`) that checks DRC, LVS and the block's own row on Magic's extracted netlist. `signoff/capbank.toml` also plants a missing via stack in a copy of the bank's script, which LVS must catch. The datasheet gives their areas, rows and plots.

### Settled starts

The `osc` bench starts every run with the varactor's gates at their settled charge, so it reads each frequency 2 ns after the start over a 2.5 ns window instead of waiting the gates' 30 ns time constant. Every tuning run takes a 4.5 ps step, 50 steps a cycle up to 4.44 GHz, and the bench fails a run with fewer. The divider chain rides on the four runs at codes 0 and 15 at both control ends, so no point is run twice. The chain is counted over one divided period, because every divided rising edge leaves the ripple chain in the same state. Each divider run therefore starts the chain preset a few tap edges before a divided edge, with `.ic` on the TSPC stages' nodes and each flip-flop's master and slave and the reset held off: two edges before everywhere but at ss_hot, code 0, where the first stage misses tap edges until about 1.9 ns and the preset is five edges before. Only divided edges after clk0's first rise are counted, so each counted edge is one the chain made itself, and the run ends one divided period after the corner's measured first divided edge with the ring at 3.9 GHz at code 0 and 3.3 GHz at code 15, and fails when its own ring runs slower. A run with fewer than two divided edges, or with a count other than exactly 32, fails. The start levels of the two gates for each corner, code and control come from `python/tline/gate_levels.json`, which `benches/make_gate_levels.py` writes from an `osc` run's `gates.json`. Each run checks its own settling, and the bench fails if any run misses either bound:

| figure | bound | meaning |
|---|---|---|
| `settle_drift_ppm` | 16.7 ppm | frequency change between the window's halves, worst run (20 ppm over a 3 ns window, scaled to the halves' spacing) |
| `settle_gate_offset_mv` | 1.0 mV | mean of a gate minus the mean of its bias node, worst gate of any run |

When a circuit or corner change moves the gates' settled level, the bench fails on `settle_gate_offset_mv`. Run `benches/make_gate_levels.py` on that run's output folder, then run the bench again. The bench also writes `bands.json` (codes, controls and frequencies) into its run folder. `tests/cases/make_corners.py` copies it into `tests/cases/bands_CORNER.json`, with the model bench's loop parameters (`parameters.json`) into `tests/cases/loop_CORNER.json`, as the logic bench's cases. No bench reads them.

The `taps` bench measures over a 2 ns window at a 4.8 ps step (50 steps a cycle up to 4.17 GHz), from 4.5 ns at tt and ff_cold, 6.5 ns at ss_hot and 8.5 ns at ss_hot moved to -40 °C, and from 9 ns at any other condition. At those four conditions a 60 uS conductance beside each self-biased stage's feedback resistor (the recoverer's slicer and the buffer's pre-driver) speeds its settling while the ring starts. It is held to 3 ns and ramped out by 4.5 ns, so it carries no current in the window. Each start is the earliest on a 0.5 ns grid at which every mismatch sample's worst offset reads at most 1.5 mV, three quarters of the bound. It first counts the spines that swing from 10% to 90% of vdd on every ring cycle of the window (`toggling_taps`), and when one is dead it prints that count, the frequency from node 0, the swing and the power, and leaves skew, duty and settling unprinted so that their rows fail. Otherwise it checks that the recoverers' input couplings and the self-biased stages have settled there (`settle_coupling_mv`, `settle_slicer_mv`, at most 2 mV across each feed resistor) and that no tap's delay from clk0 moves by more than 0.25 ps between the window's halves (`settle_edge_drift_ps`). It also prints the least peak of any spine (`spine_peak_min_pct`), the least saturation margin of the recoverers' tails (`tail_margin_mv`, the tail's drain voltage less the PSP model's own `vdss`, over whole ring cycles), the mean latency from each tap's line crossing to its spine (`latency_ps`) and the power of each supply group. Run as `python3 benches/taps.py nominal` (the `taps_nominal` bench, which signoff runs without mismatch) it prints the skew as `skew_nominal_ps`. A settled start of the tap path from a table was tried and does not settle (design failures, CI time).

The `drift` bench runs 3.75 ns tuning runs (2 ns start, 1.75 ns window, drift between the halves at most 11.7 ppm, the osc bench's drift rate) at 4.5 ps at -40 and 125 °C and at 1.14 and 1.26 V, on the bands about the preset band until they bracket the targets, and on the tuning ends of the first and last band that the search keeps. Each run's frequency is corrected for the 50-step integration error by its own factor from `python/tline/drift_steps.json`, which `make drift-steps` writes from every key of the bench run at 4.5 and 2.25 ps (about 20 CPU-minutes a corner, outside CI). The bench fails, naming that target, when a key it runs has no factor. It also runs the key with the largest step error (-40 °C, 1.26 V, low control, fastest band) at 2.25 ps, and that run's factor must agree with the table's within a tenth of the spread of the table's step errors at that temperature, supply and control (`drift_check_change_pct`), so a stale table fails. Rerun `make drift-steps` after any change to the oscillator, its bias, the gate shifts or the bench's keys. The logic bench's drift cases (`tests/cases/drift_*.json`) come from `make drift-sweep` on a revision before the step table, whose one factor a temperature, supply and control reads some bands 0.1 to 0.5% off their own factor, against the cases' 0.49% inset, and they were not made again.

The `model` and `loop` benches share one script, `benches/loop.py`, and each makes its own block runs at its own corner: the oscillator alone at 100 steps a cycle, the pump's currents over the control range, the PFD and pump at zero phase error, the control pin's admittance, the divider chain's delay (from one run, traced back through the chain's nodes to the clock edge that set off the divided edge) and the hold level's settling. Each band that sets a gain is run at five controls (0.30 V, vdd - 0.30 V, mid control and the quarter points between), and the gain at any control comes from the parabola through the three controls nearest it, because the varactor tunes along an S. A band run whose gates start more than 1 mV off their settled level runs again from the levels that it showed, at most twice. The `loop` bench runs the preset band, the band nearest 4.00 GHz at mid control (`python/tline/presets.py`), and fails when that band does not reach 4.00 GHz inside the window. The `model` bench starts from the same band and from code 8, where the search starts, and then runs the logic around the model at 121.875, 125 and 128.125 MHz on the bands it has measured, with the codes between them estimated. After each round it measures every code that the runs reached, at three controls for a code taken away from the hold level and at the hold level alone for a code that the search only compared there, until a round takes every frequency from a measurement (two or three rounds). The band chosen at 125 MHz is its lock band, at whose lock point it runs the impulse sensitivity and the `.noise` decks. It prints the bandwidth and phase margin at the three lock points and at the five controls of each chosen band (`bandwidth_low_mhz`, `bandwidth_high_mhz`, `phase_margin_low_deg`), each with the gain, the pump currents and the control pin's capacitance at its control. The planted faults that rerun the `model` bench therefore see the oscillator. With `make loop-whole` the loop bench also measures the PFD and pump's static offset at the loop's own edges (`static_offset_ps`), which no row needs, so CI leaves it out. The whole core then starts from `python/tline/core_starts.json`, which holds for each corner the control preset, the filter's extra charge for the varactor's draw as the ring starts, the gates' shift from the gate level table and the first divided edge after the divider's release at 2.5 ns. As the ring starts, the varactor draws charge from vctrl (its even-order currents add there, and vctrl carries about 50 mV of second harmonic), and in the core vctrl is a filter node, so its fall would pull the varactor's gates off the charge that the oscillator-alone table gives them (design review S4). The table's filter charge and gate shift cancel both. Each loop run measures its own start from 2.5 to 5.5 ns and fails when it misses a bound, and it writes the start it would ask for next into `core_start.json` in its run folder. The reference then starts 185 ps ahead of the table's first divided edge, and the ten-cycle run ends just after the control that the correction reads last.

| start figure | bound |
|---|---|
| ring frequency on node 0 | within 0.5 MHz of 4.000 GHz |
| frequency change between the window's halves | 20 ppm |
| voltage across the filter resistor | 1 mV |
| each varactor gate against its bias node | 1 mV |
| first divided edge against the table | 10 ps |

When a circuit change moves the start, run the bench at that corner with `TLINE_CORE_START=1`, which runs the start alone (9.5 ns), then `benches/make_core_starts.py` on that run's folder, and repeat until the start passes (two to five passes).

## Use

Build every netlist and run the tests:

```
make test
```

Run the loop bench at typical, then the whole loop on transistors at every corner, and redraw the lock plot from the typical run:

```
make loop CORNER=tt
make loop-whole
python3 doc/plots.py --loop-data build/loop-whole/tt/spec/loop/tt/loop_55/loop.txt
```

`make osc`, `make taps`, `make model`, `make loop`, `make drift` and `make hold` run one bench at one corner (`CORNER=tt`, `ss_hot` or `ff_cold`) through `signoff sim`. `make logic` and `make reset` run the logic's cocotb bench and its reset test. `make flow` takes `tline_ctrl` through the stock OpenROAD flow in about 5 minutes on one core and leaves the routed and synthesised netlists in `build/flow/`. Outside CI, `make loop-whole` runs the whole loop on transistors at every corner, `make loop-opposite` the whole loop at ss_hot from a negative start error, `make drift-sweep` the drift case with every band's tuning ends, `make drift-steps` the drift bench's step table, `make crossings` every block's shortest bench at the four crossings, and `make pll` the whole IP from reset release (after `make flow`; `PLL_CYCLES` sets the length). `make block BLOCK=NAME CORNER=tt` runs one block bench from `benches/blocks/`. `make layouts` draws every block that has a script in `layout/` into `build/layout/`, `make extracted` writes their joined netlists into `build/extracted/`, and `make test` does both before the tests. `signoff run signoff/xcpair.toml` and `signoff run signoff/capbank.toml` sign off the drawn pair and bank (DRC, LVS and each block's own row on its extracted netlist). `make signoff` runs the whole sign-off, as CI does.

The logic benches need Icarus Verilog 13 and cocotb (`python3 -m pip install cocotb`), which `.ci/run` installs.

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, xschem, Magic, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, OpenSTA (`sta`), and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/tline.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. What is not met yet stands in `signoff/pending` with its best figure and reason, and CI prints that list.

## Files

| path | contents |
|---|---|
| `xschem/` | leaf schematics |
| `layout/` | Magic scripts of the drawn blocks, the layout plot script |
| `rtl/` | the control logic `tline_ctrl` |
| `flow/` | the stock OpenROAD flow's settings, constraints and driver for `tline_ctrl` |
| `spice/` | hand-written levels: the ring, the oscillator with its taps, the analog core, the whole IP `tline_pll`, behavioural stand-ins |
| `benches/` | the `osc`, `drift`, `taps`, `model`, `loop` and `hold` benches, the jitter decks, the pair's and bank's own benches, the `logic` and `reset` benches, the whole IP's run, the crossings, block benches, corner headers |
| `python/tline/` | the sampled loop model, block and waveform measurements, the bench runner |
| `tests/` | tests of the model and the measurements; `tests/cases/` holds the corners' bands, loop parameters and drift cases for the logic bench, a flow report and a locked-power run; `tests/faults/` the planted faults |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | datasheet, design review, design failures, plots |
