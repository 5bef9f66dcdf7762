# Decision timing

source [file join [file dirname [info script]] fixture.tcl]

namespace eval decision {}

# Read the latch output at one time and name its rail
proc decision::latch_rail {name time} {
    set vdd $fixture::vdd
    set level [ngspice::measure $name "find v(above) at=$time"]
    if {$level > 0.8 * $vdd} {
        return [list high $level]
    }
    if {$level < 0.2 * $vdd} {
        return [list low $level]
    }
    return [list undecided $level]
}

# Time from the clock pin's rise to the latch output's edge
# The far-side decision must have left the latch on the opposite rail, read both
# once it has latched and just before the timed edge, and the timed edge must
# move it across within the 0.9 us window.
proc decision::timed_decision {previous start direction} {
    set vdd $fixture::vdd
    set half [expr {$vdd / 2.0}]
    set window 0.9e-6
    set from [expr {$start - 0.1e-6}]
    if {$previous + $window >= $from} {
        error "far-side decision at [format %.1f [expr {$previous * 1e6}]] us is not latched before the timed edge"
    }
    if {$direction eq "rise"} {
        set opposite low
        set expected high
    } else {
        set opposite high
        set expected low
    }

    # check the far-side decision
    lassign [latch_rail far_at [expr {$previous + $window}]] far far_level
    lassign [latch_rail before_at $from] before before_level
    if {$far ne $opposite || $before ne $opposite} {
        error "far-side decision before the $direction at [format %.1f [expr {$start * 1e6}]] us read $far ([format %.3f $far_level] V), latch $before ([format %.3f $before_level] V) before the edge"
    }

    # check the timed decision
    lassign [latch_rail after_at [expr {$start + $window}]] after after_level
    if {$after ne $expected} {
        error "latch did not $direction at [format %.1f [expr {$start * 1e6}]] us ([format %.3f $before_level] V to [format %.3f $after_level] V)"
    }

    # time it from the clock pin
    set time [ngspice::measure t_$direction "trig v(clk) val=$half td=$from rise=1 targ v(above) val=$half td=$from $direction=1"]
    if {!($time > 0 && $time < $window)} {
        error "latch $direction at [format %.1f [expr {$time * 1e9}]] ns from the clock edge at [format %.1f [expr {$start * 1e6}]] us"
    }
    return $time
}

# Rising and falling decision times at code 8 and trim word 32 about a trip
# Each timed decision, 5 mV past the trip, follows one 50 mV on the other side.
# The clock stops for 70 us while the 10 kohm and 1 nF pin settles on the new level.
proc decision::times {trip} {
    set overdrive 0.005
    set away 0.050
    set settle 70e-6
    set phase [expr {$settle + 3e-6}]
    set vdd [fixture::setting SIGNOFF_VDD]
    set levels [list [expr {$trip - $away}] [expr {$trip + $overdrive}] [expr {$trip + $away}] [expr {$trip - $overdrive}]]
    set eh [list 0 [expr {$vdd - [lindex $levels 0]}]]
    set clock {0 0}
    set edges {}
    set guide {}
    for {set index 0} {$index < 4} {incr index} {
        set begin [expr {$index * $phase}]
        if {$index > 0} {
            lappend eh [expr {$begin}] [expr {$vdd - [lindex $levels [expr {$index - 1}]]}]
            lappend eh [expr {$begin + 100e-9}] [expr {$vdd - [lindex $levels $index]}]
        }
        set phase_edges {}
        foreach offset {0 1e-6} {
            set rise [expr {$begin + $settle + $offset}]
            set fall [expr {$rise + 0.5e-6}]
            lappend phase_edges $rise
            lappend clock $rise 0 [expr {$rise + 100e-12}] $vdd $fall $vdd [expr {$fall + 100e-12}] 0

            # Guide the step through the precharge as well, for 200 ns after the
            # falling edge. A 10 ns step while outp and outn rise lets the Newton
            # solve land the output latch in its other state, which no decision
            # asked for.
            lappend guide $rise [list $fall 1e-9 200]
        }
        lappend edges $phase_edges
    }
    set stop [expr {4 * $phase}]

    # run the timed deck at code 8 and trim word 32
    fixture::start 1e-6 timed "pwl([join $eh])" "pwl([join $clock])" $guide
    fixture::code 8
    fixture::trim 32
    ngspice::command "tran 10n $stop"

    # time the rising and falling decisions, each after the last far-side one
    set rise [timed_decision [lindex $edges 0 end] [lindex $edges 1 0] rise]
    set fall [timed_decision [lindex $edges 2 end] [lindex $edges 3 0] fall]
    ngspice::stop
    return [list $rise $fall]
}
