* welkin-tline analog core

* The logic drives b3..b0, hold, rstb and en; fb and vctrl are brought out for test.
* Each group has its own supply pin, tied to vdd in tline_pll: vddo pair and bank, vddr recoverers,
* vddb buffers, vdds spine drivers, vddd dividers, vddp PFD and pump, vddi bias.
.subckt tline_core ref b3 b2 b1 b0 hold rstb en clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vctrl
+ vddo vddr vddb vdds vddd vddp vddi vss

* oscillator, taps and spines
xosc b3 b2 b1 b0 vctrl vbn clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 ck0 vddo vddr vddb vdds vddd vss tline_osc

* divide by 32 on tap 1, after the input stage inside the oscillator
xdiv2a ck0 div2 vddd vss div2
xdiv2b div2 div4 vddd vss div2
xdiv8 div4 rstb fb vddd vss div8

* phase detector, pump and filter
xpfd ref fb up upb dn dnb vddp vss pfd
xpump up upb dn dnb hold ipump vctrl vzero vmid vddp vss cpump
xlpf vctrl vzero vss lpf

* bias
xbias en hold vbn ipump vmid vddi vss bias
.ends tline_core
