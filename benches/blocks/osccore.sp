Oscillator core: band sweep, tuning, amplitude and pair current
.include corner.spice
.include tline_ring.sp
.include xcpair.spice
.include capbank.spice
.include varactor.spice

.param bit3=0 bit2=0 bit1=0 bit0=0 vcsel=1
.param vctl={vcsel == 0 ? 0.3 : vcsel == 1 ? vdd/2 : vcsel == 2 ? vdd-0.3 : vcsel == 3 ? vdd/2-0.05 : vdd/2+0.05}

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

* tap loads
* Each recoverer input is estimated as the gate of a 4u/0.13u sg13_lv_nmos whose source and drain sit at its
* 0.25 V tail node, at nodes 1 to 4 and 12 to 15 on both sides. Nothing else loads the taps here.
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

* known 4 GHz differential sine for the frequency measurement
Vkp kp 0 sin(0.6 0.3 4e9)
Vkn kn 0 sin(0.6 -0.3 4e9)

* start from a small kick
.ic v(p0)=0.7 v(n0)=0.5

.control
set noaskquit
option method=trap
let fails = 0
let fbest = 0
let cbest = -1
let fmid = vector(16)
let flo = vector(16)
let fhi = vector(16)
let fgain = vector(2)
let ks = 0

* sweep the 16 bands at the low, mid and high ends of the control window
foreach vs 0 1 2
  if $vs = 0
    set vname = vlo
  end
  if $vs = 1
    set vname = vmid
  end
  if $vs = 2
    set vname = vhi
  end
  let code = 0
  while code < 16
    let bit3 = floor(code/8)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit0 = code - 2*floor(code/2)
    alterparam vcsel = $vs
    alterparam bit3 = $&bit3
    alterparam bit2 = $&bit2
    alterparam bit1 = $&bit1
    alterparam bit0 = $&bit0
    reset
    tran 2.5p 5.6n 0 2.5p
    set cval = "$&code"
    let vd = v(p0) - v(n0)
    let t1 = 0
    let tm = 0
    let t2 = 0
    meas tran t1 when vd=0 rise=1 td=3n
    meas tran tm when vd=0 rise=5 td=3n
    meas tran t2 when vd=0 rise=9 td=3n
    if t1 = 0 or tm = 0 or t2 = 0 or t2 <= tm or tm <= t1
      echo "FAIL: crossings missing at code $cval $vname"
      let fails = fails + 1
      let code = code + 1
      continue
    end
    let f = 8/(t2 - t1)
    let drift = abs(4/(t2 - tm) - 4/(tm - t1))/f
    if drift > 2e-3
      echo "FAIL: frequency not settled at code $cval $vname"
      let fails = fails + 1
    end
    echo "f_c{$cval}_{$vname} = $&f"
    if $vs = 0
      let flo[code] = f
    end
    if $vs = 2
      let fhi[code] = f
    end
    if $vs = 1
      let fmid[code] = f
      if abs(f - 4e9) < abs(fbest - 4e9)
        let fbest = f
        let cbest = code
      end

      * fundamental amplitudes over the eight measured cycles, and pair current
      let w = 2*3.14159265*f
      let tw = t2 - t1
      let ipair = 0
      meas tran ipair avg i(Vpair) from=$&t1 to=$&t2
      if ipair = 0
        echo "FAIL: pair current missing at code $cval"
        let fails = fails + 1
      end
      foreach node 0 1 4 8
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
      echo "ipair_c{$cval} = $&ipair"
      echo "pcore_c{$cval} = $&pcore"

      * start-up time to 90% of the settled peak, and the known sine
      let vpk = 0
      meas tran vpk max vd from=$&t1 to=$&t2
      let thr = 0.9*vpk
      let tup = 0
      meas tran tup when vd=$&thr rise=1
      if tup = 0
        echo "FAIL: start-up not found at code $cval"
        let fails = fails + 1
      end
      echo "tstart_c{$cval} = $&tup"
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
    let code = code + 1
  end
end

* tuning range of every band over the window
let code = 0
while code < 16
  set cval = "$&code"
  if flo[code] > 0 and fhi[code] > 0 and fmid[code] > 0
    let tune = (flo[code] - fhi[code])/fmid[code]
    echo "tune_c{$cval} = $&tune"
  else
    echo "FAIL: tuning range missing at code $cval"
    let fails = fails + 1
  end
  let code = code + 1
end

* band nearest 4.00 GHz and its gain at mid control
set cval = "$&cbest"
echo "code_nearest_4g = $&cbest"
let bit3 = floor(cbest/8)
let bit2 = floor(cbest/4) - 2*floor(cbest/8)
let bit1 = floor(cbest/2) - 2*floor(cbest/4)
let bit0 = cbest - 2*floor(cbest/2)
alterparam bit3 = $&bit3
alterparam bit2 = $&bit2
alterparam bit1 = $&bit1
alterparam bit0 = $&bit0
foreach vs 3 4
  alterparam vcsel = $vs
  reset
  tran 2.5p 5.6n 0 2.5p
  let vd = v(p0) - v(n0)
  let t1 = 0
  let t2 = 0
  meas tran t1 when vd=0 rise=1 td=3n
  meas tran t2 when vd=0 rise=9 td=3n
  if t1 = 0 or t2 <= t1
    echo "FAIL: crossings missing for the gain at code $cval"
    let fails = fails + 1
  end
  let fgain[ks] = 8/(t2 - t1)
  let ks = ks + 1
end
let kvco = (fgain[1] - fgain[0])/0.1
echo "kvco_mid = $&kvco"
echo "fails = $&fails"
.endc
.end
