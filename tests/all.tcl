# Project tests

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Run the Tcl suites, each in its own interpreter process
foreach suite [lsort [glob -directory $here *.test]] {
    puts "tests: [file tail $suite]"
    set status [catch {exec tclsh $suite 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "tests: [file tail $suite] ended without its totals"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "tests: [file tail $suite] skipped $skip"
        incr failed $skip
    }
    incr passed $pass
    incr failed $fail
}

# Run the shell suites, which end on a line 'N passed, N failed'
foreach suite [lsort [glob -nocomplain -directory $here test_*.sh]] {
    puts "tests: [file tail $suite]"
    set status [catch {exec bash $suite 2>@1} output]
    puts $output
    if {![regexp {(\d+) passed, (\d+) failed\s*$} $output -> pass fail]} {
        puts "tests: [file tail $suite] ended without its totals"
        incr failed
        continue
    }
    if {$status && $fail == 0} {
        puts "tests: [file tail $suite] exited with an error"
        incr failed
    }
    incr passed $pass
    incr failed $fail
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
