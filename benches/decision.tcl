# Decision time bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]
source [file join [file dirname [info script]] lib settled.tcl]
source [file join [file dirname [info script]] lib decision.tcl]

fixture::main {
    # find the comparator's own trip at code 8
    puts "decision: code 8 at trim word 32, own trip first"
    set trip [fixture::own_trip 8 32]
    puts "decision: trip at [format %.2f [expr {$trip * 1e3}]] mV"

    # Check the hysteresis against 5 mV. Find the trip after an above decision, and
    # decide 5 mV either side of it after a below one, each 70 us after the last.
    # The timed decisions alone miss up to 10 mV of hysteresis when the quick trip
    # lies midway between the trips after either side.
    settled::start settled
    fixture::code 8
    fixture::trim 32
    set after_above [dict get [search::trip {settled::after 1} [expr {$trip - 0.004}] [expr {$trip + 0.004}] 0.5e-3] trip]
    puts "decision: trip after an above decision at [format %.2f [expr {$after_above * 1e3}]] mV"
    foreach {offset expected} {0.005 1 -0.005 0} {
        set level [expr {$after_above + $offset}]
        if {[dict get [settled::after 0 $level] above] != $expected} {
            error "decision at [format %.2f [expr {$level * 1e3}]] mV after a below one read [expr {$expected ? {below} : {above}}], so the hysteresis exceeds 5 mV"
        }
    }
    ngspice::stop

    # time a rising and a falling decision, and keep the slower
    lassign [decision::times $trip] rise fall
    puts "decision: [format %.1f [expr {$rise * 1e9}]] ns rising, [format %.1f [expr {$fall * 1e9}]] ns falling"
    figures::print t_decide_ns [figures::worst [list $rise $fall]] 1e9 2
}
