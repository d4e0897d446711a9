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

Every figure below names its run and kind. Transistor figures come from ngspice with the kit's models, on the xschem netlists of every leaf but the cross-coupled pair and the bank, whose netlists Magic extracts from their drawn layouts ("extracted pair and bank" below). Model figures come from the sampled z-domain loop model, whose parameters the `model` bench measures on the same netlists at the same corner. Each figure is from single-bench runs of this revision (`signoff sim signoff/tline.toml BENCH --corner CORNER`), which the clean-clone `.ci/run` repeats.

| row | limit | tt | ss_hot | ff_cold | run, kind | status |
|---|---|---|---|---|---|---|
| band low edge (GHz) | at most 3.90 | 3.454 | 3.407 | 3.432 | `osc`, extracted pair and bank | met |
| band high edge (GHz) | at least 4.10 | 4.402 | 4.305 | 4.301 | `osc`, extracted pair and bank | met |
| band overlap (% of step) | at least 20 | 186 | 139 | 243 | `osc`, extracted pair and bank | met |
| divider range (runs that miss 1/32) | 0 | 0 | 0 | 0 | `osc`, extracted pair and bank | met |
| tap skew, 8 mismatch samples (ps) | at most 8 at ss_hot | | 4.98 to 11.83 | | `taps`, extracted pair and bank | pending |
| tap duty, 8 mismatch samples (%) | 45 to 55 | 48.8 to 52.4 | 46.4 to 54.3 | 49.1 to 51.6 | `taps`, extracted pair and bank | met |
| spines toggling at ss, 1.14 V, -40 °C, wcs | 8 (own row) | | 8 | | `taps` at ss_hot moved to -40 °C, extracted pair and bank | met |
| tap swing (share of node 0) | at least 0.5 | 0.69 | 0.64 | 0.73 | `taps`, extracted pair and bank | met |
| oscillator and recoverers (mW) | stretch, at most 10 at tt | 17.0 | 13.9 | 20.5 | `taps`, extracted pair and bank | stretch missed |
| hold level settling (us) | at most 1.0 (own row) | 0.334 | 0.312 | 0.286 | `hold`, schematic | met |
| lock from reset (us) | at most 20 | 13.99 | 13.99 | 15.37 | `model`, RTL around the model | met |
| loop bandwidth (MHz) | 1.5 to 3.0 | 1.78 | 1.77 | 2.00 | `model`, model | met |
| phase margin (deg) | at least 55 | 64.2 | 63.4 | 63.9 | `model`, model | met |
| reference spur (dBc) | at most -40 | -72.3 | -69.4 | -74.8 | `model`, pump ripple on the schematic with the model's gain | met |
| lock error, both start signs (ps) | at most 40 (own row) | 24.4 | 23.7 | 26.1 | `model`, model | met |
| jitter, 10 kHz to 62.5 MHz (ps rms) | at most 1.5 (stretch 1.2) | 0.541 | 0.716 | 0.498 | `model`, estimate from the impulse sensitivity and `.noise` on the schematic, extracted pair and bank | met |
| start error (ps) | at least 150 | 194.1 | 188.8 | 194.7 | `loop`, extracted pair and bank | met |
| lock error, last 8 of 55 cycles (ps) | at most 40 | 9.0 | 23.2 | 37.3 | `loop`: tt whole loop; ss_hot and ff_cold fitted-oscillator settling run | met |
| slipped cycles, last 10 | 0 | 0 | 0 | 0 | `loop`, extracted pair and bank | met |
| correction over ten cycles, against the model | 0.5 to 2.0 | 1.03 | 1.04 | 1.20 | `loop`, extracted pair and bank against the model | met |
| step response against the model (% of step) | at most 20 | 8.5 (55 cycles) | 1.6 (10 cycles) | 4.4 (10 cycles) | `loop`, extracted pair and bank against the model | met |
| total power (mW) | at most 30 at tt | 34.7 | 28.5 | 40.3 | `loop`, extracted pair and bank | pending: tt |
| logic bench failures, cases | 0 failures, at least 6 cases | 0 of 25 | | | `logic`, RTL around the model | met |
| unknown outputs after reset | 0 | 0 | | | `reset`, RTL | met |
| drift after calibration, least margin (%) | at least 0 (own row) | 0.751 | 0.333 | 0.443 | `drift`, extracted pair and bank | met |
| detailed-route violations | 0 | 0 | | | `flow`, routed block | met |
| setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 1.182 | | | `flow`, routed block | met |
| hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.121 | | | `flow`, routed block | met |
| pair's negative conductance (mS) | at least 8 | 14.2 | 9.4 | 22.0 | `pair` in `signoff/xcpair.toml`, extracted | met |
| bank's Q with every bit on | at least 15 | 26.7 | 17.8 | 35.0 | `bank` in `signoff/capbank.toml`, extracted | met |

In CI the whole loop runs on transistors at tt only. At ss_hot and ff_cold the `loop` bench takes the specification's two-run form: a settling run of 55 cycles with a behavioural oscillator and divider fitted to that corner's block runs (PFD, pump, filter, bias and the varactor's control pin on transistors), which gives the lock error, and ten reference cycles of the whole core on transistors, started with the same phase error, which give the start error, the slip count, the correction and the step comparison. `make loop-whole` runs the whole loop on transistors at every corner. On this revision it ends at 9.0, 17.1 and 40.3 ps at tt, ss_hot and ff_cold (step errors 8.5, 3.7 and 16.3%), so the whole loop at ff_cold misses the 40 ps bound by 0.3 ps, and that figure stands in `signoff/pending`. `make loop-opposite` runs the whole loop at ss_hot from a start error of the other sign (-181 ps): it ends at 33.2 ps with no slip, against 21.3 ps from the model on the same start.

The jitter is a model estimate: the oscillator's impulse sensitivity from charge kicks in one transient, device noise from `.noise` at the cycle's bias points, the reference at -150 dBc/Hz, each shaped by the loop model's transfer functions. The datasheet gives the budget by source. The drift case keeps the band that the search chooses at -40 °C and runs it at 125 °C, and the reverse, at 1.14 and 1.26 V. The `flow` bench takes `tline_ctrl` through the kit's stock OpenROAD flow with the slow and fast Liberty, a 5% derate and the two clocks asynchronous.

The tap skew over mismatch at ss_hot and the whole core's power at tt are not met and stand in `signoff/pending` with their figures. The logic adds about 2.5 mW to the power (`flow` bench), which the `loop` bench's core deck leaves out.

`tline_pll` (`spice/tline_pll.sp`) is the whole IP: `tline_core` and the logic's routed netlist of kit cells, which Yosys writes to SPICE. `make pll` runs it on transistors at tt from reset release, outside CI. On this revision `make pll PLL_CYCLES=10` (the flow's routed netlist of 1309 cells, tt, every analog leaf schematic, the pair and bank too) was read at 84 ns of its 88 ns while it still ran, after about 100 CPU-minutes: the logic holds code 8 and `hold` from reset release, releases the divider and the bias 3.07 reference cycles after the first reference edge, and its Gray counter reads 6, the same as the `fb` edges counted in SPICE, at every reading. Register reads through `reg_rdata` give 0x00 in `RESET`, 0x04 (`SETTLE`) in `status`, 0x03 in `ctrl` after a write through the port, and 0x08 in `band`. All eight taps swing rail to rail 77 times in the last 20 ns (3.85 GHz), and the whole IP draws 34.9 mW there. `SETTLE` lasts 128 reference cycles, so the search, the pick and lock are not reached on transistors; the logic bench covers them on the RTL.

Each block's shortest bench also runs at four crossings, outside CI: slow and cold, fast and hot at 1.14 V, ff with wcs passives and ss with bcs passives (`make crossings`, `doc/crossings.rst`). On this revision every block works at every crossing: the ring starts with a least loop gain of 1.92, every spine toggles with 49.9 to 52.4% duty, the divider counts every band from 3.26 to 4.48 GHz, and the hold level settles within 0.64 us (extracted pair and bank, other leaves schematic). Three cases miss and stand in `signoff/pending`: the pair's negative conductance at slow and cold (5.68 mS against 8), the static phase offset with slow transistors (13.4 to 13.6 ps against the 10 ps budgeted), and the `taps` bench's own settling check at ff with wcs passives. The target takes 65 CPU-minutes.

`signoff/tline.toml` plants three faults in copies of the project, and `signoff/capbank.toml` a fourth: a lock check one count too loose (caught by `logic_bench`), a loop filter resistor drawn at a tenth of its length (`loop_bandwidth`), the `vmid` follower's tail left at one unit (`hold_settling`), and a missing via stack in the bank's layout (LVS).

CPU time of each bench at one corner, one ngspice thread a run, as the benches print it in the clean-clone `.ci/run` of this revision: `osc` about 18 minutes in 52 runs (its tuning runs take 50 steps a cycle), `drift` about 8.5 minutes, `taps` about 0.8 minutes a mismatch sample (about 22 minutes over the three corners and the slow and cold run), `loop` 38 minutes at tt (three settling runs and 470 ns of closed loop) and 16 to 19 minutes in the two-run form, and `flow` 5.2 minutes once. The `model` bench prints only its jitter runs (1.3 to 2.1 minutes a corner); its block and oscillator runs add about 5 minutes a corner, and `hold` takes about 2.5 minutes a corner. The planted faults rerun `logic_bench`, `loop_bandwidth` (the `model` bench at three corners) and `hold_settling` (the `hold` bench at three corners) after the rows, which took 525 s of wall time. Counted so, CI spends about 240 CPU-minutes, over the 200 CPU-minutes that a 2-core machine can finish within its 120 minutes, and the largest parts are the `loop` bench (73 minutes), the `osc` bench (55) and the `model` bench with its fault rerun (about 42). The `tline` sign-off of the clean-clone run took 59 minutes of wall time on 8 cores, with one core taken by a `make pll` run beside it, and ended SIGNOFF OPEN with every failing row in `signoff/pending` and the three planted faults caught. `signoff/capbank.toml` ended SIGNOFF PASS, its planted fault caught. The run's `signoff/xcpair.toml` step stopped with SIGNOFF ERROR, because a stopped earlier run had left files in its output folder, so `signoff/xcpair.toml` was then run alone on a fresh clone with an empty HOME, after `make netlists layouts`, of a revision that differs from the run's only in documentation: SIGNOFF PASS.

![Tuning curves at tt](doc/img/tuning_tt.png)

![Lock at tt](doc/img/lock_tt.png)

![Phase noise by source at ss_hot](doc/img/phase_noise.png)

The tuning curves are from the `osc` bench at tt and the lock transient from the `loop` bench's whole-core run at tt, and the phase noise by source is the `model` bench's estimate at ss_hot, the worst corner, all from single-bench runs with the extracted pair and bank; `doc/plots.py` draws them.

### Drawn blocks

The cross-coupled pair and the bank are drawn in Magic, each by one short Tcl script in `layout/`, and every bench of `signoff/tline.toml` simulates their extracted netlists. Each has its own configuration (`signoff/xcpair.toml`, `signoff/capbank.toml`) that checks DRC, LVS and the block's own row on its extracted netlist. `signoff/capbank.toml` also plants a missing via stack in a copy of the bank's script, which LVS must catch. The datasheet gives their areas, rows and plots.

### Settled starts

The `osc` bench starts every run with the varactor's gates at their settled charge, so it reads each frequency 2.5 ns after the start over a 3 ns window instead of waiting the gates' 30 ns time constant. The start levels of the two gates for each corner, code and control come from `python/tline/gate_levels.json`, which `benches/make_gate_levels.py` writes from an `osc` run's `gates.json`. Each run checks its own settling, and the bench fails if any run misses either bound:

| figure | bound | meaning |
|---|---|---|
| `settle_drift_ppm` | 20 ppm | frequency change between the window's halves, worst run |
| `settle_gate_offset_mv` | 1.0 mV | mean of a gate minus the mean of its bias node, worst gate of any run |

When a circuit or corner change moves the gates' settled level, the bench fails on `settle_gate_offset_mv`. Run `benches/make_gate_levels.py` on that run's output folder, then run the bench again. The bench also writes `bands.json` (codes, controls and frequencies) into its run folder, and `tests/cases/make_corners.py` copies it into `tests/cases/bands_CORNER.json`, with the model bench's measured loop parameters into `tests/cases/loop_CORNER.json`, for the logic bench.

The `taps` bench measures from 10 ns to 14 ns. It first counts the spines that swing from 10% to 90% of vdd on every ring cycle of the window (`toggling_taps`), and when one is dead it prints that count, the frequency from node 0, the swing and the power, and leaves skew, duty and settling unprinted so that their rows fail. Otherwise it checks that the recoverers' input couplings and the self-biased stages of each recoverer and buffer have settled there (`settle_coupling_mv`, `settle_slicer_mv`, at most 2 mV across each feed resistor) and that no tap's delay from clk0 moves by more than 0.5 ps between the window's halves (`settle_edge_drift_ps`).

The `model` and `loop` benches share one script, `benches/loop.py`. Both first run the block measurements side by side: the oscillator alone at the band nearest 4.00 GHz at three controls (and at codes 0 and 15 for the model's bands), the pump's currents over the control range, the PFD and pump at zero phase error, the control pin's admittance, the divider chain's delay and the hold level's settling. The loop then starts from the preset band and control with the divider in reset. As the ring starts, the varactor draws charge from vctrl (its even-order currents add there, and vctrl carries about 50 mV of second harmonic), so a first settling run measures that charge and the core's own frequency. In the core vctrl is a filter node, so its fall at the ring's start also pulls the varactor's gates off the charge that the oscillator-alone table gives them, and they recover over about 50 ns. Each settling run therefore measures the gates' offset from their bias, and the next run moves their start by it. Two more runs start with the filter charged for the varactor's draw, each from the control that the run before asked for, and the last gives the first divided edge after the divider's release at 30 ns. A secant step on the core's own gain over those two runs sets the final control when both had settled gates, and the oscillator-alone gain otherwise, because each MHz left at the start costs the loop tens of picoseconds of phase while C1 moves. The loop run then starts the reference about 185 ps ahead of that divided edge.

## Use

Build every netlist and run the tests:

```
make test
```

Run the main job, the whole loop on transistors at typical, and redraw its lock plot:

```
make loop CORNER=tt
python3 doc/plots.py --loop-data build/signoff/tline.sim.loop/spec/loop/tt/loop_55/loop.txt
```

`make osc`, `make taps`, `make model`, `make loop`, `make drift` and `make hold` run one bench at one corner (`CORNER=tt`, `ss_hot` or `ff_cold`) through `signoff sim`. `make logic` and `make reset` run the logic's cocotb bench and its reset test. `make flow` takes `tline_ctrl` through the stock OpenROAD flow in about 5 minutes on two cores and leaves the routed and synthesised netlists in `build/flow/`. Outside CI, `make loop-whole` runs the whole loop on transistors at every corner, `make loop-opposite` the whole loop at ss_hot from a negative start error, `make drift-sweep` the drift case with every band's tuning ends, `make crossings` every block's shortest bench at the four crossings, and `make pll` the whole IP from reset release (after `make flow`; `PLL_CYCLES` sets the length). `make block BLOCK=NAME CORNER=tt` runs one block bench from `benches/blocks/`. `make layouts` draws every block that has a script in `layout/` into `build/layout/`, and `make test` does so before the tests. `signoff run signoff/xcpair.toml` and `signoff run signoff/capbank.toml` sign off the drawn pair and bank (DRC, LVS and each block's own row on its extracted netlist). `make signoff` runs the whole sign-off, as CI does.

The logic benches need Icarus Verilog 13 and cocotb (`python3 -m pip install cocotb`), which `.ci/run` installs.

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, xschem, Magic, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/tline.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. What is not met yet stands in `signoff/pending` with its best figure and reason, and CI prints that list.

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
| `tests/` | tests of the model and the measurements; `tests/cases/` holds the corners' bands, loop parameters and drift cases for the logic bench, and a flow report; `tests/faults/` the planted faults |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | datasheet, design review, design failures, plots |
