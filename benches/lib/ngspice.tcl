# Interactive ngspice process

namespace eval ngspice {
    variable pipe ""
    variable serial 0
    variable transcript ""
    variable failure {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Unable to open|doAnalyses: iteration limit|singular matrix}
}

# Start ngspice in pipe mode on a deck
proc ngspice::start {deck log} {
    variable pipe
    variable transcript
    set transcript [open $log w]
    set pipe [open "|stdbuf -oL -eL ngspice -p $deck 2>@1" r+]
    fconfigure $pipe -buffering line
    command "set num_threads=1"
}

# Run one command and return its output lines
proc ngspice::command {text} {
    variable pipe
    variable serial
    variable transcript
    variable failure
    if {$pipe eq ""} {
        error "ngspice is not running"
    }
    incr serial
    set marker "@@done$serial@@"
    puts $transcript "> $text"
    puts $pipe $text
    puts $pipe "echo $marker"
    set lines {}
    while {1} {
        if {[gets $pipe line] < 0} {
            error "ngspice ended during '$text'"
        }
        if {[string trim $line] eq $marker} {
            break
        }
        puts $transcript $line
        if {[regexp $failure $line]} {
            error "ngspice failed during '$text': $line"
        }
        lappend lines $line
    }
    flush $transcript
    return $lines
}

# Measure one value, failing if the measure did not succeed
proc ngspice::measure {name spec} {
    set lines [command "meas tran $name $spec"]
    foreach line $lines {
        if {[regexp -nocase "^\\s*$name\\s*=\\s*(\\S+)" $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    error "measure $name failed: [join $lines { | }]"
}

# Quit ngspice and close the transcript
proc ngspice::stop {} {
    variable pipe
    variable transcript
    if {$pipe ne ""} {
        puts $pipe quit
        catch {close $pipe}
        set pipe ""
    }
    if {$transcript ne ""} {
        close $transcript
        set transcript ""
    }
}
