# -----------------------------------------------------------------------------
# sta.tcl   Slack, SDF and power of the routed logic
# -----------------------------------------------------------------------------
# Environment: STA_CORNER (slow, fast or typical), STA_LIB, STA_NETLIST,
# STA_SPEF, STA_SDC, at slow and fast STA_SDF, and at typical STA_VCD and
# STA_VCD_SCOPE.
set corner $::env(STA_CORNER)

read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design pll_ctrl
read_sdc $::env(STA_SDC)

# Power at the lock rate
# In lock the divider runs at the reference rate, so clk_div is given
# 10 ns here in place of its 7.0 ns search bound.
if {$corner eq "typical"} {
    create_clock -name clk_div -period 10.0 [get_ports clk_div]
}
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

puts "corner $corner"
if {$corner eq "typical"} {
    read_vcd -scope $::env(STA_VCD_SCOPE) $::env(STA_VCD)
    puts "annotation begin"
    report_activity_annotation
    puts "annotation end"
    report_power -digits 6
} else {
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -group_path_count 5 -format end
    report_checks -path_delay min -group_path_count 5 -format end
    write_sdf -digits 4 $::env(STA_SDF)
}
puts "cells [llength [get_cells *]]"
