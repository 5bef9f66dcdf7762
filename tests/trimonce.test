# Single-trim record tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set report [file join $here .. records report.tcl]

# Run the report on a case folder and return its exit code and lines
proc report {case} {
    set status [catch {exec tclsh $::report trimonce [file join $::here cases $case] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [split $output \n]]
}

test report-complete "twelve points tabulated, those beyond 20 mV marked and only counted" -body {
    lassign [report trimonce_run] status lines
    list $status [llength [lsearch -all $lines "* beyond 20 mV"]] [lindex $lines end] [lindex $lines 4]
} -result {0 3 {trimonce: 12 points, 3 beyond 20 mV, 0 of 12 runs failed} {tt         1.98       70        21.30     39         10.040         10.542     5.0%  beyond 20 mV}}

test report-failed "a run that failed is listed with its bench's reason and fails the report" -body {
    lassign [report trimonce_failed] status lines
    list $status [lsearch -inline $lines "trimonce: slow-1.62V-0C:*"] [lindex $lines end]
} -result {1 {trimonce: slow-1.62V-0C: bench failed: ngspice ended during 'tran 5e-09 1.2e-06'} {trimonce: 0 points, 0 beyond 20 mV, 12 of 12 runs failed}}

test report-garbled "a figure that is no number fails the report" -body {
    lassign [report trimonce_garbled] status lines
    list $status [lsearch -inline $lines "trimonce: fast-1.98V-70C:*"]
} -result {1 {trimonce: fast-1.98V-70C: error_once_mv is not a number: 'nan'}}

test report-missing-figure "a run without its error figure fails the report" -body {
    lassign [report trimonce_missing] status lines
    list $status [lsearch -inline $lines "trimonce: tt-1.98V-70C:*"]
} -result {1 {trimonce: tt-1.98V-70C: no error_once_mv}}

test report-missing-runs "a point with no run is listed as failed" -body {
    lassign [report trimonce_missing] status lines
    lsearch -inline $lines "trimonce: fast-1.62V-0C:*"
} -result {trimonce: fast-1.62V-0C: no run}

test report-no-folder "a folder that does not exist fails every point" -body {
    lassign [report no_such_folder] status lines
    list $status [lindex $lines end]
} -result {1 {trimonce: 0 points, 0 beyond 20 mV, 12 of 12 runs failed}}

cleanupTests
