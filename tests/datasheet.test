# Datasheet table tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. records datasheet.tcl]
set run [file join $here cases datasheet_run]

proc trips_with {code error} {
    set trips {}
    for {set k 0} {$k < 16} {incr k} {
        lappend trips [expr {20.0 + 10.0 * $k + ($k == $code ? $error : 0.0)}]
    }
    return $trips
}

test figures-known "reads every figure of a log" -body {
    set values [datasheet::figures [file join $run spec trip slow command.log]]
    list [dict size $values] [dict get $values trip_code0_mv] [dict get $values trip_code15_mv]
} -result {16 17.000 167.000}

test figures-garbled "a figure that is no number fails" -body {
    datasheet::figures [file join $here cases datasheet_garbled.log]
} -returnCodes error -match glob -result "garbled figure*"

test figures-missing "a missing log fails" -body {
    datasheet::figures [file join $here cases no_such.log]
} -returnCodes error -match glob -result "no bench log*"

test logs-samples "finds the log of every sample below a corner" -body {
    dict keys [datasheet::logs $run trim]
} -result {fast_sample_1 fast_sample_2 slow_sample_1 slow_sample_2 tt_sample_1 tt_sample_2}

test logs-missing-bench "a bench with no folder fails" -body {
    datasheet::logs $run untrimmed
} -returnCodes error -match glob -result "*no folder for bench untrimmed"

test series-missing "a missing index fails" -body {
    datasheet::series {trip_code0_mv 1 trip_code1_mv 2} trip_code%d_mv 3
} -returnCodes error -result "figure trip_code2_mv is missing"

test errors-sign "a trip above its ideal gives a positive error" -body {
    lrange [datasheet::errors [trips_with 3 2.5]] 2 4
} -result {0.0 2.5 0.0}

test errors-count "fifteen trips fail" -body {
    datasheet::errors [lrange [trips_with 0 0] 0 14]
} -returnCodes error -result "expected 16 trips, got 15"

test worst-first "picks the larger error when it comes first" -body {
    datasheet::worst [dict create a [trips_with 2 -6.0] b [trips_with 9 4.0]]
} -result {a 2 -6.0}

test worst-second "picks the larger error when it comes second" -body {
    datasheet::worst [dict create a [trips_with 9 4.0] b [trips_with 2 -6.0]]
} -result {b 2 -6.0}

test worst-empty "no curves fail" -body {
    datasheet::worst {}
} -returnCodes error -result "no curves"

test transfer-known "reads the strobed transfer in order" -body {
    set points [datasheet::transfer [file join $run spec schmitt tt run.log]]
    list [llength $points] [lindex $points 2] [lindex $points 5 1]
} -result {7 {0.003 0.6 0.6 1.8} 0.45}

test transfer-garbled "a transfer line that does not parse fails" -body {
    datasheet::transfer [file join $here cases datasheet_garbled_transfer.log]
} -returnCodes error -match glob -result "garbled transfer line*"

test transfer-none "a log with no transfer lines fails" -body {
    datasheet::transfer [file join $run spec trip tt command.log]
} -returnCodes error -match glob -result "no transfer lines*"

test tables-known "writes the tables and finds the worst sample" -setup {
    set scratch [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set out [file join $scratch datasheet_tables_[pid]]
    file delete -force $out
} -body {
    datasheet::tables $run "test run" $out
    set file [open [file join $out summary.txt]]
    set summary [read $file]
    close $file
    set file [open [file join $out trips.dat]]
    set trips [split [string trim [read $file]] \n]
    close $file
    list [string match "*slow: 2 samples, largest error -10.25 mV at code 15 (slow_sample_2)*" $summary] \
        [lindex $trips 3] [llength $trips]
} -cleanup {
    file delete -force $out
} -result {1 {1 31.500 27.000 34.000 30.0 10.0 50.0} 18}

cleanupTests
