# Decision time bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

# Time from the clock pin's rise to the latch output's edge, checking the edge is a decision
proc timed_decision {start direction} {
    set vdd $fixture::vdd
    set half [expr {$vdd / 2.0}]
    set before [ngspice::measure before_at "find v(above) at=[expr {$start - 0.1e-6}]"]
    set after [ngspice::measure after_at "find v(above) at=[expr {$start + 0.9e-6}]"]
    if {$direction eq "rise"} {
        set moved [expr {$before < 0.2 * $vdd && $after > 0.8 * $vdd}]
    } else {
        set moved [expr {$before > 0.8 * $vdd && $after < 0.2 * $vdd}]
    }
    if {!$moved} {
        error "latch did not $direction at [format %.1f [expr {$start * 1e6}]] us ([format %.3f $before] V to [format %.3f $after] V)"
    }
    set from [expr {$start - 0.05e-6}]
    return [ngspice::measure t_$direction "trig v(clk) val=$half td=$from rise=1 targ v(above) val=$half td=$from $direction=1"]
}

fixture::main {
    set overdrive 0.005
    set away 0.050
    set settle 70e-6
    set phase [expr {$settle + 3e-6}]

    # find the comparator's own trip at code 8
    puts "decision: code 8 at trim word 32, own trip first"
    fixture::start 1e-6 trip
    fixture::code 8
    fixture::trim 32
    set trip [dict get [search::trip fixture::decide 0.040 0.160] trip]
    ngspice::stop
    puts "decision: trip at [format %.2f [expr {$trip * 1e3}]] mV"

    # Each timed decision follows one 50 mV on the other side. The clock stops for
    # 70 us while the 10 kohm and 1 nF pin settles on the new level.
    set vdd [fixture::setting SIGNOFF_VDD]
    set levels [list [expr {$trip - $away}] [expr {$trip + $overdrive}] [expr {$trip + $away}] [expr {$trip - $overdrive}]]
    set eh [list 0 [expr {$vdd - [lindex $levels 0]}]]
    set clock {0 0}
    for {set index 0} {$index < 4} {incr index} {
        set begin [expr {$index * $phase}]
        if {$index > 0} {
            lappend eh [expr {$begin}] [expr {$vdd - [lindex $levels [expr {$index - 1}]]}]
            lappend eh [expr {$begin + 100e-9}] [expr {$vdd - [lindex $levels $index]}]
        }
        foreach offset {0 1e-6} {
            set rise [expr {$begin + $settle + $offset}]
            lappend clock $rise 0 [expr {$rise + 100e-12}] $vdd [expr {$rise + 0.5e-6}] $vdd [expr {$rise + 0.5e-6 + 100e-12}] 0
        }
    }
    set stop [expr {4 * $phase}]
    fixture::start 1e-6 timed "pwl([join $eh])" "pwl([join $clock])"
    ngspice::command "tran 10n $stop"

    # time the rising and falling decisions and keep the slower
    set rise [timed_decision [expr {$phase + $settle}] rise]
    set fall [timed_decision [expr {3 * $phase + $settle}] fall]
    puts "decision: [format %.1f [expr {$rise * 1e9}]] ns rising, [format %.1f [expr {$fall * 1e9}]] ns falling"
    figures::print t_decide_ns [figures::worst [list $rise $fall]] 1e9 2
}
