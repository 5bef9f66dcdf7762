# Real-number model fitting

source [file join [file dirname [info script]] figures.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable names {OFFSET_MV WEIGHT0_MV WEIGHT1_MV WEIGHT2_MV WEIGHT3_MV BOW_MV TRIM_STEP_MV DECISION_NS SCHMITT_RISE_V SCHMITT_FALL_V}
    variable fitted_codes {0 1 2 4 8 15}
    variable trim_words {24 40}
    variable nominal_word 32
    variable pair_sum_code15 70.0
}

# Sum of 2^(i+j) over the pairs i < j of set code bits
proc model::pair_sum {code} {
    set sum 0
    for {set i 0} {$i < 4} {incr i} {
        for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
            if {(($code >> $i) & 1) && (($code >> $j) & 1)} {
                incr sum [expr {1 << ($i + $j)}]
            }
        }
    }
    return $sum
}

# Check that a dictionary holds a finite number under every name
proc model::check_parameters {parameters {names ""}} {
    if {$names eq ""} {
        set names $model::names
    }
    foreach name $names {
        if {[catch {dict get $parameters $name} value]} {
            error "parameter $name is missing"
        }
        if {[catch {figures::numbers [list $value]}]} {
            error "parameter $name is not a finite number: '$value'"
        }
    }
}

# The model's trip in mV, as the model module computes it
proc model::trip_mv {parameters code word} {
    variable nominal_word
    variable pair_sum_code15
    check_parameters $parameters {OFFSET_MV WEIGHT0_MV WEIGHT1_MV WEIGHT2_MV WEIGHT3_MV BOW_MV TRIM_STEP_MV}
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "code '$code' is out of range"
    }
    if {![string is integer -strict $word] || $word < 0 || $word > 63} {
        error "trim word '$word' is out of range"
    }
    set trip [dict get $parameters OFFSET_MV]
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($code >> $bit) & 1} {
            set trip [expr {$trip + [dict get $parameters WEIGHT${bit}_MV]}]
        }
    }
    set trip [expr {$trip + [dict get $parameters BOW_MV] * [pair_sum $code] / $pair_sum_code15}]
    return [expr {$trip - [dict get $parameters TRIM_STEP_MV] * ($word - $nominal_word)}]
}

# Offset, weights, bow and trim step from transistor trips in V
# trips maps each fitted code to its trip at the nominal word. words maps two
# trim words to the code-8 trip at each. The trip falls as the word rises, so a
# trim step that is not positive means a broken trim or a swapped input.
proc model::trip_parameters {trips words} {
    variable fitted_codes
    foreach code $fitted_codes {
        if {![dict exists $trips $code]} {
            error "no trip of code $code"
        }
        figures::numbers [list [dict get $trips $code]]
    }
    if {[dict size $words] != 2} {
        error "the trim step needs the trips at two words, got '$words'"
    }
    lassign [lsort -integer [dict keys $words]] low high
    figures::numbers [dict values $words]
    if {$low == $high} {
        error "the trim step needs two distinct words"
    }

    set offset [expr {1e3 * [dict get $trips 0]}]
    set parameters [dict create OFFSET_MV $offset]
    set sum $offset
    foreach bit {0 1 2 3} {
        set weight [expr {1e3 * [dict get $trips [expr {1 << $bit}]] - $offset}]
        dict set parameters WEIGHT${bit}_MV $weight
        set sum [expr {$sum + $weight}]
    }
    dict set parameters BOW_MV [expr {1e3 * [dict get $trips 15] - $sum}]
    set step [expr {1e3 * ([dict get $words $low] - [dict get $words $high]) / ($high - $low)}]
    if {!($step > 0)} {
        error "the code-8 trip does not fall as the trim word rises ([format %.3f $step] mV a word)"
    }
    dict set parameters TRIM_STEP_MV $step
    return $parameters
}

# Print every parameter as a figure
proc model::print_parameters {parameters} {
    variable names
    check_parameters $parameters
    foreach name $names {
        set digits [expr {[string match *_V $name] ? 4 : 3}]
        figures::print model_[string tolower $name] [dict get $parameters $name] 1.0 $digits
    }
}

# Parameters from the figures that a run printed, as name and value
proc model::from_figures {figures} {
    variable names
    set parameters [dict create]
    foreach name $names {
        set figure model_[string tolower $name]
        if {![dict exists $figures $figure]} {
            error "no figure $figure"
        }
        dict set parameters $name [dict get $figures $figure]
    }
    check_parameters $parameters
    return $parameters
}

# Parameter include file for the model testbench
proc model::write_parameters {path parameters run vstore} {
    variable names
    check_parameters $parameters
    figures::numbers [list $vstore]
    set file [open $path w]
    puts $file "// Model parameters of run $run"
    foreach name $names {
        puts $file [format "localparam real %s = %.6f;" $name [dict get $parameters $name]]
    }
    puts $file [format "localparam real VSTORE_V = %.6f;" $vstore]
    lassign $model::trim_words low high
    puts $file "localparam logic \[5:0\] TRIM_WORD_LOW = 6'd$low;"
    puts $file "localparam logic \[5:0\] TRIM_WORD_HIGH = 6'd$high;"
    close $file
}

# Read the model testbench's output
# Every line must be known, each code must appear exactly once, and the run must end on its done line.
proc model::parse_run {lines} {
    set trips [dict create]
    set result [dict create]
    set done 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$done} {
            error "line after the end of the model run: '$line'"
        }
        if {[regexp {^model: code (\d+) trips at (\S+) mV$} $line -> code value]} {
            if {$code > 15 || [dict exists $trips $code]} {
                error "unexpected trip line: '$line'"
            }
            figures::numbers [list $value]
            dict set trips $code $value
        } elseif {[regexp {^model: code 8 at word (\d+) trips at (\S+) mV$} $line -> word value]} {
            if {$word ni $model::trim_words || [dict exists $result word$word]} {
                error "unexpected trim line: '$line'"
            }
            figures::numbers [list $value]
            dict set result word$word $value
        } elseif {[regexp {^model: decision after (\S+) ns$} $line -> value]} {
            figures::numbers [list $value]
            dict set result decision_ns $value
        } elseif {[regexp {^model: eh_ok (rises|falls) at (\S+) V$} $line -> edge value]} {
            figures::numbers [list $value]
            dict set result ${edge}_v $value
        } elseif {$line eq "model: done"} {
            set done 1
        } else {
            error "unparsed line from the model run: '$line'"
        }
    }
    if {!$done} {
        error "the model run did not end"
    }
    foreach key [list decision_ns rises_v falls_v {*}[lmap word $model::trim_words {string cat word $word}]] {
        if {![dict exists $result $key]} {
            error "the model run gave no $key"
        }
    }
    set curve {}
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $trips $code]} {
            error "the model run gave no trip of code $code"
        }
        lappend curve [dict get $trips $code]
    }
    dict set result trips $curve
    return $result
}

# Largest |model - transistor| over two curves of 16 trips in mV, with its code
proc model::difference {model transistor} {
    figures::numbers $model 16
    figures::numbers $transistor 16
    set worst -1.0
    set worst_code -1
    set code 0
    foreach a $model b $transistor {
        set distance [expr {abs($a - $b)}]
        if {$distance > $worst} {
            set worst $distance
            set worst_code $code
        }
        incr code
    }
    return [list $worst $worst_code]
}

# Trim word whose model trip of a code lies nearest a target in mV
# A tie keeps the lower word.
proc model::trim_word {parameters {target 100.0} {code 8}} {
    figures::numbers [list $target]
    set best ""
    for {set word 0} {$word < 64} {incr word} {
        set distance [expr {abs([trip_mv $parameters $code $word] - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $word
            set best_distance $distance
        }
    }
    return $best
}

# Model trip error of every code at one word against 20 + 10 code mV
proc model::trip_errors {parameters word} {
    set errors {}
    for {set code 0} {$code < 16} {incr code} {
        lappend errors [expr {[trip_mv $parameters $code $word] - (20.0 + 10.0 * $code)}]
    }
    return $errors
}
