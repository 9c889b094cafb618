# ------------------------------------------------------------------------------
# corner_slack.tcl   worst slack of each corner and of the strobe gate
# ------------------------------------------------------------------------------
# The stock reports give the worst slack over both corners together. A latch
# that borrows reads a slack of 0 at its D pin and hands the borrowed time on to
# the checks after its Q, so the worst max slack reads 0 while the enable latch
# of the comparator clock gate borrows; the gate's setup check carries the rest.

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $report w]
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        puts $stream "worst slack $corner $side [sta::worst_slack -scene $corner -$side]"
    }
}

# ==============================================================================
# Comparator clock gate
# ==============================================================================
# The gate's two data checks are read on their own. The flow stops unless the
# enable, launched by a rise of clk, is checked against the fall in the same
# cycle for setup and against that rise itself for hold.

proc edge_time {seconds half} {
    format %.2f [sta::time_sta_ui [expr {round($seconds / $half) * $half}]]
}

proc gate_check {enable corner side} {
    set ends [find_timing_paths -to $enable -scenes $corner -path_delay $side]
    if {[llength $ends] != 1 || ![[lindex $ends 0] is_data_check]} {
        error "no $side data check at [get_full_name $enable] for corner $corner"
    }
    set end  [lindex $ends 0]
    set path [$end path]
    set edge [$end target_clk_edge]
    set clock [sta::find_clock clk]
    set half [expr {[$clock period] / 2}]

    # launch edge from the path's tag, capture edge from the check's clock path
    if {![regexp {^\d+ \S+ [v^](?:min|max) (\S+) ([v^]) } [$path tag] -> launch_clock launch_mark]} {
        error "unreadable launch clock in '[$path tag]'"
    }
    set launch [expr {[$end data_arrival_time] - [$path arrival] + [lindex [$clock waveform] 0]}]
    set capture [expr {[$end data_required_time] - [[$end target_clk_path] arrival] + [$edge time]}]
    set capture_mark [$edge transition]

    lassign [dict get {max {v 1} min {^ 0}} $side] expected_mark expected_halves
    if {$launch_clock ne "clk" || $launch_mark ne "^"
        || [sta::get_name [$edge clock]] ne "clk" || $capture_mark ne $expected_mark
        || abs(($capture - $launch) / $half - $expected_halves) > 0.05} {
        set check [dict get {max setup min hold} $side]
        error "gate $check check at corner $corner runs from $launch_clock $launch_mark at\
               [edge_time $launch $half] to [sta::get_name [$edge clock]] $capture_mark at\
               [edge_time $capture $half]"
    }
    list [get_property $end slack] [edge_time $launch $half] $capture_mark [edge_time $capture $half]
}

set strobe_enable [get_pins -of_objects [get_nets cmp_en_latched] -filter "direction == input"]
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        lassign [gate_check $strobe_enable $corner $side] slack launch mark capture
        puts $stream "gate slack $corner $side $slack"
        puts $stream "gate edges $corner $side launch clk ^ $launch capture clk $mark $capture"
    }
}
close $stream

# paths behind the figures
foreach corner $::env(CORNERS) {
    report_checks -scenes $corner -path_delay min_max -format full_clock_expanded >> $report
    report_checks -scenes $corner -path_delay min_max -format full_clock_expanded -to $strobe_enable >> $report
}
