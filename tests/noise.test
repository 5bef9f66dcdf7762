# Noise estimate tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches noise.tcl]

proc case {name} {
    set file [open [file join $::here cases $name] r]
    set text [read $file]
    close $file
    return $text
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc log_grid {low high per_decade} {
    set decades [expr {round(log10($high / $low))}]
    set result {}
    for {set k 0} {$k <= $decades * $per_decade} {incr k} {
        lappend result [expr {$low * 10 ** (double($k) / $per_decade)}]
    }
    return $result
}

# box-integrator weights
puts "noise tests: box-integrator weights"
test box-white "white noise gives S/(2T), the tail past 100 GHz excepted" -body {
    set frequencies [log_grid 1 100e9 20]
    set weights [noise::box_weights $frequencies 1e-9]
    set sum [noise::weighted_power $weights [lrepeat [llength $frequencies] 1.0]]
    list [near $sum 5e8 0.005] [near $sum 1e9 0.4] [near $sum 2.5e8 0.4]
} -result {1 0 0}

test box-band "a band far below 1/T passes whole" -body {
    set weights [noise::box_weights {0 250 500 750 1000} 1e-9]
    near [noise::weighted_power $weights {1 1 1 1 1}] 1000 1e-6
} -result 1

test box-one-lobe "the first lobe holds 0.4514 of the white integral" -body {
    set frequencies {}
    for {set k 0} {$k <= 200} {incr k} {
        lappend frequencies [expr {$k * 5e6}]
    }
    set weights [noise::box_weights $frequencies 1e-9]
    near [expr {[noise::weighted_power $weights [lrepeat 201 1.0]] / 5e8}] 0.9028 0.002
} -result 1

test box-falling "frequencies that do not rise fail" -body {
    noise::box_weights {1 10 5} 1e-9
} -returnCodes error -match glob -result "frequencies must rise*"

test box-time "an integration time of zero fails" -body {
    noise::box_weights {1 10 100} 0
} -returnCodes error -match glob -result "bad integration time*"

test box-garbled "a frequency that is not a number fails" -body {
    noise::box_weights {1 x 100} 1e-9
} -returnCodes error -match glob -result "not a finite number*"

test box-count "densities that miss a frequency fail" -body {
    noise::weighted_power {1 2 3} {1 2}
} -returnCodes error -match glob -result "expected 3 values*"

# input-referred figures
puts "noise tests: input-referred figures"
test referred-known "10 nV/rtHz through 0.5 ns gives 316 uV" -body {
    set frequencies [log_grid 1 100e9 20]
    set count [llength $frequencies]
    set result [noise::referred $frequencies [lrepeat $count 1e-10] [lrepeat $count 1e-8] 0.5e-9]
    list [near [dict get $result transconductance] 0.01 1e-9] \
        [near [dict get $result sigma] 316.2e-6 0.005] \
        [near [dict get $result density] 10e-9 0.005]
} -result {1 1 1}

test referred-dc "the output is referred with the lowest-frequency gain" -body {
    set frequencies [log_grid 1 1e9 10]
    set count [llength $frequencies]
    set input [lreplace [lrepeat $count 1e-8] end end 1e-9]
    set result [noise::referred $frequencies [lrepeat $count 1e-10] $input 1e-9]
    near [dict get $result transconductance] 0.01 1e-9
} -result 1

test referred-silent "no noise at the lowest frequency fails" -body {
    noise::referred {1 10} {0 1e-10} {0 1e-8} 1e-9
} -returnCodes error -match glob -result "no noise*"

test nearest-garbled "a value that is not a number fails" -body {
    list [noise::nearest {1 10 100 1000} {a b c d} 40] [noise::nearest {1 10 100 1000} {a b c d} 20]
} -returnCodes error -match glob -result "not a finite number*"

test nearest-value "a named frequency between two points" -body {
    list [noise::nearest {1 10 100 1000} {4 3 2 1} 40] [noise::nearest {1 10 100 1000} {4 3 2 1} 20]
} -result {{100 2} {10 3}}

# drain kT/C
puts "noise tests: drain kT/C"
test sampled-known "1 pF at 27 C and unity gain give 91.0 uV" -body {
    format %.1f [expr {[noise::sampled_sigma 27 1e-12 1] * 1e6}]
} -result 91.0

test sampled-gain "the drain gain divides it" -body {
    format %.2f [expr {[noise::sampled_sigma 27 1e-12 2.5] * 1e6}]
} -result 36.42

test sampled-cold "0 C is a temperature, not a missing one" -body {
    format %.1f [expr {[noise::sampled_sigma 0 1e-12 1] * 1e6}]
} -result 86.8

test sampled-text "a temperature that is not a number fails" -body {
    noise::sampled_sigma cold 1e-12 1
} -returnCodes error -match glob -result "bad kT/C input 'cold'"

test sampled-garbled "a gain of zero fails" -body {
    noise::sampled_sigma 27 1e-12 0
} -returnCodes error -match glob -result "bad kT/C input*"

# integration time
puts "noise tests: integration time"
proc ramp {rise peak fall} {
    set grid {}
    set gains {}
    for {set k 0} {$k < 600} {incr k} {
        set time [expr {$k * 5e-12}]
        lappend grid $time
        if {$time < $rise} {
            lappend gains 0.0
        } elseif {$time <= $peak} {
            lappend gains [expr {2e9 * ($time - $rise)}]
        } else {
            lappend gains [expr {2e9 * ($peak - $rise) - $fall * ($time - $peak)}]
        }
    }
    return [list $grid $gains]
}

test integration-known "a ramp of 2 per ns from 0.2 to 1.0 ns gives 0.8 ns" -body {
    lassign [ramp 0.2e-9 1.0e-9 1e9] grid gains
    set box [noise::integration $grid $gains]
    list [format %.3f [expr {[dict get $box time] * 1e9}]] [format %.3f [dict get $box peak]] \
        [format %.3f [expr {[dict get $box peak_time] * 1e9}]] [format %.2e [dict get $box slope]]
} -result {0.800 1.600 1.000 2.00e+09}

test integration-rising "a gain that still rises at the end fails" -body {
    lassign [ramp 0.2e-9 5e-9 1e9] grid gains
    noise::integration $grid $gains
} -returnCodes error -match glob -result "*still rises*"

test integration-negative "a gain that never turns positive fails" -body {
    noise::integration {0 1 2 3 4 5 6 7 8 9 10 11} [lrepeat 12 -1.0]
} -returnCodes error -match glob -result "*never turns positive*"

test integration-short "gains that miss a time fail" -body {
    noise::integration {0 1 2} {0 1}
} -returnCodes error -match glob -result "expected 3 values*"

# wave resampling
puts "noise tests: resampling"
test resample-known "linear between samples" -body {
    noise::resample {0 1 3} {0 10 30} {0 0.5 2 3}
} -result {0.0 5.0 20.0 30.0}

test resample-outside "a time outside the run fails" -body {
    noise::resample {0 1 3} {0 10 30} {4}
} -returnCodes error -match glob -result "*outside the run*"

# wrdata tables
puts "noise tests: wrdata tables"
test table-known "two vectors over three frequencies" -body {
    set path [file join $here cases noise_spectrum.txt]
    lassign [noise::read_table $path 2] scale columns
    list [llength $scale] [lindex $columns 0 1] [lindex $columns 1 2]
} -result {3 3.00000000e-11 2.00000000e-09}

test table-garbled "a value that is not a finite number fails" -body {
    noise::read_table [file join $here cases noise_spectrum_garbled.txt] 2
} -returnCodes error -match glob -result "*finite number*"

test table-short "a short row fails" -body {
    noise::read_table [file join $here cases noise_spectrum_short.txt] 2
} -returnCodes error -match glob -result "*row 2 holds 2 values*"

# drains brought out
puts "noise tests: netlist copy"
test probe-extracted "the drains of the drawn comparator join its ports" -body {
    lassign [noise::probe_netlist [case noise_extracted.spice]] text nets
    set header [lsearch -inline [split $text \n] ".subckt haztrip_comparator *"]
    list $nets [lrange $header end-3 end]
} -result {{sense a_30_40# reference a_90_99# common a_50_60#} {outp outn a_30_40# a_90_99#}}

test probe-schematic "the schematic's drains are ds and dr" -body {
    lassign [noise::probe_netlist [case noise_schematic.spice]] text nets
    set nets
} -result {sense ds reference dr common cs}

test probe-no-latch "a comparator without its latch NMOS fails" -body {
    noise::probe_netlist [case noise_no_latch.spice]
} -returnCodes error -match glob -result "expected one net behind the NMOS with gate outn*"

test probe-missing "a netlist without the comparator fails" -body {
    noise::probe_netlist [string map {haztrip_comparator haztrip_other} [case noise_schematic.spice]]
} -returnCodes error -match glob -result "no complete subcircuit haztrip_comparator*"

test probe-two-drains "two latch NMOS on different drains fail" -body {
    set text [string map {"xtail cs" "xlatch_extra outp outn dx vss sky130_fd_pr__nfet_01v8 w=8 l=0.3\nxtail cs"} [case noise_schematic.spice]]
    noise::probe_netlist $text
} -returnCodes error -match glob -result "*found 2*"

# device roles
puts "noise tests: device roles"
test vectors-known "device totals and flicker parts of the display" -body {
    noise::device_vectors [split [case noise_display.txt] \n]
} -result {{onoise.m.xcomparator.x0.msky130_fd_pr__nfet_01v8_lvt onoise.m.xcomparator.x6.msky130_fd_pr__nfet_01v8} {onoise.m.xcomparator.x0.msky130_fd_pr__nfet_01v8_lvt.1overf onoise.m.xcomparator.x6.msky130_fd_pr__nfet_01v8.1overf}}

test vectors-empty "a display without device vectors fails" -body {
    noise::device_vectors {{    frequency  : frequency, real, 2 long}}
} -returnCodes error -match glob -result "*no device vectors*"

test roles-extracted "roles of the drawn comparator's devices" -body {
    set lines [noise::logical_lines [case noise_extracted.spice]]
    set devices [noise::instances $lines]
    set common [dict get [noise::nets $devices] common]
    set roles {}
    foreach index {0 1 2 3 5 6 7 8 9} {
        lappend roles [noise::vector_role $devices $common onoise.m.xcomparator.x$index.msky130_fd_pr__nfet_01v8]
    }
    set roles
} -result {{sense input units} {source switches} {reference input units} {latch NMOS} {latch PMOS} tail {drain capacitors} precharge {switch-line drivers}}

test roles-schematic "roles through the unit subcircuit" -body {
    set devices [noise::instances [noise::logical_lines [case noise_schematic.spice]]]
    list [noise::vector_role $devices cs onoise.m.xcomparator.xsense_base0.xinput.msky130_fd_pr__nfet_01v8_lvt] \
        [noise::vector_role $devices cs onoise.m.xcomparator.xref_base0.xinput.msky130_fd_pr__nfet_01v8_lvt] \
        [noise::vector_role $devices cs onoise.m.xcomparator.xref_base0.xswitch.msky130_fd_pr__nfet_01v8] \
        [noise::vector_role $devices cs onoise.m.xload.msky130_fd_pr__nfet_01v8]
} -result {{sense input units} {reference input units} {source switches} other}

test shares-known "shares of the output power, largest first" -body {
    set devices [noise::instances [noise::logical_lines [case noise_extracted.spice]]]
    set powers [dict create \
        onoise.m.xcomparator.x0.msky130_fd_pr__nfet_01v8_lvt 3.0 \
        onoise.m.xcomparator.x2.msky130_fd_pr__nfet_01v8_lvt 1.0]
    noise::role_shares $powers $devices a_50_60#
} -result {{{sense input units} 0.75} {{reference input units} 0.25}}

test shares-silent "devices without noise fail" -body {
    set devices [noise::instances [noise::logical_lines [case noise_extracted.spice]]]
    noise::role_shares [dict create onoise.m.xcomparator.x0.msky130_fd_pr__nfet_01v8_lvt 0.0] $devices a_50_60#
} -returnCodes error -match glob -result "*make no noise*"

cleanupTests
