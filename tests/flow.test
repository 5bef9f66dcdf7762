# Flow report reader tests

package require tcltest
namespace import tcltest::*
configure -verbose pass

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib flow.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# Route violations
test route-dirty "last router count plus the last antenna count" -body {
    flow::route_violations [case flow_route_dirty.log] [case flow_route_dirty_drc.rpt]
} -result {drc 19 antenna 2 total 21}

test route-clean "a clean route with an empty DRC report" -body {
    flow::route_violations [case flow_route_clean.log] [case flow_route_clean_drc.rpt]
} -result {drc 0 antenna 0 total 0}

test route-report-count "every record of the DRC report counts once" -body {
    flow::drc_report_count [case flow_route_dirty_drc.rpt]
} -result 19

test route-mismatch "a report that disagrees with the log fails" -body {
    flow::route_violations [case flow_route_dirty.log] [case flow_route_clean_drc.rpt]
} -returnCodes error -match glob -result "*ends on 19 violations but*lists 0"

test route-garbled-report "a line outside the DRC record format fails" -body {
    flow::drc_report_count [case flow_route_garbled_drc.rpt]
} -returnCodes error -match glob -result "line 4 of *is not a DRC record*"

test route-cut "a log without the antenna check fails" -body {
    flow::route_violations [case flow_route_cut.log] [case flow_route_clean_drc.rpt]
} -returnCodes error -match glob -result "no line gives the antenna check"

test route-open "a log with unrouted nets fails" -body {
    flow::route_violations [case flow_route_open.log] [case flow_route_clean_drc.rpt]
} -returnCodes error -match glob -result "the route is open*"

test route-missing "a missing DRC report fails" -body {
    flow::route_violations [case flow_route_clean.log] [case flow_route_none.rpt]
} -returnCodes error -match glob -result "no report at *flow_route_none.rpt"

# Slacks
test slack-hold-worse "hold below setup picks hold" -body {
    set slacks [flow::slacks [case flow_timing_slow.rpt]]
    list $slacks [flow::worst_slack $slacks]
} -result {{setup 37.4230 hold 0.8902} 0.8902}

test slack-setup-worse "setup below hold picks setup" -body {
    set slacks [flow::slacks [case flow_timing_setup.rpt]]
    list $slacks [flow::worst_slack $slacks]
} -result {{setup -0.5120 hold 2.0440} -0.5120}

test slack-warning "a timer warning fails" -body {
    flow::slacks [case flow_timing_warning.rpt]
} -returnCodes error -match glob -result "*holds a timer message: Warning:*not found."

test slack-infinite "an infinite slack fails" -body {
    flow::slacks [case flow_timing_infinite.rpt]
} -returnCodes error -match glob -result "*gives hold_slack_ns as 'INF'"

test slack-twice "a figure given twice fails" -body {
    flow::slacks [case flow_timing_twice.rpt]
} -returnCodes error -match glob -result "*gives setup_slack_ns 2 times, not once"

test slack-cut "a report without its hold figure fails" -body {
    flow::slacks [case flow_timing_cut.rpt]
} -returnCodes error -match glob -result "*gives hold_slack_ns 0 times, not once"

test slack-missing "a missing report fails" -body {
    flow::slacks [case flow_timing_none.rpt]
} -returnCodes error -match glob -result "no report at *"

cleanupTests
