# Model fitting tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib model.tcl]

# Read the lines of a case file
proc read_lines {name} {
    set file [open [file join $::here cases $name]]
    set lines [split [read $file] \n]
    close $file
    return $lines
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Transistor trips in V of a curve with unequal weights and a bow of -3 mV
set trips [dict create 0 0.0350 1 0.0460 2 0.0555 4 0.0760 8 0.1150 15 0.1840]
set words [dict create 24 0.1330 40 0.0990]
set fitted [model::trip_parameters $trips $words]

# Parameters with every term unequal, for the equation
set known [dict create OFFSET_MV 30.0 WEIGHT0_MV 10.0 WEIGHT1_MV 21.0 WEIGHT2_MV 43.0 WEIGHT3_MV 85.0 \
    BOW_MV -7.0 TRIM_STEP_MV 2.5 DECISION_NS 3.2 SCHMITT_RISE_V 0.52 SCHMITT_FALL_V 0.48]

# pair sum of the bow
test pair-sum "bow weights of codes 0, 3, 5, 12 and 15" -body {
    lmap code {0 1 3 5 12 15} {model::pair_sum $code}
} -result {0 0 2 4 32 70}

# model equation
test trip-code0 "code 0 at the nominal word is the offset" -body {
    model::trip_mv $known 0 32
} -result 30.0

test trip-code15 "code 15 is offset, every weight and the whole bow" -body {
    near [model::trip_mv $known 15 32] [expr {30.0 + 10 + 21 + 43 + 85 - 7.0}] 1e-9
} -result 1

test trip-code6 "code 6 takes 8/70 of the bow" -body {
    near [model::trip_mv $known 6 32] [expr {30.0 + 21 + 43 - 7.0 * 8 / 70.0}] 1e-9
} -result 1

test trip-trim-down "a larger word lowers the trip" -body {
    near [model::trip_mv $known 8 36] [expr {30.0 + 85 - 4 * 2.5}] 1e-9
} -result 1

test trip-trim-up "a smaller word raises the trip" -body {
    near [model::trip_mv $known 8 30] [expr {30.0 + 85 + 2 * 2.5}] 1e-9
} -result 1

test trip-bad-code "code 16 fails" -body {
    model::trip_mv $known 16 32
} -returnCodes error -match glob -result "code '16' is out of range"

test trip-missing "a missing weight fails" -body {
    model::trip_mv [dict remove $known WEIGHT2_MV] 4 32
} -returnCodes error -match glob -result "parameter WEIGHT2_MV is missing"

test trip-garbled "a garbled bow fails" -body {
    model::trip_mv [dict replace $known BOW_MV -7.O] 4 32
} -returnCodes error -match glob -result "parameter BOW_MV is not a finite number*"

# parameter extraction
test fit-offset "offset is the code-0 trip in mV" -body {
    near [dict get $fitted OFFSET_MV] 35.0 1e-9
} -result 1

test fit-weights "each weight is its code's trip less the offset" -body {
    lmap bit {0 1 2 3} {format %.3f [dict get $fitted WEIGHT${bit}_MV]}
} -result {11.000 20.500 41.000 80.000}

test fit-bow "bow is the code-15 trip less offset and weights, with its sign" -body {
    format %.3f [dict get $fitted BOW_MV]
} -result -3.500

test fit-trim-step "trim step is the fall per word between words 24 and 40" -body {
    format %.4f [dict get $fitted TRIM_STEP_MV]
} -result 2.1250

test fit-words-order "the words may come in either order" -body {
    set swapped [model::trip_parameters $trips [dict create 40 0.0990 24 0.1330]]
    format %.4f [dict get $swapped TRIM_STEP_MV]
} -result 2.1250

test fit-lands "the fitted model lands on every fitted code" -body {
    set worst 0.0
    foreach code {0 1 2 4 8 15} {
        set worst [expr {max($worst, abs([model::trip_mv $fitted $code 32] - 1e3 * [dict get $trips $code]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test fit-rising-trim "a trip that rises with the word fails" -body {
    model::trip_parameters $trips [dict create 24 0.0990 40 0.1330]
} -returnCodes error -match glob -result "the code-8 trip does not fall*"

test fit-missing-code "a missing code-4 trip fails" -body {
    model::trip_parameters [dict remove $trips 4] $words
} -returnCodes error -result "no trip of code 4"

test fit-garbled-trip "a garbled trip fails" -body {
    model::trip_parameters [dict replace $trips 2 nan] $words
} -returnCodes error -match glob -result "not a finite number*"

test fit-one-word "one trim word fails" -body {
    model::trip_parameters $trips [dict create 24 0.1330]
} -returnCodes error -match glob -result "the trim step needs the trips at two words*"

# testbench output
test parse-good "16 trips, the decision time and both Schmitt trips" -body {
    set run [model::parse_run [read_lines model_run.txt]]
    list [llength [dict get $run trips]] [lindex [dict get $run trips] 0] [lindex [dict get $run trips] 15] \
        [dict get $run word24] [dict get $run word40] \
        [dict get $run decision_ns] [dict get $run rises_v] [dict get $run falls_v]
} -result {16 34.800000 185.300000 132.900000 97.700000 3.1730 0.52349 0.48498}

test parse-no-word "a run without the word-40 trip fails" -body {
    model::parse_run [lsearch -all -inline -not [read_lines model_run.txt] "*word 40*"]
} -returnCodes error -result "the model run gave no word40"

test parse-other-word "a trip at a word outside the trim step fails" -body {
    model::parse_run [linsert [read_lines model_run.txt] 3 "model: code 8 at word 33 trips at 113.1 mV"]
} -returnCodes error -match glob -result "unexpected trim line*"

test parse-garbled "a garbled trip fails" -body {
    model::parse_run [read_lines model_run_garbled.txt]
} -returnCodes error -result "not a finite number: '126.2x5714'"

test parse-short "a missing code fails" -body {
    model::parse_run [read_lines model_run_short.txt]
} -returnCodes error -result "the model run gave no trip of code 13"

test parse-duplicate "a code given twice fails" -body {
    model::parse_run [linsert [read_lines model_run.txt] 3 "model: code 1 trips at 46.1 mV"]
} -returnCodes error -match glob -result "unexpected trip line*"

test parse-stranger "a line from Icarus fails" -body {
    model::parse_run [linsert [read_lines model_run.txt] 5 "haztrip_model_tb.sv:40: warning: something"]
} -returnCodes error -match glob -result "unparsed line from the model run*"

test parse-no-end "a run without its done line fails" -body {
    model::parse_run [lrange [read_lines model_run.txt] 0 end-2]
} -returnCodes error -result "the model run did not end"

test parse-empty "an empty run fails" -body {
    model::parse_run {}
} -returnCodes error -result "the model run did not end"

# difference against the transistors
set base [lrepeat 16 100.0]
test difference-late "largest distance at code 12, model high" -body {
    model::difference [lreplace [lreplace $base 12 12 103.5] 3 3 101.0] $base
} -result {3.5 12}

test difference-early "largest distance at code 3, model low" -body {
    model::difference [lreplace [lreplace $base 12 12 101.0] 3 3 96.5] $base
} -result {3.5 3}

test difference-swapped "the same curves in the other order give the same distance" -body {
    model::difference $base [lreplace [lreplace $base 12 12 101.0] 3 3 96.5]
} -result {3.5 3}

test difference-short "15 trips fail" -body {
    model::difference [lrange $base 1 end] $base
} -returnCodes error -result "expected 16 values, got 15"

test difference-garbled "a garbled trip fails" -body {
    model::difference [lreplace $base 4 4 1O0.0] $base
} -returnCodes error -match glob -result "not a finite number*"

# trim and drift
test trim-word "word that puts code 8 nearest 100 mV" -body {
    model::trim_word $known
} -result 38

test trim-word-raise "a code 8 below target takes a word under 32" -body {
    model::trim_word [dict replace $known OFFSET_MV 5.0]
} -result 28

test trip-errors "errors against 20 + 10 code mV at one word" -body {
    set errors [model::trip_errors $known 38]
    list [llength $errors] [format %.3f [lindex $errors 0]] [format %.3f [lindex $errors 15]]
} -result {16 -5.000 -3.000}

# parameters read back from figures
set printed [dict create model_offset_mv 30.0 model_weight0_mv 10.0 model_weight1_mv 21.0 model_weight2_mv 43.0 \
    model_weight3_mv 85.0 model_bow_mv -7.0 model_trim_step_mv 2.5 model_decision_ns 3.2 \
    model_schmitt_rise_v 0.52 model_schmitt_fall_v 0.48 transient_s 4.1]
test figures-read "every figure lands on its parameter" -body {
    set read [model::from_figures $printed]
    expr {$read eq $known}
} -result 1

test figures-missing "a missing figure fails" -body {
    model::from_figures [dict remove $printed model_trim_step_mv]
} -returnCodes error -result "no figure model_trim_step_mv"

test figures-garbled "a garbled figure fails" -body {
    model::from_figures [dict replace $printed model_weight3_mv 8.5e]
} -returnCodes error -match glob -result "parameter WEIGHT3_MV is not a finite number*"

# parameter file
test write-parameters "every parameter and V_STORE land in the include file" -body {
    set path [file join [tcltest::temporaryDirectory] model_parameters.svh]
    model::write_parameters $path $known "test" 1.8
    set file [open $path]
    set text [read $file]
    close $file
    file delete $path
    list [regexp {localparam real BOW_MV = -7\.000000;} $text] [regexp {localparam real VSTORE_V = 1\.800000;} $text] \
        [regexp {TRIM_WORD_LOW = 6'd24;} $text] [regexp {TRIM_WORD_HIGH = 6'd40;} $text] \
        [llength [regexp -all -inline {localparam real} $text]]
} -result {1 1 1 1 11}

test write-missing "a missing parameter fails" -body {
    model::write_parameters /dev/null [dict remove $known SCHMITT_FALL_V] "test" 1.8
} -returnCodes error -result "parameter SCHMITT_FALL_V is missing"

cleanupTests
