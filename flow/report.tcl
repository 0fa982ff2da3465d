# Final timing and checks

# Load the routed block at both corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# Worst slacks over the corners
# An unconstrained design reports a slack near 1e30, so anything that large is refused.
proc worst { min_max } {
    set slack 1e30
    foreach corner $::env(CORNERS) {
        set slack [expr {min($slack, [sta::worst_slack -$min_max -corner $corner])}]
    }
    if {abs($slack) > 1e6} {
        error "no constrained $min_max path"
    }
    return [format %.4f $slack]
}
set setup [worst max]
set hold [worst min]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# Routing and antenna violations
set drc [[ord::get_db_block] findMarkerCategory DRC]
if {$drc eq "NULL"} {
    error "6_final.odb holds no routing DRC markers"
}
set antenna [check_antennas]

puts "lervia_setup_slack_ns $setup"
puts "lervia_hold_slack_ns $hold"
puts "lervia_violations [expr {[$drc getMarkerCount] + $antenna}]"
