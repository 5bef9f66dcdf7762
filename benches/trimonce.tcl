# Single-trim bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

namespace eval once {
    variable supply 1.8
    variable celsius 27
    variable target 0.100
    variable resolution 0.8e-3
    variable corner_reach 0.032
}

# Trip of one code at the present condition, in a window about a guess
proc once::trip {code low high} {
    variable resolution
    set found [search::trip [list fixture::decide_code $code] [expr {min($low, $high)}] [expr {max($low, $high)}] $resolution]
    return [dict get $found trip]
}

proc once::mv {value} {
    format %.2f [expr {$value * 1e3}]
}

# Trim once at 27 C and 1.8 V, then judge the part at the corner's own supply
# and temperature. Both halves run in one ngspice process, so that a mismatch
# sample keeps its draw. Trips are found to 0.8 mV, each within 0.4 mV.
fixture::main {
    set vdd [fixture::setting SIGNOFF_VDD]
    set celsius [fixture::setting SIGNOFF_TEMP]
    puts "trimonce: trim word searched at code 8 at $once::celsius C and $once::supply V, then the 16 trips at $vdd V and $celsius C"
    fixture::start
    fixture::condition $once::supply $once::celsius

    # trim at the test point
    set trimmed [fixture::trim_found $once::target]
    set word [dict get $trimmed word]
    set nominal8 [dict get $trimmed trip]
    fixture::trim $word

    # codes 0 and 15 at the test point, in windows that hold steps of 4 to 16 mV
    set nominal0 [once::trip 0 [expr {$nominal8 - 8 * 0.004}] [expr {$nominal8 - 8 * 0.016}]]
    set nominal15 [once::trip 15 [expr {$nominal8 + 7 * 0.004}] [expr {$nominal8 + 7 * 0.016}]]
    puts "trimonce: at $once::celsius C and $once::supply V, word $word: code 0 at [once::mv $nominal0] mV, code 8 at [once::mv $nominal8] mV, code 15 at [once::mv $nominal15] mV"

    # move to the corner's supply and temperature
    # The code-8 trip of the test point serves again where the corner is the test point.
    if {$vdd == $once::supply && $celsius == $once::celsius} {
        set corner8 $nominal8
    } else {
        fixture::condition $vdd $celsius
        set corner8 [once::trip 8 [expr {$nominal8 - $once::corner_reach}] [expr {$nominal8 + $once::corner_reach}]]
    }
    puts "trimonce: at $celsius C and $vdd V, code 8 at [once::mv $corner8] mV"
    set trips [fixture::curve_from_code8 $word $corner8 $once::resolution]

    # report the error at the corner and both mean steps
    figures::print error_once_mv [figures::error_max $trips] 1e3
    figures::print trim_word $word 1.0 0
    figures::print step_mean_nominal_mv [expr {($nominal15 - $nominal0) / 15.0}] 1e3
    figures::print step_mean_corner_mv [expr {([lindex $trips 15] - [lindex $trips 0]) / 15.0}] 1e3
    figures::print_series trip_code%d_mv $trips 1e3
    figures::print probes $fixture::probes 1.0 0
}
