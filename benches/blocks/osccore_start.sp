Oscillator core: small-signal loop gain at start-up
.include corner.spice
.include tline_ring.sp
.include xcpair.spice
.include capbank.spice
.include varactor.spice

.param bit3=0 bit2=0 bit1=0 bit0=0

* supplies, band register levels and mid control
Vdd vdd 0 {vdd}
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}
Vctrl vctrl 0 {vdd/2}

* whole core at its operating point, driven across node 0
Xring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 0 tline_ring qline={qline}
Xpair p0 n0 vdd 0 xcpair
Xbank p0 n0 b3 b2 b1 b0 vdd 0 capbank
Xvar p0 n0 vctrl 0 varactor
Iall n0 p0 dc 0 ac 1

* tap loads, as in the band sweep
Vtail tail 0 0.25
XT1p tail p1 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT2p tail p2 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT3p tail p3 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT4p tail p4 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT12p tail p12 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT13p tail p13 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT14p tail p14 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT15p tail p15 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT1n tail n1 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT2n tail n2 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT3n tail n3 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT4n tail n4 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT12n tail n12 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT13n tail n13 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT14n tail n14 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XT15n tail n15 tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* second pair alone, held at its own trip point by bench chokes
Xalone lq lr vdd 0 xcpair
Lq lq cm 1u
Lr lr cm 1u
Ccm cm 0 1p
Ialone lr lq dc 0 ac 1

.control
set noaskquit
let fails = 0
foreach code 0 7 8 15
  let c = $code
  let bit3 = floor(c/8)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  alterparam bit3 = $&bit3
  alterparam bit2 = $&bit2
  alterparam bit1 = $&bit1
  alterparam bit0 = $&bit0
  reset
  ac lin 601 2.5e9 5.5e9

  * the tank's own loss is the whole admittance less the pair's
  let yall = 1/(v(p0) - v(n0))
  let ypair = 1/(v(lq) - v(lr))
  let ball = imag(yall)
  let gtank = real(yall) - real(ypair)
  let gneg = -real(ypair)
  let gain = gneg/gtank
  let fres = 0
  meas ac fres when ball=0 cross=1
  if fres = 0
    echo "FAIL: no resonance at code $code"
    let fails = fails + 1
    continue
  end
  let lg = 0
  let rd = 0
  meas ac lg find gain at=$&fres
  let rtank = 1/gtank
  meas ac rd find rtank at=$&fres
  echo "fres_c$code = $&fres"
  echo "rtank_c$code = $&rd"
  echo "loopgain_c$code = $&lg"
  if lg < 3
    echo "loop gain below 3 at code $code"
  end
end
echo "fails = $&fails"
.endc
.end
