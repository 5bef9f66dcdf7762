# Tests of the seeded curve search

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib search.tcl]

# Comparator stand-in whose steps grow by 0.3 mV a code
proc growing_probe {code headroom} {
    set threshold [expr {0.020 + 0.010 * $code + 0.00015 * $code * ($code - 1)}]
    return [dict create above [expr {$headroom > $threshold}] pin $headroom]
}

# Stand-in with one step 4 mV short at the carry into code 8
proc carry_probe {code headroom} {
    set threshold [expr {0.020 + 0.010 * $code - ($code >= 8 ? 0.004 : 0.0)}]
    return [dict create above [expr {$headroom > $threshold}] pin $headroom]
}

proc worst_miss {trips probe} {
    set worst 0.0
    set code 0
    foreach trip $trips {
        set expected [expr {0.020 + 0.010 * $code}]
        if {$probe eq "growing_probe"} {
            set expected [expr {$expected + 0.00015 * $code * ($code - 1)}]
        } elseif {$code >= 8} {
            set expected [expr {$expected - 0.004}]
        }
        set worst [expr {max($worst, abs($trip - $expected))}]
        incr code
    }
    return $worst
}

set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test spread-known "windows from the last step land within half a resolution" -body {
    set result [search::curve growing_probe $codes -0.040 0.080 0.004 0.016 0.2e-3 1.55e-3]
    expr {[worst_miss [dict get $result trips] growing_probe] <= 0.1e-3}
} -result 1

test spread-fewer-probes "windows from the last step take four probes a code" -body {
    set seeded [dict get [search::curve growing_probe $codes -0.040 0.080 0.004 0.016 0.2e-3 1.55e-3] probes]
    set plain [dict get [search::curve growing_probe $codes -0.040 0.080 0.004 0.016] probes]
    list [expr {$seeded < $plain}] [expr {$seeded <= 10 + 6 + 14 * 4 + 4}]
} -result {1 1}

test spread-carry "a step outside the window moves it and still finds the trip" -body {
    set result [search::curve carry_probe $codes -0.040 0.080 0.004 0.016 0.2e-3 1.55e-3]
    expr {[worst_miss [dict get $result trips] carry_probe] <= 0.1e-3}
} -result 1

test spread-garbled "a spread that is not a positive number fails" -body {
    search::curve growing_probe $codes -0.040 0.080 0.004 0.016 0.2e-3 wide
} -returnCodes error -match glob -result "bad window spread*"

cleanupTests
