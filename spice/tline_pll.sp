* welkin-tline PLL, whole IP

* The logic is the netlist of kit cells that benches/pll/logic_spice.py writes from the gate-level
* Verilog; include it beside this file. vctrl stays inside.
.subckt tline_pll vdd vss ref rst_n reg_addr_2 reg_addr_1 reg_addr_0
+ reg_wdata_7 reg_wdata_6 reg_wdata_5 reg_wdata_4 reg_wdata_3 reg_wdata_2 reg_wdata_1 reg_wdata_0 reg_we
+ reg_rdata_7 reg_rdata_6 reg_rdata_5 reg_rdata_4 reg_rdata_3 reg_rdata_2 reg_rdata_1 reg_rdata_0
+ clk_7 clk_6 clk_5 clk_4 clk_3 clk_2 clk_1 clk_0 lock cal_fail

* analog core
xcore ref b3 b2 b1 b0 hold rstb en clk_0 clk_1 clk_2 clk_3 clk_4 clk_5 clk_6 clk_7 fb vctrl
+ vdd vdd vdd vdd vdd vdd vdd vss tline_core

* logic, clocked by ref, counting fb
xctrl vdd vss ref rst_n fb reg_addr_0 reg_addr_1 reg_addr_2
+ reg_wdata_0 reg_wdata_1 reg_wdata_2 reg_wdata_3 reg_wdata_4 reg_wdata_5 reg_wdata_6 reg_wdata_7 reg_we
+ reg_rdata_0 reg_rdata_1 reg_rdata_2 reg_rdata_3 reg_rdata_4 reg_rdata_5 reg_rdata_6 reg_rdata_7
+ b0 b1 b2 b3 hold rstb en lock cal_fail tline_ctrl
.ends tline_pll
