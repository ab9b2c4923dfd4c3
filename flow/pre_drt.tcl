# -----------------------------------------------------------------------------
# pre_drt.tcl   Detailed routing on the pin access of global routing
# -----------------------------------------------------------------------------
# Global routing runs pin access and keeps it current through its repairs,
# and the database holds the result. The first detailed route reuses it
# rather than spend another two minutes on it. A later run, after diodes
# have been inserted, computes pin access afresh as the stock flow does.
rename detailed_route stock_detailed_route

proc detailed_route {args} {
    if {![info exists ::pin_access_reused]} {
        set ::pin_access_reused 1
        lappend args -no_pin_access
    }
    return [uplevel 1 [list stock_detailed_route {*}$args]]
}
