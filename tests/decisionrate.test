# Decision-rate bench and record tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches decisionrate.tcl]
set report [file join $here .. records report.tcl]

# Run the report on a case folder and return its exit code and lines
proc report {case} {
    set status [catch {exec tclsh $::report decisionrate [file join $::here cases $case] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [split $output \n]]
}

# codes
proc codes_from {text} {
    set ::env(DECISIONRATE_CODES) $text
    set codes [settled::codes DECISIONRATE_CODES {0 8 15}]
    unset ::env(DECISIONRATE_CODES)
    return $codes
}

test codes-default "codes 0, 8 and 15 when none are listed" -body {
    codes_from ""
} -result {0 8 15}

test codes-listed "a listed set of rising codes" -body {
    codes_from 3,9
} -result {3 9}

test codes-falling "codes out of order fail" -body {
    codes_from 8,0
} -cleanup {
    unset -nocomplain ::env(DECISIONRATE_CODES)
} -returnCodes error -match glob -result "DECISIONRATE_CODES must be rising*"

test codes-garbled "a code that is no number fails" -body {
    codes_from 0,x
} -cleanup {
    unset -nocomplain ::env(DECISIONRATE_CODES)
} -returnCodes error -match glob -result "DECISIONRATE_CODES must be rising*"

# seeded windows
test window-first "a wide window for the first code" -body {
    lmap value [rate::window 8 -1 0.0] {format %.3f $value}
} -result {0.040 0.160}

test window-seeded "4 to 16 mV a code above the last code's trip" -body {
    lmap value [rate::window 15 8 0.115] {format %.3f $value}
} -result {0.143 0.227}

# boosted move
test boost-known "the source level that an RC of 10 us turns into a 50 mV step in 0.4 us" -body {
    format %.6f [rate::boost 1.70 1.75 0.4e-6 10e-6]
} -result 2.975167

test boost-lands "the RC charged from the first level lands on the second" -body {
    set peak [rate::boost 1.70 1.65 0.4e-6 10e-6]
    format %.9f [expr {$peak + (1.70 - $peak) * exp(-0.04)}]
} -result 1.650000000

test boost-flat "equal levels need no boost" -body {
    format %.9f [rate::boost 1.70 1.70]
} -result 1.700000000

test boost-garbled "a level that is no number fails" -body {
    rate::boost 1.70 {} 0.4e-6 10e-6
} -returnCodes error -match glob -result "bad boost input*"

test boost-span "a span of zero fails" -body {
    rate::boost 1.70 1.75 0 10e-6
} -returnCodes error -match glob -result "boost needs a positive span*"

test corners-known "held, boosted from 1.55 to 1.95 us, then the second level" -body {
    set corners [rate::corners 1.70 1.75]
    list [llength $corners] [lrange $corners 0 3] [lindex $corners 4] [lindex $corners 6] [lrange $corners end-1 end]
} -result {10 {0 1.7 1.55e-06 1.7} 1.56e-06 1.95e-06 {1.96e-06 1.75}}

test levels-garbled "a level that is no number fails before ngspice is asked" -body {
    rate::levels 1.70 {}
} -returnCodes error -match glob -result "bad V_EH level*"

# V_EH move through a live ngspice
test levels-live "the pin holds the far level, then sits within 0.5 mV of the probed level from 2 to 2.5 us" -setup {
    set folder [makeDirectory ngspice_rate]
    ngspice::start [file join $here cases decisionrate_pin.sp] [file join $folder pin.log]
} -body {
    rate::levels 1.70 1.75
    ngspice::command "tran 5n 3u"
    set before [ngspice::measure before "find v(veh) at=1.5u"]
    set early [ngspice::measure early "find v(veh) at=2u"]
    set late [ngspice::measure late "find v(veh) at=2.5u"]
    list [format %.4f $before] [expr {abs($early - 1.75) < 0.5e-3}] [expr {abs($late - 1.75) < 0.5e-3}]
} -cleanup {
    ngspice::stop
} -result {1.7000 1 1}

# probe budget
proc fake_probe {trip headroom} {
    return [dict create above [expr {$headroom > $trip}] pin $headroom]
}

test trip-known "a trip at 12.34 mV found to 0.05 mV within the budget" -body {
    lassign [rate::trip {fake_probe 0.01234} 0.010 0.020 0.05e-3 24] trip used
    list [expr {abs($trip - 0.01234) <= 0.05e-3}] [expr {$used <= 24}]
} -result {1 1}

test trip-moved "a window that misses is moved and still found" -body {
    lassign [rate::trip {fake_probe 0.0255} 0.010 0.020 0.05e-3 40] trip used
    expr {abs($trip - 0.0255) <= 0.05e-3}
} -result 1

test trip-budget "a search that needs more probes than its budget fails" -body {
    rate::trip {fake_probe 0.01234} 0.010 0.020 0.05e-3 5
} -returnCodes error -match glob -result "search used its 5 probes*"

test trip-garbled "a probe that gives no decision fails" -body {
    rate::trip {apply {{headroom} {return garbled}}} 0.010 0.020 0.05e-3 24
} -returnCodes error -match glob -result "*gave no decision*"

# gap of the settled probes
test gap-default "a gap of 70 us gives the fixed probe's clock and stop" -body {
    set rises [settled::gap 70e-6]
    list [expr {[lindex $rises 2] == 71.5e-6}] [expr {$settled::stop == 72e-6}] $settled::step
} -cleanup {
    settled::gap 70e-6
} -result {1 1 5e-07}

test gap-long "a gap of 1 ms" -body {
    list [settled::gap 1e-3] $settled::stop
} -cleanup {
    settled::gap 70e-6
} -result {{0.5e-6 1.5e-6 0.0010015} 0.001002}

test gap-garbled "a gap that is no positive number fails" -body {
    settled::gap -1e-6
} -returnCodes error -match glob -result "bad gap or step*"

# record table
test report-known "every corner and code, with the codes over 1 mV counted" -body {
    lassign [report decisionrate_run] status lines
    list $status [lindex $lines 3] [lindex $lines 4] [lindex $lines 9] [lindex $lines end]
} -result {0 {tt       15      185.000      191.750        6.750  over 1 mV} {slow      0       34.000       31.000       -3.000  over 1 mV} {fast     15      217.000      212.000       -5.000  over 1 mV} {decisionrate: 9 codes, 4 over the 1 mV budget, 0 of 3 runs failed}}

test report-failed "a failed run is named with its reason and fails the report" -body {
    lassign [report decisionrate_failed] status lines
    list $status [lindex $lines end-1] [lindex $lines end]
} -result {1 {decisionrate: slow: bench failed: search used its 24 probes without settling} {decisionrate: 6 codes, 3 over the 1 mV budget, 1 of 3 runs failed}}

test report-garbled "a figure that is no number fails" -body {
    lassign [report decisionrate_garbled] status lines
    list $status [lindex $lines end-1]
} -result {1 {decisionrate: slow: trip_1ms_code8_mv is not a number: '1O3.400'}}

test report-missing "a corner never run and a missing figure fail" -body {
    lassign [report decisionrate_missing] status lines
    list $status [lrange $lines end-2 end]
} -result {1 {{decisionrate: slow: no run} {decisionrate: fast: no trip_1ms_code8_mv} {decisionrate: 3 codes, 2 over the 1 mV budget, 2 of 3 runs failed}}}

test report-shift "a shift that is not the 1 ms trip less the 1 us one fails" -body {
    lassign [report decisionrate_shift] status lines
    list $status [lindex $lines end-1]
} -result {1 {decisionrate: tt: rate_shift_code15_mv 6.570 is not 6.750 mV, the 1 ms trip less the 1 us one}}

test report-largest "a largest shift that is not of the largest magnitude fails" -body {
    lassign [report decisionrate_largest] status lines
    list $status [lindex $lines end-1]
} -result {1 {decisionrate: slow: rate_shift_max_mv 0.500 is not the shift of largest magnitude in '-3.000 0.400 0.500'}}

test report-empty "a folder with no runs fails" -body {
    lassign [report no_such_folder] status lines
    list $status [lindex $lines end]
} -result {1 {decisionrate: 0 codes, 0 over the 1 mV budget, 3 of 3 runs failed}}

cleanupTests
