# -----------------------------------------------------------------------------
# post_cts.tcl   Output clock branch and timing repair after CTS
# -----------------------------------------------------------------------------
# =============================================================================
# Clock branch of the ratio and error outputs
# =============================================================================
# ndiv and qerr leave on the falling clk_div edge, and the SDC leaves 1.0 ns of
# the half period to the analog side. The tree reaches its registers about
# 1.5 ns after the port at the slow corner, which is more than the output
# path can spare, so their flops are moved onto one buffer fed straight from
# the port. They capture from the tree's registers, whose clock is later, so
# their hold checks gain what their setup checks lose.
set block        [ord::get_db_block]
set port_net     [$block findNet clk_div]
set branch_cell  sky130_fd_sc_hd__clkbuf_4
set branch_pins  {}
set sum_x 0
set sum_y 0

if {$port_net eq "NULL"} {
    error "post_cts: no net clk_div"
}
foreach inst [$block getInsts] {
    if {![regexp {^u_mash111\.(ndiv_code|qerr)\\?\[\d+\\?\]} [$inst getName]]} {
        continue
    }
    set clock_pin [$inst findITerm CLK_N]
    if {$clock_pin eq "NULL"} {
        error "post_cts: [$inst getName] has no CLK_N pin"
    }
    lappend branch_pins $clock_pin
    set box [$inst getBBox]
    set sum_x [expr {$sum_x + ([$box xMin] + [$box xMax]) / 2}]
    set sum_y [expr {$sum_y + ([$box yMin] + [$box yMax]) / 2}]
}
# 5 ratio bits less the one that synthesis keeps constant, and 9 error bits
if {[llength $branch_pins] < 13} {
    error "post_cts: found [llength $branch_pins] output flops of ndiv and qerr"
}

set master [[ord::get_db] findMaster $branch_cell]
set buffer [odb::dbInst_create $block $master clkbuf_div_outputs]
set branch [odb::dbNet_create $block clknet_div_outputs]
$branch setSigType CLOCK
[$buffer findITerm A] connect $port_net
[$buffer findITerm X] connect $branch
foreach clock_pin $branch_pins {
    $clock_pin disconnect
    $clock_pin connect $branch
}

# buffer at the flops' centre, legalised by the placement below
set count [llength $branch_pins]
$buffer setLocation [expr {$sum_x / $count}] [expr {$sum_y / $count}]
$buffer setPlacementStatus PLACED
puts "post_cts: [llength $branch_pins] ndiv and qerr flops on $branch_cell clkbuf_div_outputs"

# =============================================================================
# Timing repair
# =============================================================================
# The SDC is read again so that its port budgets follow the built tree.
set ::clock_tree_built 1
source $::env(PLL_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
