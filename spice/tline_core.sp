* welkin-tline analog core

* The logic drives b3..b0, hold, rstb and en; fb and vctrl are brought out for test.
.subckt tline_core ref b3 b2 b1 b0 hold rstb en clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vctrl vdd vss

* oscillator, taps and spines
xosc b3 b2 b1 b0 vctrl vbn clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 vdd vdd vss tline_osc

* divide by 32 on tap 1
xdivin clk0 ck0 vdd vss divin
xdiv2a ck0 div2 vdd vss div2
xdiv2b div2 div4 vdd vss div2
xdiv8 div4 rstb fb vdd vss div8

* phase detector, pump and filter
xpfd ref fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb hold ipump vctrl vzero vmid vdd vss cpump
xlpf vctrl vzero vss lpf

* bias
xbias en vbn ipump vmid vdd vss bias
.ends tline_core
