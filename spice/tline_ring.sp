* Moebius transmission-line ring

* 234 pH and 95 fF a section keep the top band's middle above 4.10 GHz at ff_cold, where the drawn
* pair and bank at full swing add most capacitance
.subckt tline_ring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vss
+ params: lsec=234p csec=95f qline=11 fq=4e9

* series loss from the Q at fq and 27 degC
.param rsec={2*3.14159265*fq*lsec/qline}

* sections on the p side, section 15 crossing to n0
XRp0 p0 pm0 Rparasitic r={rsec}
Lp0 pm0 p1 {lsec}
XCAp0 p0 vss cparasitic c={csec/2}
XCBp0 p1 vss cparasitic c={csec/2}
XRp1 p1 pm1 Rparasitic r={rsec}
Lp1 pm1 p2 {lsec}
XCAp1 p1 vss cparasitic c={csec/2}
XCBp1 p2 vss cparasitic c={csec/2}
XRp2 p2 pm2 Rparasitic r={rsec}
Lp2 pm2 p3 {lsec}
XCAp2 p2 vss cparasitic c={csec/2}
XCBp2 p3 vss cparasitic c={csec/2}
XRp3 p3 pm3 Rparasitic r={rsec}
Lp3 pm3 p4 {lsec}
XCAp3 p3 vss cparasitic c={csec/2}
XCBp3 p4 vss cparasitic c={csec/2}
XRp4 p4 pm4 Rparasitic r={rsec}
Lp4 pm4 p5 {lsec}
XCAp4 p4 vss cparasitic c={csec/2}
XCBp4 p5 vss cparasitic c={csec/2}
XRp5 p5 pm5 Rparasitic r={rsec}
Lp5 pm5 p6 {lsec}
XCAp5 p5 vss cparasitic c={csec/2}
XCBp5 p6 vss cparasitic c={csec/2}
XRp6 p6 pm6 Rparasitic r={rsec}
Lp6 pm6 p7 {lsec}
XCAp6 p6 vss cparasitic c={csec/2}
XCBp6 p7 vss cparasitic c={csec/2}
XRp7 p7 pm7 Rparasitic r={rsec}
Lp7 pm7 p8 {lsec}
XCAp7 p7 vss cparasitic c={csec/2}
XCBp7 p8 vss cparasitic c={csec/2}
XRp8 p8 pm8 Rparasitic r={rsec}
Lp8 pm8 p9 {lsec}
XCAp8 p8 vss cparasitic c={csec/2}
XCBp8 p9 vss cparasitic c={csec/2}
XRp9 p9 pm9 Rparasitic r={rsec}
Lp9 pm9 p10 {lsec}
XCAp9 p9 vss cparasitic c={csec/2}
XCBp9 p10 vss cparasitic c={csec/2}
XRp10 p10 pm10 Rparasitic r={rsec}
Lp10 pm10 p11 {lsec}
XCAp10 p10 vss cparasitic c={csec/2}
XCBp10 p11 vss cparasitic c={csec/2}
XRp11 p11 pm11 Rparasitic r={rsec}
Lp11 pm11 p12 {lsec}
XCAp11 p11 vss cparasitic c={csec/2}
XCBp11 p12 vss cparasitic c={csec/2}
XRp12 p12 pm12 Rparasitic r={rsec}
Lp12 pm12 p13 {lsec}
XCAp12 p12 vss cparasitic c={csec/2}
XCBp12 p13 vss cparasitic c={csec/2}
XRp13 p13 pm13 Rparasitic r={rsec}
Lp13 pm13 p14 {lsec}
XCAp13 p13 vss cparasitic c={csec/2}
XCBp13 p14 vss cparasitic c={csec/2}
XRp14 p14 pm14 Rparasitic r={rsec}
Lp14 pm14 p15 {lsec}
XCAp14 p14 vss cparasitic c={csec/2}
XCBp14 p15 vss cparasitic c={csec/2}
XRp15 p15 pm15 Rparasitic r={rsec}
Lp15 pm15 n0 {lsec}
XCAp15 p15 vss cparasitic c={csec/2}
XCBp15 n0 vss cparasitic c={csec/2}

* sections on the n side, section 15 crossing to p0
XRn0 n0 nm0 Rparasitic r={rsec}
Ln0 nm0 n1 {lsec}
XCAn0 n0 vss cparasitic c={csec/2}
XCBn0 n1 vss cparasitic c={csec/2}
XRn1 n1 nm1 Rparasitic r={rsec}
Ln1 nm1 n2 {lsec}
XCAn1 n1 vss cparasitic c={csec/2}
XCBn1 n2 vss cparasitic c={csec/2}
XRn2 n2 nm2 Rparasitic r={rsec}
Ln2 nm2 n3 {lsec}
XCAn2 n2 vss cparasitic c={csec/2}
XCBn2 n3 vss cparasitic c={csec/2}
XRn3 n3 nm3 Rparasitic r={rsec}
Ln3 nm3 n4 {lsec}
XCAn3 n3 vss cparasitic c={csec/2}
XCBn3 n4 vss cparasitic c={csec/2}
XRn4 n4 nm4 Rparasitic r={rsec}
Ln4 nm4 n5 {lsec}
XCAn4 n4 vss cparasitic c={csec/2}
XCBn4 n5 vss cparasitic c={csec/2}
XRn5 n5 nm5 Rparasitic r={rsec}
Ln5 nm5 n6 {lsec}
XCAn5 n5 vss cparasitic c={csec/2}
XCBn5 n6 vss cparasitic c={csec/2}
XRn6 n6 nm6 Rparasitic r={rsec}
Ln6 nm6 n7 {lsec}
XCAn6 n6 vss cparasitic c={csec/2}
XCBn6 n7 vss cparasitic c={csec/2}
XRn7 n7 nm7 Rparasitic r={rsec}
Ln7 nm7 n8 {lsec}
XCAn7 n7 vss cparasitic c={csec/2}
XCBn7 n8 vss cparasitic c={csec/2}
XRn8 n8 nm8 Rparasitic r={rsec}
Ln8 nm8 n9 {lsec}
XCAn8 n8 vss cparasitic c={csec/2}
XCBn8 n9 vss cparasitic c={csec/2}
XRn9 n9 nm9 Rparasitic r={rsec}
Ln9 nm9 n10 {lsec}
XCAn9 n9 vss cparasitic c={csec/2}
XCBn9 n10 vss cparasitic c={csec/2}
XRn10 n10 nm10 Rparasitic r={rsec}
Ln10 nm10 n11 {lsec}
XCAn10 n10 vss cparasitic c={csec/2}
XCBn10 n11 vss cparasitic c={csec/2}
XRn11 n11 nm11 Rparasitic r={rsec}
Ln11 nm11 n12 {lsec}
XCAn11 n11 vss cparasitic c={csec/2}
XCBn11 n12 vss cparasitic c={csec/2}
XRn12 n12 nm12 Rparasitic r={rsec}
Ln12 nm12 n13 {lsec}
XCAn12 n12 vss cparasitic c={csec/2}
XCBn12 n13 vss cparasitic c={csec/2}
XRn13 n13 nm13 Rparasitic r={rsec}
Ln13 nm13 n14 {lsec}
XCAn13 n13 vss cparasitic c={csec/2}
XCBn13 n14 vss cparasitic c={csec/2}
XRn14 n14 nm14 Rparasitic r={rsec}
Ln14 nm14 n15 {lsec}
XCAn14 n14 vss cparasitic c={csec/2}
XCBn14 n15 vss cparasitic c={csec/2}
XRn15 n15 nm15 Rparasitic r={rsec}
Ln15 nm15 p0 {lsec}
XCAn15 n15 vss cparasitic c={csec/2}
XCBn15 p0 vss cparasitic c={csec/2}

.ends tline_ring
