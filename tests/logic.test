# Tests of the logic log readers and Icarus runs

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib logic.tcl]

proc case_text {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Scratch folder for compiled testbenches
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] logic_test_[pid]]
file mkdir $work

test bench-pass "a clean log gives no failures" -body {
    logic::failures [case_text logic_bench_pass.log]
} -result 0

test bench-failures "two failing checks count two" -body {
    logic::failures [case_text logic_bench_two_failures.log]
} -result 2

test bench-truncated "a log without its end marker fails" -body {
    logic::failures [case_text logic_bench_truncated.log]
} -returnCodes error -match glob -result "*stops before 'end of haztrip_logic_tb'"

test bench-garbled "a summary without a number fails" -body {
    logic::failures [case_text logic_bench_garbled.log]
} -returnCodes error -match glob -result "*garbled summary*"

test bench-miscounted "a summary that disagrees with the failing lines fails" -body {
    logic::failures [case_text logic_bench_miscounted.log]
} -returnCodes error -match glob -result "*1 failures"

test bench-stray "a line of no known kind fails" -body {
    logic::failures [case_text logic_bench_stray_line.log]
} -returnCodes error -match glob -result "*unexpected line: 'VCD warning*"

test bench-after-end "a line after the end marker fails" -body {
    logic::failures "[case_text logic_bench_pass.log]pass: late check\n"
} -returnCodes error -match glob -result "*line after the end marker*"

test bench-empty "an empty log fails" -body {
    logic::failures ""
} -returnCodes error -match glob -result "*stops before*"

test bench-other "the reset test's log is not taken for the bench's" -body {
    logic::failures [case_text logic_reset_three.log]
} -returnCodes error -match glob -result "*unexpected line: 'unknown*"

test reset-known "three unknown lines count three" -body {
    logic::unknown_outputs [case_text logic_reset_three.log]
} -result 3

test reset-truncated "a reset log without its end marker fails" -body {
    logic::unknown_outputs [case_text logic_reset_truncated.log]
} -returnCodes error -match glob -result "*stops before 'end of haztrip_reset_tb'"

test reset-no-samples "a reset test that sampled nothing fails" -body {
    logic::unknown_outputs [case_text logic_reset_no_samples.log]
} -returnCodes error -match glob -result "*took 0 samples*"

test reset-miscounted "a lost unknown line fails" -body {
    set text [case_text logic_reset_three.log]
    regsub {unknown: result[^\n]*\n} $text {} text
    logic::unknown_outputs $text
} -returnCodes error -match glob -result "*gives 3 unknown outputs, log holds 2"

test compile-warning "a compiler warning fails" -body {
    logic::compile $work logic_warning [list [file join $here cases logic_warning.sv]]
} -returnCodes error -match glob -result "*iverilog warned*implicit*"

test compile-missing "a missing source fails" -body {
    logic::compile $work logic_small_tb [list [file join $here cases logic_absent.sv]]
} -returnCodes error -match glob -result "*is missing"

test simulate-crash "a testbench that stops on an error fails" -body {
    logic::simulate [logic::compile $work logic_crash [list [file join $here cases logic_crash.sv]]]
} -returnCodes error -match glob -result "*vvp ended with an error*"

test simulate-known "a compiled testbench's failures are read back" -body {
    set vvp [logic::compile $work logic_small_tb [list [file join $here cases logic_small_tb.sv]]]
    logic::failures [logic::simulate $vvp] logic_small_tb
} -result 1

file delete -force $work
cleanupTests
