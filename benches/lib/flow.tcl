# Flow report readers

namespace eval flow {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Read a whole report, failing on a missing one
proc flow::text {path} {
    if {![file isfile $path]} {
        error "no report at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Last count that a log line gives, with the line's pattern holding one group
proc flow::last_count {text pattern what} {
    set counts [regexp -all -inline -line -- $pattern $text]
    if {[llength $counts] == 0} {
        error "no line gives $what"
    }
    return [lindex $counts end]
}

# Violations in the detailed router's DRC report
# Every violation is a 'violation type:' line followed by its indented
# details. An empty report means a clean route.
proc flow::drc_report_count {path} {
    set count 0
    set number 0
    foreach line [split [text $path] \n] {
        incr number
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {[regexp {^\s+(srcs|bbox|comment|layer|type)\M} $line]
                || [string trim $line] eq ""} {
            continue
        } else {
            error "line $number of $path is not a DRC record: '$line'"
        }
    }
    return $count
}

# Route violations: the router's final DRC count and the nets over the antenna rule
# The log's last count must agree with the DRC report, to catch a report left
# from an earlier iteration or a log cut short.
proc flow::route_violations {log drc_report} {
    set log_text [text $log]
    if {[regexp -line {^.*unrouted nets.*$} $log_text line]} {
        error "the route is open: $line"
    }
    set drc [last_count $log_text {DRT-0199\]\s+Number of violations = (\d+)\.} "the router's violation count"]
    set listed [drc_report_count $drc_report]
    if {$listed != $drc} {
        error "$log ends on $drc violations but $drc_report lists $listed"
    }
    set antenna [last_count $log_text {ANT-0002\] Found (\d+) net violations\.} "the antenna check"]
    return [dict create drc $drc antenna $antenna total [expr {$drc + $antenna}]]
}

# Worst setup and hold slack from one timing report
# The report must hold each figure once and no warning or error of the timer,
# such as a port in the SDC that matches nothing.
proc flow::slacks {path} {
    set text [text $path]
    if {[regexp -line {^(Warning|Error):.*$} $text line]} {
        error "$path holds a timer message: $line"
    }
    set result {}
    foreach name {setup hold} {
        set values [regexp -all -inline -line "^${name}_slack_ns (\\S+)\\s*\$" $text]
        if {[llength $values] != 2} {
            error "$path gives ${name}_slack_ns [expr {[llength $values] / 2}] times, not once"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "$path gives ${name}_slack_ns as '$value'"
        }
        dict set result $name $value
    }
    return $result
}

# Worse of the setup and hold slack
proc flow::worst_slack {slacks} {
    return [tcl::mathfunc::min [dict get $slacks setup] [dict get $slacks hold]]
}
