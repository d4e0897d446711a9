* Moebius ring oscillator with eight clock taps

* divider clock-input load for the seven spines without a divider
* The divider's input coupling into the gates of its first stage, held near that stage's trip point
* by two rhigh. Nothing in the dummy switches: a working input stage here drew 0.3 mA a spine at tt,
* and this load draws 11 uA. Against the divider's input stage in a one-tap testbench it delays the
* spine's edges by 0.3 ps at tt, 0.1 ps at ff_cold and up to 1.1 ps at ss_hot.
.subckt spine_dummy clk vdd vss
XCC clk ac cap_cmim w=5u l=5u m=1
XRT vdd ac vss rhigh w=0.5u l=16u m=1 b=0
XRB ac vss vss rhigh w=0.5u l=16u m=1 b=0
XMPA vdd ac vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XMNA vss ac vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* wire loads as in the divider's input stage
XCW_in clk vss cparasitic C=0.8f
XCW_ac ac vss cparasitic C=1.8f
.ends spine_dummy

* one supply pin a group, so that a deck can measure each group's power
* vddo: pair and bank, vddr: recoverers, vddb: buffers' inner stages and spine dummies,
* vdds: spine drivers, vddd: the divider's input stage
.subckt tline_osc b3 b2 b1 b0 vctrl vbn clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 ck0
+ vddo vddr vddb vdds vddd vss

* ring and node-0 tank
xring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vss tline_ring qline={qline}
xpair p0 n0 vddo vss xcpair
xbank p0 n0 b3 b2 b1 b0 vddo vss capbank
xvar p0 n0 vctrl vss varactor

* recoverers, inputs swapped past the virtual short at node 8
* Each position has its own input network: the strong taps near node 0 get a longer resistor and a
* smaller coupling cap, which delays them as much as the third harmonic advances the weak taps.
xrec0 p1 n1 vbn rec0 vddr vss recoverer rin_l=7u cin_w=5u
xrec1 p2 n2 vbn rec1 vddr vss recoverer rin_l=6u cin_w=5.5u
xrec2 p3 n3 vbn rec2 vddr vss recoverer rin_l=5u cin_w=6.5u
xrec3 p4 n4 vbn rec3 vddr vss recoverer rin_l=4u cin_w=7u
xrec4 n12 p12 vbn rec4 vddr vss recoverer rin_l=4u cin_w=7u
xrec5 n13 p13 vbn rec5 vddr vss recoverer rin_l=5u cin_w=6.5u
xrec6 n14 p14 vbn rec6 vddr vss recoverer rin_l=6u cin_w=5.5u
xrec7 n15 p15 vbn rec7 vddr vss recoverer rin_l=7u cin_w=5u

* buffers and 150 fF spines
xbuf0 rec0 clk0 vddb vdds vss clkbuf
xbuf1 rec1 clk1 vddb vdds vss clkbuf
xbuf2 rec2 clk2 vddb vdds vss clkbuf
xbuf3 rec3 clk3 vddb vdds vss clkbuf
xbuf4 rec4 clk4 vddb vdds vss clkbuf
xbuf5 rec5 clk5 vddb vdds vss clkbuf
xbuf6 rec6 clk6 vddb vdds vss clkbuf
xbuf7 rec7 clk7 vddb vdds vss clkbuf
xspine0 clk0 vss cparasitic c=150f
xspine1 clk1 vss cparasitic c=150f
xspine2 clk2 vss cparasitic c=150f
xspine3 clk3 vss cparasitic c=150f
xspine4 clk4 vss cparasitic c=150f
xspine5 clk5 vss cparasitic c=150f
xspine6 clk6 vss cparasitic c=150f
xspine7 clk7 vss cparasitic c=150f

* clk0 carries the divider's input stage, the rest its dummy
xdivin clk0 ck0 vddd vss divin
xdummy1 clk1 vddb vss spine_dummy
xdummy2 clk2 vddb vss spine_dummy
xdummy3 clk3 vddb vss spine_dummy
xdummy4 clk4 vddb vss spine_dummy
xdummy5 clk5 vddb vss spine_dummy
xdummy6 clk6 vddb vss spine_dummy
xdummy7 clk7 vddb vss spine_dummy
.ends tline_osc
