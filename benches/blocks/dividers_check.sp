welkin-tline divider chain measurement check
.include corner.spice
.include sg13g2_stdcell.spice
.include divin.spice
.include div2.spice
.include div8.spice

.param fin=4g tin={1/fin} tedge=35p trst={4/fin}

* supplies
Vdd vdd 0 {vdd}
Vchain vddc 0 {vdd}
Vrst rstb 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})

* oscillator tap buffer onto the 150 fF spine
Vsrc src 0 pulse(0 {vdd} {tin/2} {tedge} {tedge} {tin/2-tedge} {tin})
Rsrc src drvin 50
xdrv1 drvmid drvin vdd 0 sg13g2_inv_16
xdrv2 spine drvmid vdd 0 sg13g2_inv_16
xdrv3 spine drvmid vdd 0 sg13g2_inv_16
xdrv4 spine drvmid vdd 0 sg13g2_inv_16
xspine spine 0 cparasitic c=150f

* divide by 16 only, so the measurement must reject it
Vwire spine clk 0
xdivin clk ck vddc 0 divin
xdiva ck qa vddc 0 div2
xdiv8 qa rstb q vddc 0 div8
Vqb qa qb 0

* known 10 fF on the sensed pin
Vsense spine known 0
Cknown known 0 10f

* feedback input of the PFD and its wire
xpfd pfdq pfdqn q vdd rstb vdd 0 sg13g2_dfrbp_1
xwire q 0 cparasitic c=5f

.option noinit

.control
set flist = ( 4.0e9 )
.endc

.include dividers_measure.sp

.control
* check the divide-by-16 chain was rejected and the known load read back
let check_ratio = (abs(ratio1 - 16) lt 0.1) * (found = 1) * (ok = 0)
let check_cin = abs(cin - 10f) lt 0.5f
echo check_ratio16_rejected = $&check_ratio
echo check_cin_known = $&check_cin
set check_first = "$&check_ratio $&check_cin"

* hold reset so that q never moves, every q measure must fail
alterparam trst = 1
.endc

.include dividers_measure.sp

.control
let check_missing = (found = 0) * (ok = 0)
echo check_missing_q_rejected = $&check_missing
let check_all = check_missing
foreach passed $check_first
  let check_all = check_all * $passed
end
echo check_all = $&check_all
.endc
.end
