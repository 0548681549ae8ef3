# One corner a session, so that a divided clock's latency is that corner's own.
foreach library $::env(GIRTA_LIBERTY) {
    read_liberty $library
}
read_db $::env(GIRTA_ODB)
read_spef $::env(GIRTA_SPEF)

set ::clock_tree_built 1
read_sdc $::env(GIRTA_SDC)

# The SDC's set_load is timed wrongly until the parasitics are read again.
read_spef $::env(GIRTA_SPEF)

# SLACK
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e-6} {
        error "no constrained path: worst slack [sta::format_time $slack 3]"
    }
}

# WORST PATHS TO THE LOG
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format end -group_path_count 3

# CELLS AND AREA
# Fillers, decaps and tap cells are left out.
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {^(CORE_SPACER|CORE_WELLTAP|CORE_ANTENNACELL|CORE_FEEDTHROUGH|ENDCAP.*)$} [$master getType]]} {
        continue
    }
    set signal 0
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] in {SIGNAL CLOCK}} { set signal 1 }
    }
    if {!$signal} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

set report [open $::env(GIRTA_REPORT) w]
puts $report "setup_slack_ps = [sta::format_time $setup 3]"
puts $report "hold_slack_ps = [sta::format_time $hold 3]"
puts $report "cells = $cells"
puts $report "area_um2 = [format %.3f $area]"
close $report
