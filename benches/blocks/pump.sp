Charge pump currents over the control window
.include corner.spice
.include sg13g2_stdcell.spice
.include cpump.spice

* set supplies and the 10 uA pump reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ipump 10u
Vmid vmid 0 {vdd/2}
Vhold hold 0 0

* drive the switches through kit inverters, levels set per sweep by alter
Vup upin 0 0
Vdn dnin 0 0
Xiup upb upin vdd vss sg13g2_inv_1
Xiupb up upb vdd vss sg13g2_inv_1
Xidn dnb dnin vdd vss sg13g2_inv_1
Xidnb dn dnb vdd vss sg13g2_inv_1

* hold vctrl in place of the loop filter, i(Vctrl) is the current into vctrl
* The C1 node follows vctrl, as it does between phase steps, and i(Vzero) is the current into it.
Vctrl vctrl 0 0.6
Ezero zerosrc 0 vctrl 0 1
Vzero zerosrc vzero 0
Xpump up upb dn dnb hold ipump vctrl vzero vmid vdd vss cpump

.control
set failed = 0
op
let supply = v(vdd)
let vhi = v(vdd) - 0.3
set supply = $&supply
set vhi = $&vhi
let vmid = v(vmid)
set vmid = $&vmid

* check that hold idles the pump and ties vctrl to vmid
alter Vhold dc = $supply
alter Vctrl dc = $vmid
alter Vup dc = $supply
op
let hold_up = i(Vctrl)
set hold_up = $&hold_up
alter Vup dc = 0
alter Vdn dc = $supply
op
let hold_dn = i(Vctrl)
set hold_dn = $&hold_dn
alter Vdn dc = 0
alter Vctrl dc = $vmid - 0.1
op
let hold_res = 0.1 / i(Vctrl)
set hold_res = $&hold_res
let hold_res_zero = -0.1 / i(Vzero)
set hold_res_zero = $&hold_res_zero
alter Vhold dc = 0

* sweep with up asserted, the pump sinks from vctrl
alter Vup dc = $supply
alter Vdn dc = 0
dc Vctrl 0.2 1.0 0.01
if length(v(vctrl)) < 81
  echo "FAIL: dc sweep stopped early"
  set failed = 1
end
let iup = -i(Vctrl)
let iup_0p3 = 1e99
let iup_0p6 = 1e99
let iup_hi = 1e99
meas dc iup_0p3 find iup at=0.3
meas dc iup_0p6 find iup at=0.6
meas dc iup_hi find iup at=$vhi
if iup_0p3 > 1e98 | iup_0p6 > 1e98 | iup_hi > 1e98
  echo "FAIL: up current not found"
  set failed = 1
end
set upplot = $curplot
set iup_0p3 = $&iup_0p3
set iup_0p6 = $&iup_0p6
set iup_hi = $&iup_hi

* sweep with dn asserted, the pump sources into vctrl
alter Vup dc = 0
alter Vdn dc = $supply
dc Vctrl 0.2 1.0 0.01
if length(v(vctrl)) < 81
  echo "FAIL: dc sweep stopped early"
  set failed = 1
end
let idn = i(Vctrl)
let idn_0p3 = 1e99
let idn_0p6 = 1e99
let idn_hi = 1e99
meas dc idn_0p3 find idn at=0.3
meas dc idn_0p6 find idn at=0.6
meas dc idn_hi find idn at=$vhi
if idn_0p3 > 1e98 | idn_0p6 > 1e98 | idn_hi > 1e98
  echo "FAIL: dn current not found"
  set failed = 1
end
set dnplot = $curplot
set idn_0p3 = $&idn_0p3
set idn_0p6 = $&idn_0p6
set idn_hi = $&idn_hi

* sweep with both off for the idle current into vctrl
alter Vup dc = 0
alter Vdn dc = 0
dc Vctrl 0.2 1.0 0.01
if length(v(vctrl)) < 81
  echo "FAIL: dc sweep stopped early"
  set failed = 1
end
let idle = i(Vctrl)
let idle_max = 1e99
meas dc idle_max max idle from=0.3 to=$vhi
let idle_min = 1e99
meas dc idle_min min idle from=0.3 to=$vhi
let idle_zero = -i(Vzero)
let idle_zero_max = 1e99
meas dc idle_zero_max max idle_zero from=0.3 to=$vhi
let idle_zero_min = 1e99
meas dc idle_zero_min min idle_zero from=0.3 to=$vhi
if idle_max > 1e98 | idle_min > 1e98 | idle_zero_max > 1e98 | idle_zero_min > 1e98
  echo "FAIL: idle current not found"
  set failed = 1
end

* compute the mismatch over the window, relative to the mean of up and dn
let iup_0p3 = $iup_0p3
let iup_0p6 = $iup_0p6
let iup_hi = $iup_hi
let idn_0p3 = $idn_0p3
let idn_0p6 = $idn_0p6
let idn_hi = $idn_hi
let vc = v(vctrl)
let iup = {$upplot}.iup
let idn = {$dnplot}.idn
let mismatch = 100 * (idn - iup) / ((idn + iup) / 2)
let window = (vc ge 0.3 - 1e-6) & (vc le $vhi + 1e-6)
let mismatch_max = vecmax(abs(mismatch) * window)
let mismatch_0p3 = 100 * (idn_0p3 - iup_0p3) / ((idn_0p3 + iup_0p3) / 2)
let mismatch_0p6 = 100 * (idn_0p6 - iup_0p6) / ((idn_0p6 + iup_0p6) / 2)
let mismatch_hi = 100 * (idn_hi - iup_hi) / ((idn_hi + iup_hi) / 2)

* check signs and the mirror ratio, so a swapped pump or a lost source fails
let ratio_0p6 = (iup_0p6 + idn_0p6) / 2 / 10e-6
if iup_0p6 < 0 | idn_0p6 < 0
  echo "FAIL: pump sign reversed"
  set failed = 1
end
if ratio_0p6 < 3.5 | ratio_0p6 > 4.5
  echo "FAIL: pump ratio outside 3.5 to 4.5"
  set failed = 1
end
let hold_up = $hold_up
let hold_dn = $hold_dn
let hold_res = $hold_res
let hold_res_zero = $hold_res_zero
if abs(hold_up) > 0.1u | abs(hold_dn) > 0.1u
  echo "FAIL: hold does not idle the pump"
  set failed = 1
end
if hold_res < 0 | hold_res > 20k | hold_res_zero < 0 | hold_res_zero > 20k
  echo "FAIL: hold switches do not tie vctrl and vzero to vmid"
  set failed = 1
end
if abs(idle_max) > 0.1u | abs(idle_min) > 0.1u | abs(idle_zero_max) > 0.1u | abs(idle_zero_min) > 0.1u
  echo "FAIL: leakage into vctrl or vzero outside hold above 0.1 uA"
  set failed = 1
end
if mismatch_max > 2
  echo "FAIL: up and dn differ by more than 2 percent in the window"
  set failed = 1
end

echo "vctrl_hi = $vhi"
echo "iup_0p3 = $&iup_0p3"
echo "iup_0p6 = $&iup_0p6"
echo "iup_hi = $&iup_hi"
echo "idn_0p3 = $&idn_0p3"
echo "idn_0p6 = $&idn_0p6"
echo "idn_hi = $&idn_hi"
echo "mismatch_pct_0p3 = $&mismatch_0p3"
echo "mismatch_pct_0p6 = $&mismatch_0p6"
echo "mismatch_pct_hi = $&mismatch_hi"
echo "mismatch_pct_max = $&mismatch_max"
echo "idle_max = $&idle_max"
echo "idle_min = $&idle_min"
echo "hold_up = $&hold_up"
echo "hold_dn = $&hold_dn"
echo "hold_res = $&hold_res"
echo "hold_res_zero = $&hold_res_zero"
echo "idle_zero_max = $&idle_zero_max"
echo "idle_zero_min = $&idle_zero_min"
echo "ratio_0p6 = $&ratio_0p6"
echo "failed = $failed"
wrdata pump_sweep.txt iup idn mismatch
.endc
.end
