* Moebius ring oscillator with eight clock taps

* divider clock-input load for the seven spines without a divider
* The divider's own input stage, then gates only for each clock device of div2, so every tap
* sees the same load, gain and Miller effect included.
.subckt spine_dummy clk vdd vss
xin clk ck vdd vss divin
XMP2 vdd ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMP3 vdd ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN3 vss ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN4 vss ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends spine_dummy

* vddo feeds the pair, bank and recoverers, vdd the buffers
.subckt tline_osc b3 b2 b1 b0 vctrl vbn clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 vddo vdd vss

* ring and node-0 tank
xring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vss tline_ring qline={qline}
xpair p0 n0 vddo vss xcpair
xbank p0 n0 b3 b2 b1 b0 vddo vss capbank
xvar p0 n0 vctrl vss varactor

* recoverers, inputs swapped past the virtual short at node 8
xrec0 p1 n1 vbn rec0 vddo vss recoverer
xrec1 p2 n2 vbn rec1 vddo vss recoverer
xrec2 p3 n3 vbn rec2 vddo vss recoverer
xrec3 p4 n4 vbn rec3 vddo vss recoverer
xrec4 n12 p12 vbn rec4 vddo vss recoverer
xrec5 n13 p13 vbn rec5 vddo vss recoverer
xrec6 n14 p14 vbn rec6 vddo vss recoverer
xrec7 n15 p15 vbn rec7 vddo vss recoverer

* buffers and 150 fF spines
xbuf0 rec0 clk0 vdd vss clkbuf
xbuf1 rec1 clk1 vdd vss clkbuf
xbuf2 rec2 clk2 vdd vss clkbuf
xbuf3 rec3 clk3 vdd vss clkbuf
xbuf4 rec4 clk4 vdd vss clkbuf
xbuf5 rec5 clk5 vdd vss clkbuf
xbuf6 rec6 clk6 vdd vss clkbuf
xbuf7 rec7 clk7 vdd vss clkbuf
xspine0 clk0 vss cparasitic c=150f
xspine1 clk1 vss cparasitic c=150f
xspine2 clk2 vss cparasitic c=150f
xspine3 clk3 vss cparasitic c=150f
xspine4 clk4 vss cparasitic c=150f
xspine5 clk5 vss cparasitic c=150f
xspine6 clk6 vss cparasitic c=150f
xspine7 clk7 vss cparasitic c=150f

* clk0 carries the divider, the rest its dummy
xdummy1 clk1 vdd vss spine_dummy
xdummy2 clk2 vdd vss spine_dummy
xdummy3 clk3 vdd vss spine_dummy
xdummy4 clk4 vdd vss spine_dummy
xdummy5 clk5 vdd vss spine_dummy
xdummy6 clk6 vdd vss spine_dummy
xdummy7 clk7 vdd vss spine_dummy
.ends tline_osc
