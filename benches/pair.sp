Cross-coupled pair alone at 4 GHz
* supply through its own meter
Vdd vdd 0 {vdd}
Vmeter vdd vdd_pair 0

* pair held at its own trip point by bench chokes
Xdut lp ln vdd_pair 0 xcpair
Lp lp cm 1u
Ln ln cm 1u
Ccm cm 0 1p
Idrive ln lp dc 0 ac 1

* known answer on the same chokes: 100 ohm and 200 fF
Rknown ka kb 100
Cknown ka kb 200f
Lka ka kcm 1u
Lkb kb kcm 1u
Ccmk kcm 0 1p
Rcmk kcm 0 1meg
Iknown kb ka dc 0 ac 1

.control
set noaskquit
let fails = 0
let vtrip = 0
let ipair = 0
let vsupply = 0
let gknown = 0
let cknown = 0

* bias point
op
let vtrip = v(cm)
let ipair = i(Vmeter)
let vsupply = v(vdd)
set vtrip = "$&vtrip"
set ipair = "$&ipair"
set vsupply = "$&vsupply"

* admittance at 4 GHz, less the chokes' own
ac lin 1 4e9 4e9
let w = 2*pi*real(frequency)
let ychoke = -j(1/(w*2e-6))
let ypair = 1/(v(lp) - v(ln)) - ychoke
let yknown = 1/(v(ka) - v(kb)) - ychoke
let gknown = real(yknown)
let cknown = imag(yknown)/w

* check the known answer before any figure is given
if abs(gknown/10e-3 - 1) > 1e-3
  echo "FAIL: known 100 ohm reads $&gknown S"
  let fails = fails + 1
end
if abs(cknown/200e-15 - 1) > 1e-3
  echo "FAIL: known 200 fF reads $&cknown F"
  let fails = fails + 1
end
let ipair = $ipair
let vtrip = $vtrip
let vsupply = $vsupply
if ipair <= 0
  echo "FAIL: no supply current into the pair"
  let fails = fails + 1
end

if fails = 0
  let gneg = -1e3*real(ypair)
  let cpair = 1e15*imag(ypair)/w
  let imilli = 1e3*ipair
  let trip = 1e3*(vtrip - vsupply/2)
  echo "gneg_ms = $&gneg"
  echo "cpair_ff = $&cpair"
  echo "ipair_ma = $&imilli"
  echo "trip_offset_mv = $&trip"
end
echo "fails = $&fails"
.endc
.end
