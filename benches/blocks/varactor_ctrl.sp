Varactor: load seen at the control pin
.include corner.spice
.include varactor.spice

* The line is held at the pair's trip level (0.59 V at tt), which is an AC ground at loop frequencies.
.param vline=0.59 vctl=0.6
Vlp lp 0 {vline}
Vln ln 0 {vline}
Vctrl vctrl 0 dc {vctl} ac 1
Xvar lp ln vctrl 0 varactor

* known answer: 1 pF in series with 1 kohm, read by the same formulas
Vref ref 0 dc 0 ac 1
Rref ref refm 1k
Cref refm 0 1p

.control
set noaskquit
let fails = 0
let ca = 0
let cb = 0

* read the known answer first
ac dec 1 1e6 1e7
let y = -i(Vref)
let z = 1/y
let cref = -1/(2*3.14159265*frequency*imag(z))
let rref = real(z)
let ca = cref[0]
let cb = cref[1]
let ra = rref[0]
let rb = rref[1]
echo "known answer: c = $&ca $&cb, r = $&ra $&rb"
if abs(ca/1e-12 - 1) > 0.01 or abs(cb/1e-12 - 1) > 0.01 or abs(ra/1e3 - 1) > 0.01 or abs(rb/1e3 - 1) > 0.01
  echo "FAIL: known-answer series RC misread"
  let fails = fails + 1
end

* sweep the control window
foreach vc 0.3 0.6 0.9
  alterparam vctl = $vc
  reset
  op
  echo "vbias_v{$vc} = $&v(xvar.vbias)"
  echo "vgate_v{$vc} = $&v(xvar.gate_p)"
  ac dec 1 1e6 1e7
  let y = -i(Vctrl)
  let z = 1/y
  let cs = -1/(2*3.14159265*frequency*imag(z))
  let rs = real(z)
  let ca = cs[0]
  let cb = cs[1]
  let ra = rs[0]
  let rb = rs[1]
  if ca <= 0 or cb <= 0
    echo "FAIL: control load not capacitive at $vc V"
    let fails = fails + 1
  end
  echo "cctrl_1meg_v{$vc} = $&ca"
  echo "rctrl_1meg_v{$vc} = $&ra"
  echo "cctrl_10meg_v{$vc} = $&cb"
  echo "rctrl_10meg_v{$vc} = $&rb"
end
echo "fails = $&fails"
.endc
.end
