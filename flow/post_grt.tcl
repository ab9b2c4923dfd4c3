# -----------------------------------------------------------------------------
# post_grt.tcl   Antenna jumpers with margin after global routing
# -----------------------------------------------------------------------------
# Nets within 30 % of the antenna ratio get a jumper now. Detailed routing
# otherwise finds one or two of them, inserts diodes, and runs pin access and
# routing again. One pass is enough, because further ones only retry nets
# that a jumper cannot help.
repair_antennas -ratio_margin 30 -jumper_only -iterations 1
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log
