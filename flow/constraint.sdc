# -----------------------------------------------------------------------------
# constraint.sdc   Clocks, port budgets and crossings of pll_ctrl
# -----------------------------------------------------------------------------
current_design pll_ctrl

# Clocks
# clk_div reaches 2.75 GHz / 21 during the band search
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name clk_div -period 7.0  [get_ports clk_div]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Register bus, clocked on clk_ref
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  -clock clk_ref -max 4.0 $bus_inputs
set_input_delay  -clock clk_ref -min 0.5 $bus_inputs
set_output_delay -clock clk_ref -max 4.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {reg_rdata[*]}]

# Enables, band and lock to the analog blocks, clocked on clk_ref
set ref_outputs [get_ports {band[*] vco_en div_en cp_en park lock}]
set_output_delay -clock clk_ref -max 3.0 $ref_outputs
set_output_delay -clock clk_ref -min 0.0 $ref_outputs

# Ratio and error to the counter and the DAC
# Both leave on the falling clk_div edge. The counter loads ndiv and the DAC
# latches qerr by the next rising edge, so 1.0 ns of that half period is
# given to the analog side.
set div_outputs [get_ports {ndiv[*] qerr[*]}]
set_output_delay -clock clk_div -max 1.0 $div_outputs
set_output_delay -clock clk_div -min 0.0 $div_outputs

# Reset
# rst_n is asserted asynchronously, and each domain releases it through its
# own two-flop reset synchroniser, so no timed path starts at the port.
set_false_path -from [get_ports rst_n]

# =============================================================================
# Crossings between clk_ref and clk_div
# =============================================================================
# The two clocks are asynchronous during the band search. Every crossing
# below is bounded without clock latency, and its hold check is false
# because the receiving side never samples it on a fixed edge relation.

# Commit request and acknowledge, each into the first flop of a synchroniser
set request_meta     [get_cells {u_regs.u_sync_request.meta*}]
set acknowledge_meta [get_cells {u_regs.u_sync_acknowledge.meta*}]
set_max_delay 3.0 -ignore_clock_latency -from [get_cells {u_regs.request*}] -to $request_meta
set_false_path -hold -from [get_cells {u_regs.request*}] -to $request_meta
set_max_delay 3.0 -ignore_clock_latency -from [get_cells {u_regs.acknowledge*}] -to $acknowledge_meta
set_false_path -hold -from [get_cells {u_regs.acknowledge*}] -to $acknowledge_meta

# Committed ratio
# nint_hold and frac_hold are loaded before request rises and hold still
# until acknowledge returns, so they are settled for two clk_div cycles
# before nint_div and frac_div take them. One clk_div period bounds them.
set ratio_hold [get_cells {u_regs.nint_hold* u_regs.frac_hold*}]
set ratio_div  [get_cells {u_regs.nint_div* u_regs.frac_div*}]
set_max_delay 7.0 -ignore_clock_latency -from $ratio_hold -to $ratio_div
set_false_path -hold -from $ratio_hold -to $ratio_div

# Divider count for the band search
# The count is Gray-coded, so a bound below one clk_div period keeps every
# sample within one count of the truth. It is read only while stopped.
set count_gray [get_cells {u_div_count.gray*}]
set count_meta [get_cells {u_div_count.u_sync.meta*}]
set_max_delay 5.0 -ignore_clock_latency -from $count_gray -to $count_meta
set_false_path -hold -from $count_gray -to $count_meta

# Lock window gate
# The gate leaves on the falling clk_ref edge, half a period away from the
# divider edges that trail the rising edge in lock (0 to 3 ns). 2.0 ns keeps
# it clear of them on both sides, with room for skew between the two trees.
set gate      [get_cells {u_lock_detect.gate$*}]
set gate_meta [get_cells {u_lock_detect.u_sync_gate.meta*}]
set_max_delay 2.0 -ignore_clock_latency -from $gate -to $gate_meta
set_false_path -hold -from $gate -to $gate_meta

# Lock window count
# count_div holds still while the gate is low, and clk_ref uses it twelve
# reference cycles after the gate fell, so one clk_div period bounds it.
set window_count [get_cells {u_lock_detect.count_div*}]
set window_meta  [get_cells {u_lock_detect.u_sync_count.meta*}]
set_max_delay 7.0 -ignore_clock_latency -from $window_count -to $window_meta
set_false_path -hold -from $window_count -to $window_meta

# Ratio of the first period after standby
# wake_change takes the kept ratio and error with nint_div and frac_div on
# every falling reference edge while div_en is low after a standby, and only
# its value at the release is sent, taken at least 32 cycles after the divider
# stopped. One reference period bounds it.
set wake_sources [get_cells {u_mash111.qerr* u_mash111.ndiv_code* u_regs.nint_div* u_regs.frac_div*}]
set wake_change  [get_cells {wake_change*}]
set_max_delay 10.0 -ignore_clock_latency -from $wake_sources -to $wake_change
set_false_path -hold -from $wake_sources -to $wake_change

# wake_change clears on the falling reference edge after div_en rises, which
# with a reference duty of 45 to 55 % is about 1.5 ns or more after the
# counter's load at the release, within a prescaler period of div_en. The
# counter's next load comes 21 to 28 VCO periods after that one, at least
# 3.2 ns after the falling edge at 2.48 GHz. 3.0 ns, the analog side's 1.0 ns
# included, keeps the ratio settled before that load.
set_max_delay 3.0 -ignore_clock_latency -from $wake_change -to [get_ports {ndiv[*]}]
set_false_path -hold -from $wake_change -to [get_ports {ndiv[*]}]
