# Hysteresis bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]
source [file join [file dirname [info script]] lib settled.tcl]

# Window for a code's quick trip, seeded from the last code measured
# It takes the trip bench's 4 to 16 mV a step times the codes between, or a wide
# window for the first code.
proc window {code previous_code previous_trip} {
    if {$previous_code < 0} {
        return [list [expr {-0.040 + 0.010 * $code}] [expr {0.080 + 0.010 * $code}]]
    }
    set gap [expr {$code - $previous_code}]
    return [list [expr {$previous_trip + 0.004 * $gap}] [expr {$previous_trip + 0.016 * $gap}]]
}

fixture::main {
    set codes [settled::codes HYSTERESIS_CODES {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}]
    puts "hysteresis: codes $codes at trim word 32, each decision 70 us after one 50 mV to either side"
    settled::start hysteresis
    fixture::trim 32

    set previous_code -1
    set previous_trip 0.0
    set differences {}
    foreach code $codes {
        fixture::code $code

        # Find the trip with quick probes, then after each side to 0.05 mV. A trip
        # 70 us after a decision sits up to 3 mV above the quick one at typical and
        # 5 mV at fast, so the first settled window reaches 5 mV above it.
        lassign [window $code $previous_code $previous_trip] low high
        set trip [dict get [search::trip settled::quick $low $high] trip]
        set after_above [dict get [search::trip {settled::after 1} [expr {$trip - 0.001}] [expr {$trip + 0.005}] 0.05e-3] trip]
        set after_below [dict get [search::trip {settled::after 0} [expr {$after_above - 0.001}] [expr {$after_above + 0.001}] 0.05e-3] trip]
        set difference [expr {$after_below - $after_above}]
        lappend differences $difference
        puts [format "hysteresis: code %d, quick trip %.3f mV, %.3f mV after above, %.3f mV after below, hysteresis %.3f mV" \
            $code [expr {$trip * 1e3}] [expr {$after_above * 1e3}] [expr {$after_below * 1e3}] [expr {$difference * 1e3}]]

        # report the code
        figures::print trip_above_code${code}_mv $after_above 1e3
        figures::print trip_below_code${code}_mv $after_below 1e3
        figures::print hysteresis_code${code}_mv $difference 1e3
        set previous_code $code
        set previous_trip $trip
    }
    figures::print hysteresis_max_mv [figures::worst $differences] 1e3
}
