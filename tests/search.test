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

# Stand-in whose odd steps are 2 mV larger than its even ones, as drawn
proc alternating_probe {code headroom} {
    set threshold [expr {0.020 + 0.010 * $code + ($code % 2 ? 0.001 : 0.0)}]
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
        } elseif {$probe eq "alternating_probe"} {
            set expected [expr {$expected + ($code % 2 ? 0.001 : 0.0)}]
        } elseif {$code >= 8} {
            set expected [expr {$expected - 0.004}]
        }
        set worst [expr {max($worst, abs($trip - $expected))}]
        incr code
    }
    return $worst
}

set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test spread-known "seeded windows land within half a resolution" -body {
    set result [search::curve growing_probe $codes -0.040 0.080 0.004 0.016 0.2e-3 1.55e-3]
    expr {[worst_miss [dict get $result trips] growing_probe] <= 0.1e-3}
} -result 1

# Codes 0 to 2 take 10, 6 and 6 probes, a hit window 4, and a miss 6 more
test spread-fewer-probes "growing steps take fewer probes than plain windows, with one miss at most" -body {
    set seeded [dict get [search::curve growing_probe $codes -0.040 0.080 0.004 0.016 0.2e-3 1.55e-3] probes]
    set plain [dict get [search::curve growing_probe $codes -0.040 0.080 0.004 0.016] probes]
    list [expr {$seeded < $plain}] [expr {$seeded <= 10 + 6 + 6 + 13 * 4 + 6}]
} -result {1 1}

test spread-alternating "steps that alternate with the carry are predicted by their kind" -body {
    set result [search::curve alternating_probe $codes -0.040 0.080 0.004 0.016 0.2e-3 1.55e-3]
    list [expr {[worst_miss [dict get $result trips] alternating_probe] <= 0.1e-3}] \
        [expr {[dict get $result probes] <= 10 + 6 + 6 + 13 * 4}]
} -result {1 1}

test carry-kind "the kind counts the low bits that carry, and word 0 has no step" -body {
    list [search::carry_kind 1] [search::carry_kind 6] [search::carry_kind 8] [catch {search::carry_kind 0}]
} -result {0 1 3 1}

test spread-carry "a step outside the window moves it and still finds the trip" -body {
    set result [search::curve carry_probe $codes -0.040 0.080 0.004 0.016 0.2e-3 1.55e-3]
    expr {[worst_miss [dict get $result trips] carry_probe] <= 0.1e-3}
} -result 1

test spread-garbled "a spread that is not a positive number fails" -body {
    search::curve growing_probe $codes -0.040 0.080 0.004 0.016 0.2e-3 wide
} -returnCodes error -match glob -result "bad window spread*"

# outward search from a known code
proc outward_miss {trips probe} {
    set worst 0.0
    set code 0
    foreach trip $trips {
        set threshold [expr {0.020 + 0.010 * $code + 0.00015 * $code * ($code - 1)}]
        if {$probe eq "alternating_probe"} {
            set threshold [expr {0.020 + 0.010 * $code + ($code % 2 ? 0.001 : 0.0)}]
        }
        set worst [expr {max($worst, abs($trip - $threshold))}]
        incr code
    }
    return $worst
}

test outward-known "trips above and below the known code land within half a resolution" -body {
    set result [search::outward growing_probe 16 8 [expr {0.100 + 0.00015 * 56}] 0.004 0.016 0.8e-3 1.55e-3]
    list [llength [dict get $result trips]] [expr {[outward_miss [dict get $result trips] growing_probe] <= 0.4e-3}]
} -result {16 1}

test outward-keeps-known "the known trip is returned as given and costs no probe" -body {
    set result [search::outward alternating_probe 16 8 0.1003 0.004 0.016 0.8e-3 1.55e-3]
    list [lindex [dict get $result trips] 8] [expr {[outward_miss [dict get $result trips] alternating_probe] <= 0.4e-3 + 0.0003}]
} -result {0.1003 1}

test outward-fewer-probes "from code 8 it takes fewer probes than a curve from code 0" -body {
    set outward [dict get [search::outward alternating_probe 16 8 0.100 0.004 0.016 0.8e-3 1.55e-3] probes]
    set curve [dict get [search::curve alternating_probe $codes -0.040 0.080 0.004 0.016 0.8e-3 1.55e-3] probes]
    expr {$outward < $curve}
} -result 1

test outward-ends "a known first or last code searches one way only" -body {
    set up [search::outward alternating_probe 16 0 0.020 0.004 0.016 0.2e-3 1.55e-3]
    set down [search::outward alternating_probe 16 15 [expr {0.020 + 0.150 + 0.001}] 0.004 0.016 0.2e-3 1.55e-3]
    list [expr {[outward_miss [dict get $up trips] alternating_probe] <= 0.1e-3}] \
        [expr {[outward_miss [dict get $down trips] alternating_probe] <= 0.1e-3}]
} -result {1 1}

test outward-plain-windows "without a spread every window spans the step range beyond the last trip" -body {
    set result [search::outward growing_probe 16 8 [expr {0.100 + 0.00015 * 56}] 0.004 0.016 0.2e-3]
    expr {[outward_miss [dict get $result trips] growing_probe] <= 0.1e-3}
} -result 1

test outward-bad-code "a known code outside the curve fails" -body {
    list [catch {search::outward growing_probe 16 16 0.1 0.004 0.016}] [catch {search::outward growing_probe 16 -1 0.1 0.004 0.016}] \
        [catch {search::outward growing_probe 16 x 0.1 0.004 0.016}]
} -result {1 1 1}

test outward-garbled-trip "a known trip that is no number fails" -body {
    search::outward growing_probe 16 8 high 0.004 0.016
} -returnCodes error -match glob -result "known trip 'high' is not a number"

test outward-garbled-spread "a spread that is not a positive number fails" -body {
    search::outward growing_probe 16 8 0.1 0.004 0.016 0.2e-3 -1
} -returnCodes error -match glob -result "bad window spread*"

test outward-garbled-probe "a probe that gives no decision fails" -body {
    search::outward {apply {{code headroom} {dict create pin $headroom}}} 16 8 0.1 0.004 0.016
} -returnCodes error -match glob -result "*gave no decision*"

cleanupTests
