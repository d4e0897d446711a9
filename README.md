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

Every figure below is from transistor-level schematic simulation (xschem netlists, no layout). All of them are from `signoff run signoff/tline.toml` as `.ci/run` runs it on this revision. Nothing is extracted yet, and the loop model is not built yet, so no figure here comes from a model.

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| band low edge (GHz) | at most 3.90 | 3.430 | 3.344 | 3.484 | `osc` | met |
| band high edge (GHz) | at least 4.10 | 4.495 | 4.342 | 4.621 | `osc` | met |
| band overlap (% of step) | at least 20 | 199 | 150 | 256 | `osc` | met |
| divider range (runs that miss 1/32) | 0 | 0 | 1 | 0 | `osc` | pending: the top band at ss_hot |
| tap skew, 8 mismatch samples (ps) | at most 8 at ss_hot | 4.8 to 9.3 | 15.5 to 43.0 | 5.0 to 8.9 | `taps` | pending |
| tap duty, 8 mismatch samples (%) | 45 to 55 | 46.6 to 51.1 | 38.4 to 69.5 | 47.6 to 50.7 | `taps` | pending: ss_hot |
| tap swing (share of node 0) | at least 0.5 | 0.80 | 0.72 | 0.80 | `taps` | met |
| oscillator and recoverers (mW) | stretch, at most 10 at tt | 12.3 | 10.5 | 14.6 | `taps` | stretch missed |
| start error (ps) | at least 150 | 172.5 | 188.7 | 207.4 | `loop` | met |
| lock error, last 8 of 55 cycles (ps) | at most 40 | 22.6 | 15.7 | 12.1 | `loop` | met |
| slipped cycles, last 10 | 0 | 0 | 0 | 0 | `loop` | met |
| total power (mW) | at most 30 at tt | 24.5 | 20.2 | 27.9 | `loop` | met |
| varactor span for drift after calibration (%) | at least 7.4 | 5.9 | 4.6 | 7.4 | `osc` | pending |

The lock time, bandwidth, phase margin, jitter, spur, correction and model-agreement rows need the sampled loop model, and the logic rows need the control logic; neither is built yet. `signoff/pending` lists them with every unmet figure above.

CPU time of each bench at one corner (tt, one ngspice thread a run): `osc` 11.7 minutes in 52 runs at tt, 13.0 at ss_hot and 14.5 at ff_cold (`signoff sim` of each corner; two earlier ff_cold runs took 16.4 and 17.4 on a busier machine), `taps` about 20 seconds a mismatch sample, `loop` about 33 minutes (three 100 ns runs of the oscillator alone, a 114 ns settling run of the whole core, then 545 ns of closed loop). The whole `.ci/run` took 40 minutes of wall time on 8 cores (184 CPU minutes).

![Tuning curves at tt](doc/img/tuning_tt.png)

![Lock at tt](doc/img/lock_tt.png)

The tuning curves are from the `osc` bench at tt and the lock transient from the `loop` bench at tt, both schematic; `doc/plots.py` draws them.

The `osc` bench starts every run with the varactor's gates at their settled charge, so it reads each frequency 2.5 ns after the start over a 3 ns window instead of waiting the gates' 30 ns time constant. The start levels of the two gates for each corner, code and control come from `python/tline/gate_levels.json`, which `benches/make_gate_levels.py` writes from an `osc` run's `gates.json`. Each run checks its own settling, and the bench fails if any run misses either bound:

| figure | bound | meaning |
|---|---|---|
| `settle_drift_ppm` | 20 ppm | frequency change between the window's halves, worst run |
| `settle_gate_offset_mv` | 1.0 mV | mean of a gate minus the mean of its bias node, worst gate of any run |

When a circuit or corner change moves the gates' settled level, the bench fails on `settle_gate_offset_mv`. Run `benches/make_gate_levels.py` on that run's output folder, then run the bench again. The bench also writes `bands.json` (codes, controls and frequencies) into its run folder, and `tests/cases/make_corners.py` copies it into `tests/cases/bands_CORNER.json`, with the model bench's measured loop parameters into `tests/cases/loop_CORNER.json`.

The `taps` bench measures from 10 ns to 14 ns and checks that the recoverers' input couplings and slicers have settled there (`settle_coupling_mv`, `settle_slicer_mv`, at most 2 mV across each feed resistor) and that no tap's delay from clk0 moves by more than 0.5 ps between the window's halves (`settle_edge_drift_ps`). The loop starts from the preset band and control with the divider in reset, lets the oscillator and the varactor's gates settle for 100 ns, then releases the divider and starts the reference about 185 ps early.

## Use

Build every netlist and run the tests:

```
make test
```

Run the main job, the whole loop on transistors at typical, and redraw its lock plot:

```
make loop CORNER=tt
python3 doc/plots.py --loop-data build/signoff/tline.sim.loop/spec/loop/tt/loop/loop.txt
```

`make osc`, `make taps` and `make loop` run one bench at one corner (`CORNER=tt`, `ss_hot` or `ff_cold`) through `signoff sim`. `make block BLOCK=NAME CORNER=tt` runs one block bench from `benches/blocks/`. `make signoff` runs the whole sign-off, as CI does.

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/tline.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. What is not met yet stands in `signoff/pending` with its best figure and reason, and CI prints that list.

## Files

| path | contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | hand-written levels: the ring, the oscillator with its taps, the analog core, behavioural stand-ins |
| `benches/` | the `osc`, `taps` and `loop` benches, block benches, corner headers |
| `python/tline/` | waveform measurements and the bench runner |
| `tests/` | tests of the measurements |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | datasheet, design review, design failures, plots |
