# Record tables from run folders

# Read the lines of every command log under a folder that match a pattern
# Returns a list of {corner run line} in run order.
proc logs {folder bench} {
    set found {}
    foreach log [lsort [glob -nocomplain -directory $folder */spec/$bench/*/command.log]] {
        set corner [file tail [file dirname $log]]
        set run [file tail [file dirname [file dirname [file dirname [file dirname $log]]]]]
        set file [open $log]
        foreach line [split [read $file] \n] {
            lappend found [list $corner $run $line]
        }
        close $file
    }
    return $found
}

# Read the figures that a run printed as name = value
proc figures {folder bench run} {
    set values {}
    foreach entry [logs $folder $bench] {
        lassign $entry corner name line
        if {$name eq $run && [regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set values $figure $value
        }
    }
    return $values
}

# Hysteresis: one line a corner and code
proc hysteresis {folder} {
    set rows 0
    set over 0
    puts [format "%-6s %4s %12s %12s %12s" corner code "above (mV)" "below (mV)" "hyst. (mV)"]
    set found {}
    foreach entry [logs $folder hysteresis] {
        lassign $entry corner run line
        if {[regexp {^hysteresis: code (\d+), quick trip \S+ mV, (\S+) mV after above, (\S+) mV after below, hysteresis (\S+) mV$} $line -> code above below difference]} {
            lappend found [list $corner $code $above $below $difference]
        }
    }
    foreach corner {tt slow fast} {
        foreach entry [lsort -integer -index 1 $found] {
            lassign $entry at code above below difference
            if {$at ne $corner} {
                continue
            }
            set mark [expr {abs($difference) < 0.5 ? "" : "  over 0.5 mV"}]
            puts [format "%-6s %4d %12.3f %12.3f %12.3f%s" $corner $code $above $below $difference $mark]
            incr rows
            incr over [expr {$mark ne ""}]
        }
    }
    if {$rows == 0} {
        error "no hysteresis lines under $folder"
    }
    puts "hysteresis: $rows codes, $over at 0.5 mV or more"
    return [expr {$over == 0}]
}

# Pin drivers: the trips with inv_1 against those with buf_2
proc pindrivers {folder} {
    set rows 0
    set over 0
    puts [format "%-6s %4s %12s %12s %12s" corner code "buf_2 (mV)" "inv_1 (mV)" "moved (mV)"]
    foreach corner {tt slow fast} {
        set buffered [figures $folder codetrips $corner-buf_2]
        set inverted [figures $folder codetrips $corner-inv_1]
        foreach code {0 8 15} {
            set figure trip_code${code}_mv
            if {![dict exists $buffered $figure] || ![dict exists $inverted $figure]} {
                error "no $figure from both drivers at $corner"
            }
            set moved [expr {[dict get $inverted $figure] - [dict get $buffered $figure]}]
            set mark [expr {abs($moved) < 0.5 ? "" : "  over 0.5 mV"}]
            puts [format "%-6s %4d %12.3f %12.3f %12.3f%s" $corner $code [dict get $buffered $figure] [dict get $inverted $figure] $moved $mark]
            incr rows
            incr over [expr {$mark ne ""}]
        }
    }
    puts "pindrivers: $rows trips, $over moved by 0.5 mV or more"
    return [expr {$over == 0}]
}

# Crossings: the figures and rows of every run, failures too
proc crossings {folder} {
    set keep {
        trip {step_min_mv step_max_mv bow_mv trip_code0_mv trip_code15_mv}
        decision {t_decide_ns}
        schmitt {trip_rise_v trip_fall_v flag_errors i_veh_max_na}
        current {i_store_avg_na}
    }
    set missed 0
    set runs 0
    foreach log [lsort [glob -nocomplain -directory $folder *.log]] {
        set run [file rootname [file tail $log]]
        set bench [lindex [split $run -] end]
        if {![dict exists $keep $bench]} {
            error "run $run names no known bench"
        }
        incr runs
        set file [open $log]
        set lines [split [read $file] \n]
        close $file
        set printed 0
        foreach line $lines {
            if {[regexp "^$bench \[^:\]+: (.*)$" $line -> rest] && [regexp {=} $rest]} {
                set values {}
                foreach pair [split $rest ,] {
                    if {[regexp {^\s*(\w+)=(\S+)$} $pair -> name value] && $name in [dict get $keep $bench]} {
                        lappend values "$name $value"
                    }
                }
                puts "$run: [join $values {, }]"
                set printed 1
            } elseif {[regexp {^row } $line]} {
                puts "$run: $line"
                if {![regexp {, met } $line]} {
                    incr missed
                }
            }
        }
        if {!$printed || [file exists [file join $folder $run.failed]]} {
            set reason [lsearch -inline -glob $lines "*$bench *:*"]
            foreach entry [logs $folder $bench] {
                lassign $entry corner name line
                if {$name eq $run && [string match "bench failed:*" $line]} {
                    set reason $line
                }
            }
            puts "$run: failed, $reason"
            incr missed
        }
    }
    if {$runs == 0} {
        error "no runs under $folder"
    }
    puts "crossings: $runs runs, $missed rows missed or runs failed"
    return 1
}

# Drift: a part trimmed once at 1.8 V and 27 C, judged by the model at every grid point
# Each point's parameters come from its characterise run. The trim word is the
# one whose model trip of code 8 lies nearest 100 mV at the reference point.
proc drift {folder} {
    source [file join [file dirname [file normalize [info script]]] .. benches lib model.tcl]
    set points {}
    foreach vdd {1.62 1.8 1.98} {
        foreach temp {0 27 70} {
            lappend points ${vdd}V-${temp}C
        }
    }
    set reference 1.8V-27C

    # read every point's parameters
    set failed {}
    set parameters [dict create]
    foreach point $points {
        if {[catch {model::from_figures [figures $folder characterise $point]} found]} {
            lappend failed "$point: $found"
            continue
        }
        if {[file exists [file join $folder $point.failed]]} {
            lappend failed "$point: the run failed"
            continue
        }
        dict set parameters $point $found
    }
    if {![dict exists $parameters $reference]} {
        foreach line $failed {
            puts "drift: $line"
        }
        error "no parameters at the reference point $reference"
    }

    # trim once at the reference point
    set word [model::trim_word [dict get $parameters $reference] 100.0 8]
    puts "drift: trim word $word, code 8 at [format %.2f [model::trip_mv [dict get $parameters $reference] 8 $word]] mV at $reference"

    # parameters of every point
    puts [format "%-10s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s" point offset w0 w1 w2 w3 bow trim t_dec rise fall]
    dict for {point values} $parameters {
        puts [format "%-10s %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f %8.3f %8.2f %8.4f %8.4f" $point {*}[lmap name $model::names {dict get $values $name}]]
    }

    # trip error of every code at every point
    set header [format "%-10s" point]
    for {set code 0} {$code < 16} {incr code} {
        append header [format " %6d" $code]
    }
    puts "$header  largest"
    set worst 0.0
    set worst_at ""
    set beyond 0
    dict for {point values} $parameters {
        set errors [model::trip_errors $values $word]
        set row [format "%-10s" $point]
        foreach error $errors {
            append row [format " %6.1f" $error]
        }
        set largest [figures::worst $errors]
        set mark [expr {abs($largest) > 20.0 ? "  beyond 20 mV" : ""}]
        puts "$row  [format %6.1f $largest]$mark"
        incr beyond [expr {$mark ne ""}]
        if {abs($largest) > abs($worst)} {
            set worst $largest
            set worst_at $point
        }
    }
    puts "drift: largest trip error [format %.1f $worst] mV at $worst_at, $beyond of [dict size $parameters] points beyond 20 mV, [llength $failed] of [llength $points] runs failed"
    foreach line $failed {
        puts "drift: $line"
    }
    return [expr {[llength $failed] == 0}]
}

# Decision rate: the trip 1 ms against 1 us after an above decision
# A corner whose run failed or printed no whole set of figures is listed as
# failed, and fails the report. Codes over the budget are only counted.
proc decisionrate {folder} {
    set budget 1.0
    set rows 0
    set over 0
    set failed {}
    puts [format "%-6s %4s %12s %12s %12s" corner code "1 us (mV)" "1 ms (mV)" "shift (mV)"]
    foreach corner {tt slow fast} {
        set values [figures $folder decisionrate $corner]
        if {[file exists [file join $folder $corner.failed]] || [dict size $values] == 0} {
            lappend failed "$corner: [rate_failure $folder $corner]"
            continue
        }
        if {[catch {rate_rows $values {0 8 15}} found]} {
            lappend failed "$corner: $found"
            continue
        }
        foreach row $found {
            lassign $row code short long shift
            set mark [expr {abs($shift) > $budget ? "  over 1 mV" : ""}]
            puts [format "%-6s %4d %12.3f %12.3f %12.3f%s" $corner $code $short $long $shift $mark]
            incr rows
            incr over [expr {$mark ne ""}]
        }
    }
    return [summary decisionrate $failed "$rows codes, $over over the 1 mV budget, [llength $failed] of 3 runs failed"]
}

# Print each failed run and the summary line of a report, and tell whether no run failed
proc summary {table failed line} {
    foreach entry $failed {
        puts "$table: $entry"
    }
    puts "$table: $line"
    return [expr {[llength $failed] == 0}]
}

# The figure called name of a run's values, which must be a finite number
proc number {values name} {
    if {![dict exists $values $name]} {
        error "no $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$name is not a number: '$value'"
    }
    return $value
}

# Rows {code 1us 1ms shift} of one run, each figure checked against the others
# The figures are printed to 1 uV, so a shift may differ from its two trips by 1.5 uV.
proc rate_rows {values codes} {
    set rows {}
    set shifts {}
    foreach code $codes {
        set row [list $code]
        foreach name [list trip_1us_code${code}_mv trip_1ms_code${code}_mv rate_shift_code${code}_mv] {
            lappend row [number $values $name]
        }
        lassign $row -> short long shift
        if {abs($long - $short - $shift) > 0.0015} {
            error "rate_shift_code${code}_mv $shift is not [format %.3f [expr {$long - $short}]] mV, the 1 ms trip less the 1 us one"
        }
        lappend rows $row
        lappend shifts $shift
    }
    set largest [number $values rate_shift_max_mv]
    set magnitude [tcl::mathfunc::max {*}[lmap shift $shifts {expr {abs($shift)}}]]
    set listed [lmap shift $shifts {expr {abs($shift - $largest) <= 0.0005}}]
    if {abs(abs($largest) - $magnitude) > 0.0005 || 1 ni $listed} {
        error "rate_shift_max_mv $largest is not the shift of largest magnitude in '$shifts'"
    }
    return $rows
}

# Reason a run gave no figures: the bench's failure line, or the job's state
proc rate_failure {folder run} {
    foreach entry [logs $folder decisionrate] {
        lassign $entry corner name line
        if {$name eq $run && [string match "bench failed:*" $line]} {
            return $line
        }
    }
    if {![file exists [file join $folder $run.log]]} {
        return "no run"
    }
    if {[file exists [file join $folder $run.failed]]} {
        return "the run failed, see [file join $folder $run.log]"
    }
    return "no figures"
}

# Single trim: the error of a part trimmed once at 27 C and 1.8 V, at each point
# A run that failed or printed no whole set of figures is listed as failed and
# fails the report. Points beyond the 20 mV limit are only counted.
proc trimonce {folder} {
    set limit 20.0
    set names {error_once_mv trim_word step_mean_nominal_mv step_mean_corner_mv}
    set rows 0
    set beyond 0
    set failed {}
    puts [format "%-6s %8s %8s %12s %6s %14s %14s %8s" process "V_STORE" "temp" "error (mV)" word "step 27 C (mV)" "step here (mV)" "change"]
    foreach process {tt slow fast} {
        foreach vdd {1.62 1.98} {
            foreach temp {0 70} {
                set run $process-${vdd}V-${temp}C
                if {[catch {once_row $folder $run $names} values]} {
                    lappend failed "$run: $values"
                    continue
                }
                lassign $values error word nominal corner
                set change [expr {100.0 * ($corner / $nominal - 1.0)}]
                set mark [expr {$error > $limit ? "  beyond 20 mV" : ""}]
                puts [format "%-6s %8.2f %8d %12.2f %6d %14.3f %14.3f %7.1f%%%s" $process $vdd $temp $error $word $nominal $corner $change $mark]
                incr rows
                incr beyond [expr {$mark ne ""}]
            }
        }
    }
    return [summary trimonce $failed "$rows points, $beyond beyond 20 mV, [llength $failed] of 12 runs failed"]
}

# Figures of one single-trim run, each checked to be a number
proc once_row {folder run names} {
    set log [file join $folder $run.log]
    if {![file exists $log]} {
        error "no run"
    }
    foreach entry [logs $folder trimonce] {
        lassign $entry corner name line
        if {$name eq $run && [string match "bench failed:*" $line]} {
            error $line
        }
    }
    if {[file exists [file join $folder $run.failed]]} {
        error "the run failed, see $log"
    }
    set values [figures $folder trimonce $run]
    set row [lmap name $names {number $values $name}]
    if {![string is integer -strict [lindex $row 1]] || !([lindex $row 2] > 0)} {
        error "trim word '[lindex $row 1]' or mean step '[lindex $row 2]' is out of range"
    }
    return $row
}

set usage "usage: tclsh records/report.tcl hysteresis|pindrivers|crossings|drift|decisionrate|trimonce FOLDER"
if {[llength $argv] != 2 || [lindex $argv 0] ni {hysteresis pindrivers crossings drift decisionrate trimonce}} {
    puts stderr $usage
    exit 2
}
lassign $argv table folder
if {[catch {$table $folder} passed]} {
    puts "report: $passed"
    exit 1
}
exit [expr {!$passed}]
