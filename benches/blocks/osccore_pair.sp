Oscillator core: cover, amplitude and loop gain with the recoverers on the taps
.include corner.spice
.include tline_ring.sp
.include xcpair.spice
.include capbank.spice
.include varactor.spice
.include recoverer.spice
.include bias.spice

.param bit3=0 bit2=0 bit1=0 bit0=0 vcsel=1
.param vctl={vcsel == 0 ? 0.3 : vcsel == 1 ? vdd/2 : vdd-0.3}

* supplies, band register levels and control
Vdd vdd 0 {vdd}
Vpair vdd vdd_pair 0
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}
Vctrl vctrl 0 {vctl}

* ring with the pair, bank and varactor at node 0
Xring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 0 tline_ring qline={qline}
Xpair p0 n0 vdd_pair 0 xcpair
Xbank p0 n0 b3 b2 b1 b0 vdd 0 capbank
Xvar p0 n0 vctrl 0 varactor
Iall n0 p0 dc 0 ac 1

* recoverers at the taps, with their bias
Xbias vdd 0 vbn ipump vmid vdd 0 bias
XPL ipump ipump 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xrec0 p1 n1 vbn rec0 vdd 0 recoverer
Xrec1 p2 n2 vbn rec1 vdd 0 recoverer
Xrec2 p3 n3 vbn rec2 vdd 0 recoverer
Xrec3 p4 n4 vbn rec3 vdd 0 recoverer
Xrec4 n12 p12 vbn rec4 vdd 0 recoverer
Xrec5 n13 p13 vbn rec5 vdd 0 recoverer
Xrec6 n14 p14 vbn rec6 vdd 0 recoverer
Xrec7 n15 p15 vbn rec7 vdd 0 recoverer

* second pair alone, held at its own trip point by bench chokes
Xalone lq lr vdd 0 xcpair
Lq lq cm 1u
Lr lr cm 1u
Ccm cm 0 1p
Ialone lr lq dc 0 ac 1

* known 4 GHz differential sine for the frequency measurement
Vkp kp 0 sin(0.6 0.3 4e9)
Vkn kn 0 sin(0.6 -0.3 4e9)

* start from a small kick
.ic v(p0)=0.7 v(n0)=0.5

.control
set noaskquit
option method=trap
let fails = 0
compose runcode values 0 0 0 8 15 15
compose runsel values 0 2 1 1 1 0

* cover ends and mid-control amplitudes
let k = 0
while k < 6
  let code = runcode[k]
  let vs = runsel[k]
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam vcsel = $&vs
  alterparam bit3 = $&bit3
  alterparam bit2 = $&bit2
  alterparam bit1 = $&bit1
  alterparam bit0 = $&bit0
  reset

  * Run to 6.4 ns so that nine rises after 3 ns fit at the lowest band (about 3.2 GHz at ss_hot).
  tran 2.5p 6.4n 0 2.5p
  set cval = "$&code"
  set sval = "$&vs"
  let vd = v(p0) - v(n0)
  let t1 = 0
  let tm = 0
  let t2 = 0
  meas tran t1 when vd=0 rise=1 td=3n
  meas tran tm when vd=0 rise=5 td=3n
  meas tran t2 when vd=0 rise=9 td=3n
  if t1 = 0 or tm = 0 or t2 = 0 or t2 <= tm or tm <= t1
    echo "FAIL: crossings missing at code $cval sel $sval"
    let fails = fails + 1
    let k = k + 1
    continue
  end
  let f = 8/(t2 - t1)
  let drift = abs(4/(t2 - tm) - 4/(tm - t1))/f
  if drift > 2e-3
    echo "FAIL: frequency not settled at code $cval sel $sval"
    let fails = fails + 1
  end
  echo "f_c{$cval}_v{$sval} = $&f"
  if vs = 1
    let w = 2*3.14159265*f
    let tw = t2 - t1
    let ipair = 0
    meas tran ipair avg i(Vpair) from=$&t1 to=$&t2
    if ipair = 0
      echo "FAIL: pair current missing at code $cval"
      let fails = fails + 1
    end
    foreach node 0 4
      let vn = v(p$node) - v(n$node)
      let vc = vn*cos(w*time)
      let vsn = vn*sin(w*time)
      let qc = 0
      let qs = 0
      meas tran qc integ vc from=$&t1 to=$&t2
      meas tran qs integ vsn from=$&t1 to=$&t2
      meas tran pk pp vn from=$&t1 to=$&t2
      let amp = 2*sqrt(qc^2 + qs^2)/tw
      let peak = pk/2
      echo "amp{$node}_c{$cval} = $&amp"
      echo "peak{$node}_c{$cval} = $&peak"
    end
    let pcore = ipair*v(vdd)[0]
    echo "pcore_c{$cval} = $&pcore"
    let vk = v(kp) - v(kn)
    let k1 = 0
    let k2 = 0
    meas tran k1 when vk=0 rise=1 td=3n
    meas tran k2 when vk=0 rise=9 td=3n
    let fknown = 8/(k2 - k1)
    if abs(fknown/4e9 - 1) > 5e-4
      echo "FAIL: known 4 GHz sine reads $&fknown"
      let fails = fails + 1
    end
  end
  let k = k + 1
end

* small-signal loop gain at mid control
alterparam vcsel = 1
foreach code 0 8 15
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
  let yall = 1/(v(p0) - v(n0))
  let ypair = 1/(v(lq) - v(lr))
  let ball = imag(yall)
  let gtank = real(yall) - real(ypair)
  let gain = -real(ypair)/gtank
  let fres = 0
  meas ac fres when ball=0 cross=1
  if fres = 0
    echo "FAIL: no resonance at code $code"
    let fails = fails + 1
    continue
  end
  let lg = 0
  meas ac lg find gain at=$&fres
  echo "fres_c$code = $&fres"
  echo "loopgain_c$code = $&lg"
end
echo "fails = $&fails"
.endc
.end
