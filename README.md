# welkin-tline

welkin-tline is a 4 GHz clock generator IP in IHP SG13G2 (1.2 V thin-oxide CMOS) for the core clock of a many-core die. It is a charge-pump PLL whose oscillator is a differential transmission-line ring closed by a Möbius crossing. The crossing puts a virtual short half way round the ring from the cross-coupled pair, so the ring holds one standing wave and every tap swings in phase (sign flipped past the short). Eight clock recoverers tap the ring at nodes 1 to 4 and 12 to 15 and drive eight 150 fF clock spines, with no clock tree between them. A 4-bit switched-capacitor bank sets the band and a PMOS varactor tunes within it. The loop divides by 32 (two TSPC divide-by-2 stages and a static divide-by-8) against a 121.875 to 128.125 MHz reference.

```
                    +--------------------- tline_osc ---------------------+
 b3..b0 ----------->| capbank   xcpair   varactor         8 x recoverer  |--> clk0..clk7
                    |     \        |        /              + clkbuf      |    (150 fF spines)
                    |      node 0 of the Möbius ring (tline_ring)        |
                    +----------------------^------------------+----------+
                                           | vctrl            | clk0
  ref --> pfd --up/dn--> cpump --> lpf ----+                 div2 -> div2 -> div8 --> fb
           ^                 ^                                                        |
           +-----------------|--------------------------------------------------------+
                 bias: vbn (recoverer tails), ipump (V/R pump reference), vmid (hold level)
```

## Results

RESULTS_TABLE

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
