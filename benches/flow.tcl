# Stock flow bench of the search logic

source [file join [file dirname [info script]] lib flow.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

fconfigure stdout -buffering line
if {[catch {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set: run this bench through signoff"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]

    # Place, route and time
    exec tclsh [file join $flow::root flow run.tcl] $folder >@ stdout 2>@ stderr

    # Read the route
    set logs [file join $folder logs sky130hd haztrip_search base]
    set reports [file join $folder reports sky130hd haztrip_search base]
    set route [flow::route_violations [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
    puts "flow: [dict get $route drc] DRC violations after detailed routing, [dict get $route antenna] nets over the antenna rule"

    # Read the slacks at each library
    foreach corner {slow fast} {
        set slacks [flow::slacks [file join $folder timing_$corner.rpt]]
        puts [format "flow: %s library, setup slack %.3f ns, hold slack %.3f ns" \
            $corner [dict get $slacks setup] [dict get $slacks hold]]
        set worst($corner) [flow::worst_slack $slacks]
    }

    figures::print route_violations [dict get $route total] 1.0 0
    figures::print slack_slow_ns $worst(slow)
    figures::print slack_fast_ns $worst(fast)
} message]} {
    puts "bench failed: $message"
    exit 1
}
