# Settled decision probes

source [file join [file dirname [info script]] fixture.tcl]

namespace eval settled {
    variable far 0.050
    variable rises {0.5e-6 1.5e-6 71.5e-6}
    variable stop 72u
    variable step 0.5u
    variable move 2.2e-6
    variable mover settled::levels
}

# Set the time from the second decision to the probed one, and the longest step
# Times are rounded to six digits, so that a gap of 70 us gives exactly the
# clock and stop time of the fixed probe.
proc settled::gap {seconds {longest 0.5e-6}} {
    variable rises
    variable stop
    variable step
    foreach value [list $seconds $longest] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "bad gap or step '$value'"
        }
    }
    set third [format %.6g [expr {1.5e-6 + $seconds}]]
    set rises [list 0.5e-6 1.5e-6 $third]
    set stop [format %.6g [expr {$third + 0.5e-6}]]
    set step [format %.6g $longest]
    return $rises
}

# Clock corners and step guide of three 0.5 us pulses
# Guide the step through each precharge as well as each decision, because a long
# step there can flip the output latch and lose the decision that the next follows.
proc settled::waves {vdd rises} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "bad supply '$vdd'"
    }
    set clock {0 0}
    set guide {}
    set last 0.0
    foreach rise $rises {
        if {![string is double -strict $rise] || $rise <= $last} {
            error "each clock rise must be a time after the last pulse: '$rises'"
        }
        set fall [expr {$rise + 0.5e-6}]
        lappend clock $rise 0 [expr {$rise + 100e-12}] $vdd $fall $vdd [expr {$fall + 100e-12}] 0
        lappend guide $rise [list $fall 1e-9 200]
        set last [expr {$fall + 100e-12}]
    }
    return [list "pwl([join $clock])" $guide]
}

# Start ngspice on a deck whose V_EH steps between the second and third decisions
# The first two decisions sit at the far level, and the first one after the
# operating point is discarded. V_EH then moves to the probed level and the
# clock stops for the gap (70 us unless set) while the 10 kohm and 1 nF pin
# settles. A given V_EH wave replaces the pulse, for a mover of its own.
proc settled::start {name {wave ""}} {
    variable rises
    variable move
    set vdd [fixture::setting SIGNOFF_VDD]
    lassign [waves $vdd $rises] clock guide
    set level [expr {$vdd - 0.1}]
    if {$wave eq ""} {
        set wave "pulse($level $level $move 100n 100n 1 2)"
    }
    fixture::start 1e-6 $name $wave $clock $guide
}

# Set V_EH to a first level, then to a second one after the second decision
proc settled::levels {first second} {
    variable move
    foreach level [list $first $second] {
        if {![string is double -strict $level]} {
            error "bad V_EH level '$level'"
        }
    }
    ngspice::command "alter @veh_src\[pulse\] = \[ $first $second $move 1e-07 1e-07 1 2 \]"
}

# Read the latch output at one time as 0 or 1
proc settled::latch {name time headroom} {
    set vdd $fixture::vdd
    set level [ngspice::measure $name "find v(above) at=$time"]
    if {$level > 0.8 * $vdd} {
        return 1
    }
    if {$level < 0.2 * $vdd} {
        return 0
    }
    error "undecided latch output [format %.3f $level] V at [format %.2f [expr {$time * 1e6}]] us, headroom [format %.2f [expr {$headroom * 1e3}]] mV"
}

# Read the pins at one clock edge and the latch before the clock falls
proc settled::read {edge headroom} {
    set store [ngspice::measure store_at "find v(vstore) at=$edge"]
    set harvest [ngspice::measure eh_at "find v(veh) at=$edge"]
    set above [latch above_at [expr {$edge + 0.45e-6}] $headroom]
    return [dict create above $above pin [expr {$store - $harvest}]]
}

# Quick probe: two decisions 1 us apart at one headroom, the second read
proc settled::quick {headroom} {
    variable rises
    variable mover
    set level [expr {$fixture::vdd - $headroom}]
    {*}$mover $level $level
    ngspice::command "tran 5n 2u"
    return [read [lindex $rises 1] $headroom]
}

# Probe a gap after a decision 50 mV to one side, 1 for above and 0 for below
proc settled::after {side headroom} {
    variable far
    variable rises
    variable stop
    variable step
    variable mover
    set vdd $fixture::vdd
    set previous [expr {$side ? $headroom + $far : $headroom - $far}]
    {*}$mover [expr {$vdd - $previous}] [expr {$vdd - $headroom}]

    # Let the step grow (to 0.5 us unless set) while the clock is stopped. The
    # guide bounds it at every edge, and the settling pin is read at the edge.
    ngspice::command "tran 5n $stop 0 $step"

    # check the decision that this one follows
    set edge [lindex $rises 2]
    if {[latch before_at [expr {$edge - 0.1e-6}] $headroom] != $side} {
        error "decision at [format %.2f [expr {$previous * 1e3}]] mV did not leave the latch [expr {$side ? {above} : {below}}]"
    }
    return [read $edge $headroom]
}

# Rising codes from a comma list in an environment variable, or the defaults
proc settled::codes {name defaults} {
    set text ""
    if {[info exists ::env($name)]} {
        set text $::env($name)
    }
    if {[string trim $text] eq ""} {
        return $defaults
    }
    set codes [string map {, " "} $text]
    set previous -1
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 15 || $code <= $previous} {
            error "$name must be rising codes from 0 to 15: '$text'"
        }
        set previous $code
    }
    return $codes
}
