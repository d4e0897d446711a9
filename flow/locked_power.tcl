# Power in LOCKED at the typical Liberty

# read the routed block
read_liberty $::env(TLINE_LIBERTY)
read_verilog $::env(TLINE_NETLIST)
link_design tline_ctrl
read_sdc $::env(TLINE_SDC)
read_spef $::env(TLINE_SPEF)

# clock both domains at the simulated reference
# The flow's constraints give div_clk its fastest period, and the clock pins' power follows the
# constraint's period rather than the dump, so in lock div_clk is set to the reference's.
foreach clock {ref div_clk} {
  create_clock -name $clock -period $::env(TLINE_PERIOD_NS) [get_ports $clock]
}
set_propagated_clock [all_clocks]

# annotate the locked window and report
read_vcd -scope tb_locked/dut $::env(TLINE_VCD)
report_activity_annotation > $::env(TLINE_ANNOTATION)
report_activity_annotation -report_unannotated > $::env(TLINE_UNANNOTATED)
report_power -format json -digits 4 > $::env(TLINE_POWER)
