# Bench library tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set lib [file join $here .. benches lib]
source [file join $lib search.tcl]
source [file join $lib figures.tcl]
source [file join $lib ngspice.tcl]
source [file join $lib fixture.tcl]

# Read a curve of trips in mV from a case file
proc read_case {name} {
    set file [open [file join $::here cases $name]]
    set values {}
    foreach line [split [read $file] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        lappend values {*}$line
    }
    close $file
    return $values
}

# Comparator stand-in: above when the headroom exceeds a threshold, pins read 2 mV high
proc threshold_probe {threshold headroom} {
    return [dict create above [expr {$headroom > $threshold}] pin [expr {$headroom + 0.002}]]
}

proc curve_probe {code headroom} {
    set threshold [expr {0.020 + 0.010 * $code + 0.002 * sin(3.14159 * $code / 15.0)}]
    return [dict create above [expr {$headroom > $threshold}] pin $headroom]
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# trip search
test trip-known "trip found within half a resolution step, pin offset added" -body {
    set found [search::trip {threshold_probe 0.0473} 0.040 0.0656]
    near [dict get $found trip] 0.0493 0.00011
} -result 1

test trip-below-window "window moves down to a trip below it" -body {
    set found [search::trip {threshold_probe 0.012} 0.020 0.0456]
    near [dict get $found trip] 0.014 0.00011
} -result 1

test trip-above-window "window moves up to a trip above it" -body {
    set found [search::trip {threshold_probe 0.080} 0.020 0.0456]
    near [dict get $found trip] 0.082 0.00011
} -result 1

test trip-far-above "a trip eight windows above is reached by doubling windows" -body {
    set found [search::trip {threshold_probe 0.250} 0.020 0.0456]
    near [dict get $found trip] 0.252 0.00011
} -result 1

test trip-never-flips "a decision that never changes fails" -body {
    search::trip {threshold_probe -1.0} 0.020 0.0456 0.2e-3 3
} -returnCodes error -match glob -result "no trip within 4 windows*"

test trip-garbled-decision "a decision other than 0 or 1 fails" -body {
    search::trip {apply {{h} {dict create above 2 pin $h}}} 0.0 0.1
} -returnCodes error -match glob -result "*garbled*"

test trip-missing-pin "a probe with no pin reading fails" -body {
    search::trip {apply {{h} {dict create above 1}}} 0.0 0.1
} -returnCodes error -match glob -result "*gave no decision*"

test trip-bad-window "an empty window fails" -body {
    search::trip {threshold_probe 0.05} 0.1 0.1
} -returnCodes error -match glob -result "bad trip window*"

test curve-known "16 seeded searches land on a bowed curve" -body {
    set result [search::curve curve_probe {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} -0.040 0.080 -0.004 0.0216]
    set worst 0.0
    set code 0
    foreach trip [dict get $result trips] {
        set expected [expr {0.020 + 0.010 * $code + 0.002 * sin(3.14159 * $code / 15.0)}]
        set worst [expr {max($worst, abs($trip - $expected))}]
        incr code
    }
    list [expr {$worst <= 0.00011}] [expr {[dict get $result probes] <= 16 * 9}]
} -result {1 1}

# nearer-word trim search
proc falling_decide {shift target word} {
    expr {$target > 0.1653 - 0.0021 * $word + $shift}
}
proc falling_trip {shift word} {
    expr {0.1653 - 0.0021 * $word + $shift}
}

test trim-lower-word "falling curve, lower bracketing word nearer" -body {
    set trim [search::trim_word {falling_decide 0.0 0.100} {falling_trip 0.0} 0.100 64 1]
    list [dict get $trim word] [dict get $trim candidates]
} -result {31 {31 0.10020000000000001 32 0.0981}}

test trim-upper-word "falling curve, upper bracketing word nearer" -body {
    dict get [search::trim_word {falling_decide 0.0015 0.100} {falling_trip 0.0015} 0.100 64 1] word
} -result 32

proc rising_decide {target word} {
    expr {$target > 0.035 + 0.0021 * $word}
}
proc rising_trip {word} {
    expr {0.035 + 0.0021 * $word}
}

test trim-rising "rising curve, nearer word kept" -body {
    dict get [search::trim_word {rising_decide 0.100} rising_trip 0.100 64 0] word
} -result 31

test trim-out-of-reach "target beyond the last word ends on the last word" -body {
    set trim [search::trim_word {falling_decide 0.0 -0.100} {falling_trip 0.0} -0.100 64 1]
    list [dict get $trim word] [dict get $trim beyond]
} -result {63 1}

test trim-out-of-reach-low "target beyond the first word ends on word 0" -body {
    set trim [search::trim_word {falling_decide 0.0 0.300} {falling_trip 0.0} 0.300 64 1]
    list [dict get $trim word] [dict get $trim beyond]
} -result {0 1}

test trim-within-reach "a target inside the range is not marked beyond" -body {
    dict get [search::trim_word {falling_decide 0.0 0.100} {falling_trip 0.0} 0.100 64 1] beyond
} -result 0

test trim-garbled "a garbled decision fails" -body {
    search::trim_word {apply {{word} {return x}}} {falling_trip 0.0} 0.100 64 1
} -returnCodes error -match glob -result "*garbled*"

# figure arithmetic
test print-series "prints each value under its indexed name, scaled" -body {
    figures::print_series trip_code%d_mv {0.0203 0.0311} 1e3
} -output "trip_code0_mv = 20.300\ntrip_code1_mv = 31.100\n"

test print-series-garbled "a value that is no number fails before anything is printed" -body {
    figures::print_series trip_code%d_mv {0.02 x}
} -output "" -returnCodes error -match glob -result "not a finite number*"

test steps-bowed "step range of a bowed curve" -body {
    lmap value [figures::step_range [read_case curve_bowed.txt]] {format %.1f $value}
} -result {10.0 10.4}

test steps-reversed "a swapped pair gives a negative smallest step" -body {
    lmap value [figures::step_range [read_case curve_reversed.txt]] {format %.1f $value}
} -result {-4.0 22.0}

test error-bowed "trip error of a bowed curve, worst at code 0" -body {
    format %.1f [figures::error_max [read_case curve_bowed.txt] 20 10]
} -result 2.0

test error-reversed "trip error of a swapped pair, worst at code 8" -body {
    format %.1f [figures::error_max [read_case curve_reversed.txt] 20 10]
} -result 12.0

test error-garbled "an unparsed trip fails" -body {
    figures::error_max [read_case curve_garbled.txt] 20 10
} -returnCodes error -match glob -result "not a finite number*"

test error-short "a curve short of 16 trips fails" -body {
    figures::error_max [read_case curve_short.txt] 20 10
} -returnCodes error -result "expected 16 values, got 15"

test bow-known "bow of an S-shaped curve, worst at code 3" -body {
    format %.2f [figures::bow [read_case curve_bowed.txt]]
} -result 0.46

test bow-up "curve arched above its end-point line" -body {
    format %.2f [figures::bow [read_case curve_bow_up.txt]]
} -result 2.80

test bow-down "curve sagging below its end-point line, with its own offset and slope" -body {
    format %.2f [figures::bow [read_case curve_bow_down.txt]]
} -result 5.60

test bow-reversed "codes 7 and 8 swapped, worst at code 8" -body {
    format %.2f [figures::bow [read_case curve_reversed.txt]]
} -result 12.00

test bow-garbled "an unparsed trip fails" -body {
    figures::bow [read_case curve_garbled.txt]
} -returnCodes error -match glob -result "not a finite number*"

test bow-short "a curve short of 16 trips fails" -body {
    figures::bow [read_case curve_short.txt]
} -returnCodes error -result "expected 16 values, got 15"

test worst-both-orders "largest magnitude in either order" -body {
    list [figures::worst {5e-9 7e-9}] [figures::worst {7e-9 5e-9}] [figures::worst {0.002 -0.003}] [figures::worst {-0.003 0.002}]
} -result {7e-9 7e-9 -0.003 -0.003}

test worst-empty "no values fails" -body {
    figures::worst {}
} -returnCodes error -result "no values"

test span-known "reach below and above one entry" -body {
    lmap value [figures::span {1 5 3 9 2} 2] {format %.1f $value}
} -result {2.0 6.0}

test span-index "an index outside the curve fails" -body {
    figures::span {1 5} 2
} -returnCodes error -match glob -result "index 2 outside*"

test print-known "figures print in the form name = value" -body {
    figures::print step_min_mv 0.0096 1e3
} -output "step_min_mv = 9.600\n"

test print-nan "a figure that is not a number fails" -body {
    figures::print step_min_mv nan 1e3
} -returnCodes error -match glob -result "not a finite number*"

test code-error-known "distance from the expected code, either side" -body {
    list [figures::code_error {result 9 valid 1 over 0 harvest 1 busy 0} 9 0 1] \
        [figures::code_error {result 7 valid 1 over 0 harvest 1 busy 0} 9 0 1] \
        [figures::code_error {result 11 valid 1 over 0 harvest 1 busy 0} 9 0 1]
} -result {0 2 2}

test code-error-flags "a wrong harvest or over flag counts 16" -body {
    list [figures::code_error {result 0 valid 1 over 0 harvest 1 busy 0} 0 0 0] \
        [figures::code_error {result 0 valid 1 over 0 harvest 0 busy 0} 0 0 1] \
        [figures::code_error {result 15 valid 1 over 0 harvest 1 busy 0} 15 1 1] \
        [figures::code_error {result 3 valid 1 over 0 harvest 0 busy 0} 0 0 0]
} -result {16 16 16 0}

test code-error-unfinished "a search still busy counts 16" -body {
    figures::code_error {result 4 valid 0 over 0 harvest 1 busy 1} 4 0 1
} -result 16

test code-error-garbled "an answer without its flags fails" -body {
    figures::code_error {result 4 valid 1} 4 0 1
} -returnCodes error -match glob -result "answer has no over*"

# time-step guide
proc guide_corners {lines} {
    foreach line $lines {
        if {[regexp {^vstep_guide step_guide 0 pwl\((.*)\)$} $line -> corners]} {
            return $corners
        }
    }
    error "no guide source"
}

test guide-known "corners every 0.5 ns after each edge, levels alternating" -body {
    set corners [guide_corners [fixture::step_guide {1.5e-6 0.5e-6}]]
    set times [lmap {time level} $corners {set time}]
    set levels [lmap {time level} $corners {set level}]
    list [llength $times] [format %.4e [lindex $times 1]] [format %.4e [lindex $times 2]] \
        [format %.4e [lindex $times 25]] [format %.4e [lindex $times 26]] [lrange $levels 0 3]
} -result {51 5.0000e-07 5.0050e-07 5.1200e-07 1.5000e-06 {0 1 0 1}}

test guide-overlap "close edges give one rising run of corners" -body {
    set corners [guide_corners [fixture::step_guide {1e-6 1.004e-6}]]
    set times [lmap {time level} $corners {set time}]
    list [llength $times] [expr {$times eq [lsort -real -unique $times]}]
} -result {34 1}

test guide-window "an edge with its own spacing and count" -body {
    set corners [guide_corners [fixture::step_guide {{2e-6 1e-9 3} 1e-6}]]
    set times [lmap {time level} $corners {set time}]
    list [llength $times] [format %.4e [lindex $times 25]] [format %.4e [lindex $times 26]] \
        [format %.4e [lindex $times 28]]
} -result {29 1.0120e-06 2.0000e-06 2.0020e-06}

test guide-window-garbled "an edge with a spacing but no count, or a zero count, fails" -body {
    list [catch {fixture::step_guide {{2e-6 1e-9}}}] [catch {fixture::step_guide {{2e-6 1e-9 0}}}] \
        [catch {fixture::step_guide {{2e-6 -1e-9 3}}}]
} -result {1 1 1}

# deck writing
test deck-written "a deck's lines are written one a line" -body {
    set path [file join [tcltest::temporaryDirectory] written.sp]
    fixture::write_deck $path {"Title" "r1 a 0 1k" ".end"}
    set file [open $path]
    set text [read $file]
    close $file
    file delete $path
    set text
} -result "Title\nr1 a 0 1k\n.end\n"

test deck-no-folder "a deck in a missing folder fails" -body {
    fixture::write_deck [file join [tcltest::temporaryDirectory] no_such_folder deck.sp] {"Title" ".end"}
} -returnCodes error -match glob -result "*no such file or directory*"

test guide-empty "no clock edge fails" -body {
    fixture::step_guide {}
} -returnCodes error -match glob -result "*at least one clock edge*"

test guide-garbled "an edge that is not a number fails" -body {
    fixture::step_guide {1e-6 x}
} -returnCodes error -match glob -result "*positive numbers*"

# measures through a live ngspice
test measure-known "a measure of an RC step reads 1 - e^-1" -setup {
    set folder [makeDirectory ngspice_case]
    ngspice::start [file join $here cases rc.sp] [file join $folder rc.log]
    ngspice::command "tran 10n 3u"
} -body {
    format %.3f [ngspice::measure vb "find v(b) at=1u"]
} -cleanup {
    ngspice::stop
} -result 0.632

test measure-failed "a measure past the end of the run fails" -setup {
    set folder [makeDirectory ngspice_case]
    ngspice::start [file join $here cases rc.sp] [file join $folder rc.log]
    ngspice::command "tran 10n 3u"
} -body {
    ngspice::measure vb "find v(b) at=9u"
} -cleanup {
    ngspice::stop
} -returnCodes error -match glob -result "*measure vb failed*"

test command-error "an ngspice error fails the command" -setup {
    set folder [makeDirectory ngspice_case]
    ngspice::start [file join $here cases rc.sp] [file join $folder rc.log]
} -body {
    ngspice::command "notacommand 1 2"
} -cleanup {
    ngspice::stop
} -returnCodes error -match glob -result "ngspice failed*"

# supply and temperature of a running fixture
proc condition_start {} {
    set folder [makeDirectory ngspice_case]
    ngspice::start [file join $::here cases condition.sp] [file join $folder condition.log]
    set fixture::own_clock 0
    set fixture::temperature ""
    set fixture::words {code 0 trim 0}
    set fixture::vdd 1.8
}

proc condition_stop {} {
    ngspice::stop
    set fixture::temperature ""
    unset -nocomplain ::env(HAZTRIP_PIN_DRIVER)
}

proc levels_at {time nodes} {
    lmap node $nodes {format %.3f [ngspice::measure level_$node "find v($node) at=$time"]}
}

test condition-moves "store, clock high level and pins follow the supply, and the temperature is set" -setup {
    condition_start
} -body {
    fixture::code 5
    fixture::trim 33
    fixture::condition 1.62 70
    fixture::check_temperature [ngspice::command "tran 5n 1.2u"]
    list [levels_at 0.3e-6 {vstore clk code0 code1 trim0 trim5 trim1}] [levels_at 0.8e-6 clk] $fixture::temperature
} -cleanup {
    condition_stop
} -result {{1.620 1.620 1.620 0.000 1.620 1.620 0.000} 0.000 70}

test condition-decide "a decision after the move takes V_EH from the new supply and checks the temperature" -setup {
    condition_start
} -body {
    fixture::condition 1.98 0
    set above [fixture::decide 0.060]
    set below [fixture::decide 0.040]
    list [dict get $above above] [format %.3f [dict get $above pin]] [dict get $below above]
} -cleanup {
    condition_stop
} -result {1 0.060 0}

test condition-inverting "an inverting pin driver is referred to the new supply" -setup {
    condition_start
    set ::env(HAZTRIP_PIN_DRIVER) inv_1
} -body {
    fixture::code 5
    fixture::condition 1.62 27
    ngspice::command "tran 5n 0.2u"
    levels_at 0.1e-6 {code0 code1}
} -cleanup {
    condition_stop
} -result {0.000 1.620}

test condition-store-unset "a decision fails where V_STORE is not at the supply that the fixture holds" -setup {
    condition_start
} -body {
    set fixture::vdd 1.7
    fixture::decide 0.060
} -cleanup {
    condition_stop
} -returnCodes error -match glob -result "V_STORE at 1.8000 V at the edge, set to 1.7 V"

test condition-garbled "a supply or temperature that is no number fails" -body {
    list [catch {fixture::condition x 27}] [catch {fixture::condition 0 27}] [catch {fixture::condition 1.8 hot}] [catch {fixture::condition 1.8 500}]
} -result {1 1 1 1}

test condition-own-clock "a fixture started on a clock wave of its own cannot move its supply" -setup {
    set fixture::own_clock 1
} -body {
    fixture::condition 1.62 0
} -cleanup {
    set fixture::own_clock 0
} -returnCodes error -match glob -result "*own clock pulse*"

test temperature-reported "the temperature a transient reports must be the one set" -setup {
    set fixture::temperature 70
} -body {
    list [catch {fixture::check_temperature {"Doing analysis at TEMP = 70.000000 and TNOM = 27.000000"}}] \
        [catch {fixture::check_temperature {"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"}} wrong] $wrong \
        [catch {fixture::check_temperature {"No. of Data Rows : 265"}} missing] $missing
} -cleanup {
    set fixture::temperature ""
} -result {0 1 {the transient ran at 27.000000 C, not at the 70 C set} 1 {the transient reported no temperature}}

test temperature-garbled "a reported temperature that is no number fails" -setup {
    set fixture::temperature 70
} -body {
    fixture::check_temperature {"Doing analysis at TEMP = nan and TNOM = 27.000000"}
} -cleanup {
    set fixture::temperature ""
} -returnCodes error -match glob -result "the transient ran at nan C*"

test temperature-unset "no temperature is checked before one is set" -body {
    fixture::check_temperature {}
} -result ""

test pin-source-supply "an inverting driver is referred to the supply given, else to the corner's" -setup {
    set ::env(HAZTRIP_PIN_DRIVER) inv_1
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    list [fixture::pin_source 0 1.62] [fixture::pin_source 1.98 1.98] [fixture::pin_source 0]
} -cleanup {
    unset -nocomplain ::env(HAZTRIP_PIN_DRIVER) ::env(SIGNOFF_VDD)
} -result {1.62 0.0 1.8}

# trim search and outward curve through a live stand-in
proc standin_start {} {
    set folder [makeDirectory ngspice_case]
    ngspice::start [file join $::here cases trim_standin.sp] [file join $folder trim_standin.log]
    set fixture::own_clock 0
    set fixture::temperature ""
    set fixture::words {code 0 trim 0}
    set fixture::vdd 1.8
}

test trim-found-standin "the trim search keeps the nearer word and its code-8 trip, to 0.5 mV" -setup {
    standin_start
} -body {
    set trimmed [fixture::trim_found 0.100]
    list [dict get $trimmed word] [expr {abs([dict get $trimmed trip] - 0.1003) <= 0.25e-3}] [dict get $trimmed beyond]
} -cleanup {
    ngspice::stop
} -output "*word 32 kept*" -match glob -result {32 1 0}

test curve-from-code8-standin "the 16 trips outwards from a known code-8 trip, each within 0.4 mV" -setup {
    standin_start
} -body {
    set trips [fixture::curve_from_code8 34 0.0963 0.8e-3]
    set worst 0.0
    set code 0
    foreach trip $trips {
        set worst [expr {max($worst, abs($trip - (0.0163 + 0.010 * $code)))}]
        incr code
    }
    list [llength $trips] [expr {$worst <= 0.4e-3}] [dict get $fixture::words trim]
} -cleanup {
    ngspice::stop
} -match glob -output "*" -result {16 1 34}

cleanupTests
