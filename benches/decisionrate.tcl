# Decision-rate bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]
source [file join [file dirname [info script]] lib settled.tcl]

namespace eval rate {
    variable gaps {1us 1e-6 1ms 1e-3}
    variable resolution 0.05e-3
    variable tau 10e-6
    variable move_start 1.55e-6
    variable move_end 1.95e-6
    variable edge 10e-9
    variable probes 0
    variable limit 0
}

# Source level held from move_start to move_end that lands the pin on the second level
# The pin is 10 kohm and 1 nF, so a plain step would leave it about 45 mV short
# at an edge 1 us after the last one. The source overshoots for 0.4 us by what
# the RC takes away, and the pin read at the edge absorbs the rest.
proc rate::boost {first second {span ""} {tau ""}} {
    if {$span eq ""} {
        set span [expr {$rate::move_end - $rate::move_start}]
    }
    if {$tau eq ""} {
        set tau $rate::tau
    }
    foreach value [list $first $second $span $tau] {
        if {![string is double -strict $value]} {
            error "bad boost input '$value'"
        }
    }
    if {!($span > 0) || !($tau > 0)} {
        error "boost needs a positive span and time constant"
    }
    set decay [expr {exp(-$span / $tau)}]
    return [expr {($second - $first * $decay) / (1.0 - $decay)}]
}

# PWL corners of a V_EH move from one level to another after the second decision
proc rate::corners {first second} {
    variable move_start
    variable move_end
    variable edge
    set peak [boost $first $second [expr {$move_end - $move_start}]]
    set corners [list 0 $first $move_start $first [expr {$move_start + $edge}] $peak \
        $move_end $peak [expr {$move_end + $edge}] $second]
    return [lmap value $corners {format %.9g $value}]
}

# Mover for the settled probes: alter the V_EH corners
proc rate::levels {first second} {
    foreach level [list $first $second] {
        if {![string is double -strict $level]} {
            error "bad V_EH level '$level'"
        }
    }
    ngspice::command "alter @veh_src\[pwl\] = \[ [join [corners $first $second]] \]"
}

# Count one probe against the search's budget
proc rate::counted {probe headroom} {
    variable probes
    variable limit
    if {$probes >= $limit} {
        error "search used its $limit probes without settling"
    }
    incr probes
    return [{*}$probe $headroom]
}

# Find one trip to a resolution within a budget of probes
proc rate::trip {probe low high resolution budget} {
    variable probes
    variable limit
    set probes 0
    set limit $budget
    set found [search::trip [list rate::counted $probe] $low $high $resolution 3]
    return [list [dict get $found trip] $probes]
}

# Start a deck whose third decision follows the second by a gap
proc rate::start {label} {
    variable gaps
    set gap [dict get $gaps $label]
    settled::gap $gap
    set settled::mover rate::levels
    set level [expr {[fixture::setting SIGNOFF_VDD] - 0.1}]
    settled::start decisionrate_$label "pwl([join [corners $level $level]])"
    fixture::trim 32
}

# Window for the first trip of a code, seeded from the last code measured
proc rate::window {code previous_code previous_trip} {
    if {$previous_code < 0} {
        return [list [expr {-0.040 + 0.010 * $code}] [expr {0.080 + 0.010 * $code}]]
    }
    set gap [expr {$code - $previous_code}]
    return [list [expr {$previous_trip + 0.004 * $gap}] [expr {$previous_trip + 0.016 * $gap}]]
}

# Run the bench unless the file is sourced by its tests
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

fixture::main {
    set codes [settled::codes DECISIONRATE_CODES {0 8 15}]
    puts "decisionrate: codes $codes at trim word 32, each trip 1 us and 1 ms after a decision 50 mV above it"

    # Seed each code from quick probes, then find the trip 1 us after an above decision
    rate::start 1us
    set previous_code -1
    set previous_trip 0.0
    set short {}
    foreach code $codes {
        fixture::code $code
        lassign [rate::window $code $previous_code $previous_trip] low high
        lassign [rate::trip settled::quick $low $high 0.2e-3 40] quick used
        puts [format "decisionrate: code %d, quick trip %.2f mV (to 0.2 mV, %d probes)" $code [expr {$quick * 1e3}] $used]
        lassign [rate::trip {settled::after 1} [expr {$quick - 0.0015}] [expr {$quick + 0.0015}] $rate::resolution 24] trip used
        puts [format "decisionrate: code %d, %.3f mV 1 us after above (to 0.05 mV, %d probes)" $code [expr {$trip * 1e3}] $used]
        dict set short $code $trip
        set previous_code $code
        set previous_trip $quick
    }
    ngspice::stop

    # Find each trip 1 ms after an above decision, a window reaching 9 mV above the 1 us one
    rate::start 1ms
    set shifts {}
    foreach code $codes {
        fixture::code $code
        set near [dict get $short $code]
        lassign [rate::trip {settled::after 1} [expr {$near - 0.001}] [expr {$near + 0.009}] $rate::resolution 24] trip used
        set shift [expr {$trip - $near}]
        lappend shifts $shift
        puts [format "decisionrate: code %d, %.3f mV 1 ms after above (to 0.05 mV, %d probes), %.3f mV 1 us after, shift %.3f mV" \
            $code [expr {$trip * 1e3}] $used [expr {$near * 1e3}] [expr {$shift * 1e3}]]

        # report the code
        figures::print trip_1us_code${code}_mv $near 1e3
        figures::print trip_1ms_code${code}_mv $trip 1e3
        figures::print rate_shift_code${code}_mv $shift 1e3
    }
    figures::print rate_shift_max_mv [figures::worst $shifts] 1e3
}
