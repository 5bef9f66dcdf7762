# Figure arithmetic

namespace eval figures {}

# Check that a list holds only finite numbers
proc figures::numbers {values {count ""}} {
    if {$count ne "" && [llength $values] != $count} {
        error "expected $count values, got [llength $values]"
    }
    if {[llength $values] == 0} {
        error "no values"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "not a finite number: '$value'"
        }
    }
    return $values
}

# List the steps between adjacent trips
proc figures::steps {trips} {
    numbers $trips
    if {[llength $trips] < 2} {
        error "a step needs two trips"
    }
    set result {}
    foreach a [lrange $trips 0 end-1] b [lrange $trips 1 end] {
        lappend result [expr {$b - $a}]
    }
    return $result
}

# Smallest and largest step
proc figures::step_range {trips} {
    set list [steps $trips]
    return [list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
}

# Largest distance of each trip from its ideal 20 + 10 code mV
proc figures::error_max {trips {base 0.020} {step 0.010}} {
    numbers $trips 16
    set worst 0.0
    set code 0
    foreach trip $trips {
        set error [expr {abs($trip - ($base + $step * $code))}]
        if {$error > $worst} {
            set worst $error
        }
        incr code
    }
    return $worst
}

# Largest distance of the 16 trips from the line through the first and last
proc figures::bow {trips} {
    numbers $trips 16
    set first [lindex $trips 0]
    set slope [expr {([lindex $trips end] - $first) / 15.0}]
    set worst 0.0
    set code 0
    foreach trip $trips {
        set distance [expr {abs($trip - ($first + $slope * $code))}]
        if {$distance > $worst} {
            set worst $distance
        }
        incr code
    }
    return $worst
}

# Pick the value of largest magnitude
proc figures::worst {values} {
    numbers $values
    set pick [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($pick)} {
            set pick $value
        }
    }
    return $pick
}

# How far a trip curve reaches below and above the entry at one index
proc figures::span {trips index} {
    numbers $trips
    if {$index < 0 || $index >= [llength $trips]} {
        error "index $index outside the curve"
    }
    set middle [lindex $trips $index]
    return [list [expr {$middle - [tcl::mathfunc::min {*}$trips]}] [expr {[tcl::mathfunc::max {*}$trips] - $middle}]]
}

# Print one figure in the form signoff reads
proc figures::print {name value {scale 1.0} {digits 3}} {
    numbers [list $value]
    puts [format "%s = %.${digits}f" $name [expr {$value * $scale}]]
}

# Print a list of figures named by a pattern with an index from 0
proc figures::print_series {pattern values {scale 1.0} {digits 3}} {
    numbers $values
    set index 0
    foreach value $values {
        print [format $pattern $index] $value $scale $digits
        incr index
    }
}

# Distance of a search answer from the expected code
# A wrong harvest or over flag, or a search that never ended, counts 16.
proc figures::code_error {answer code over harvest} {
    foreach key {result valid over harvest busy} {
        if {![dict exists $answer $key] || ![string is integer -strict [dict get $answer $key]]} {
            error "answer has no $key: '$answer'"
        }
    }
    if {[dict get $answer valid] != 1 || [dict get $answer busy] != 0} {
        return 16
    }
    if {[dict get $answer harvest] != $harvest} {
        return 16
    }
    if {!$harvest} {
        return 0
    }
    if {[dict get $answer over] != $over} {
        return 16
    }
    return [expr {abs([dict get $answer result] - $code)}]
}
