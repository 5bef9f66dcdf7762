# Icarus runs of the search logic

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc logic::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

# Compile a testbench and its sources, failing on any message
# -Wall is kept because an implicit net or a port-width mismatch would
# otherwise compile silently into a bench that checks the wrong wires.
proc logic::compile {folder top sources} {
    foreach source $sources {
        if {![file readable $source]} {
            error "$top: source $source is missing"
        }
    }
    set vvp [file join [file normalize $folder] $top.vvp]
    file delete -force $vvp
    puts "logic: compiling $top into $vvp"
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $vvp {*}$sources 2>@1} message]} {
        error "$top: iverilog failed: $message"
    }
    if {[string trim $message] ne ""} {
        error "$top: iverilog warned: $message"
    }
    if {![file exists $vvp]} {
        error "$top: iverilog wrote no $vvp"
    }
    return $vvp
}

# Run a compiled testbench, echoing each line as it arrives
proc logic::simulate {vvp} {
    if {![file exists $vvp]} {
        error "no compiled testbench at $vvp"
    }
    set top [file rootname [file tail $vvp]]
    puts "logic: running $top"
    set channel [open [list | vvp -n $vvp 2>@1] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts "$top: $line"
        lappend lines $line
    }
    if {[catch {close $channel} message]} {
        error "$top: vvp ended with an error: $message"
    }
    return [join $lines \n]
}

# Split a testbench log into its lines, checking its form
# Every line must start with one of the given kinds, the summary must appear
# once, and the end marker must close the log. Returns the count of each kind
# and the summary line.
proc logic::read_log {text top kinds} {
    set counts [dict create]
    foreach kind $kinds {
        dict set counts $kind 0
    }
    set summary ""
    set ended 0
    foreach line [split [string trimright $text \n] \n] {
        if {$ended} {
            error "$top: line after the end marker: '$line'"
        }
        if {$line eq "end of $top"} {
            set ended 1
            continue
        }
        if {![regexp {^([a-z]+): } $line -> kind] || ($kind ni $kinds && $kind ne "summary")} {
            error "$top: unexpected line: '$line'"
        }
        if {$kind eq "summary"} {
            if {$summary ne ""} {
                error "$top: second summary: '$line'"
            }
            set summary $line
            continue
        }
        dict incr counts $kind
    }
    if {!$ended} {
        error "$top: log stops before 'end of $top'"
    }
    if {$summary eq ""} {
        error "$top: log has no summary"
    }
    return [list $counts $summary]
}

# Failures of the logic bench
proc logic::failures {text {top haztrip_logic_tb}} {
    lassign [read_log $text $top {case pass fail}] counts summary
    if {![regexp {^summary: (\d+) checks, (\d+) failures$} $summary -> checks failures]} {
        error "$top: garbled summary: '$summary'"
    }
    set passed [dict get $counts pass]
    set failed [dict get $counts fail]
    if {$checks == 0} {
        error "$top: made no checks"
    }
    if {$passed + $failed != $checks || $failed != $failures} {
        error "$top: summary gives $checks checks and $failures failures, log holds $passed passes and $failed failures"
    }
    return $failures
}

# Unknown outputs of the reset test
proc logic::unknown_outputs {text {top haztrip_reset_tb}} {
    lassign [read_log $text $top {case search unknown}] counts summary
    if {![regexp {^summary: (\d+) samples, (\d+) unknown outputs, (\d+) searches$} $summary -> samples unknown searches]} {
        error "$top: garbled summary: '$summary'"
    }
    if {$samples == 0 || $searches == 0} {
        error "$top: took $samples samples over $searches searches"
    }
    if {$searches != [dict get $counts search]} {
        error "$top: summary gives $searches searches, log holds [dict get $counts search]"
    }
    if {$unknown != [dict get $counts unknown]} {
        error "$top: summary gives $unknown unknown outputs, log holds [dict get $counts unknown]"
    }
    return $unknown
}

proc logic::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts "bench failed: $message"
        exit 1
    }
}
