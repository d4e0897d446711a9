welkin-tline divider chain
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

* chain, with a 0 V sense source on the first clock pin
Vsense spine clk 0
xdivin clk ck vddc 0 divin
xdiva ck qa vddc 0 div2
xdivb qa qb vddc 0 div2
xdiv8 qb rstb q vddc 0 div8

* feedback input of the PFD and its wire
xpfd pfdq pfdqn q vdd rstb vdd 0 sg13g2_dfrbp_1
xwire q 0 cparasitic c=5f

.option noinit

.control
op
let vsup = v(vdd)

* pick the band ends of the corner from its supply
if vsup < 1.17
  set flist = ( 3.3e9 4.0e9 4.3e9 )
  echo band = ss_hot
else
  if vsup > 1.23
    set flist = ( 3.7e9 4.0e9 4.75e9 )
    echo band = ff_cold
  else
    set flist = ( 3.5e9 4.0e9 4.5e9 )
    echo band = tt
  end
end

.endc

.include dividers_measure.sp
.end
