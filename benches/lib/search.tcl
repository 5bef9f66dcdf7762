# Trip and trim searches

namespace eval search {}

# Check a probe's answer
proc search::answer {result headroom} {
    if {[catch {dict get $result above} above] || [catch {dict get $result pin} pin]} {
        error "probe at [format %.5f $headroom] V gave no decision: '$result'"
    }
    if {$above ni {0 1} || ![string is double -strict $pin]} {
        error "probe at [format %.5f $headroom] V gave a garbled decision: '$result'"
    }
    return [list $above [expr {$pin - $headroom}]]
}

# Bisect the headroom at which the decision turns from 0 to 1
# A window whose end is never confirmed is moved past that end and doubled in
# width, a bounded number of times, so a step far larger than expected is
# still reached in a few moves.
proc search::trip {probe low high {resolution 0.2e-3} {moves 6}} {
    if {!($high > $low) || !($resolution > 0)} {
        error "bad trip window $low .. $high at resolution $resolution"
    }
    set width [expr {$high - $low}]
    set probes 0
    set offsets {}
    for {set move 0} {$move <= $moves} {incr move} {
        set a $low
        set b $high
        set seen_below 0
        set seen_above 0

        # narrow the window
        while {$b - $a > $resolution} {
            set middle [expr {($a + $b) / 2.0}]
            lassign [answer [{*}$probe $middle] $middle] above offset
            incr probes
            lappend offsets $offset
            if {$above} {
                set b $middle
                set seen_above 1
            } else {
                set a $middle
                set seen_below 1
            }
        }

        # confirm an end that no probe reached
        if {!$seen_below} {
            lassign [answer [{*}$probe $a] $a] above offset
            incr probes
            lappend offsets $offset
            if {$above} {
                set width [expr {2.0 * $width}]
                set high $a
                set low [expr {$a - $width}]
                continue
            }
        }
        if {!$seen_above} {
            lassign [answer [{*}$probe $b] $b] above offset
            incr probes
            lappend offsets $offset
            if {!$above} {
                set width [expr {2.0 * $width}]
                set low $b
                set high [expr {$b + $width}]
                continue
            }
        }
        set offset [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
        return [dict create trip [expr {($a + $b) / 2.0 + $offset}] probes $probes]
    }
    error "no trip within [expr {$moves + 1}] windows, the last [format %.1f [expr {$width * 1e3}]] mV wide"
}

# Kind of the step from word - 1 to word: how many low bits carry
# Every step of one kind switches the same binary units, so it repeats along a curve.
proc search::carry_kind {word} {
    if {![string is integer -strict $word] || $word < 1} {
        error "no step leads to word '$word'"
    }
    set kind 0
    while {!(($word >> $kind) & 1)} {
        incr kind
    }
    return $kind
}

# Step predicted for a carry kind from the steps seen so far
# The last step of the same kind is taken, or else the last one of any
# carrying kind, because a carry seen for the first time is nearer another
# carry than the step of the lowest bit alone. Returns "" when none fits.
proc search::predicted_step {steps kind} {
    if {[dict exists $steps $kind]} {
        return [dict get $steps $kind]
    }
    if {$kind > 0 && [dict exists $steps last_carry]} {
        return [dict get $steps last_carry]
    }
    return ""
}

# Record a step under its kind
proc search::record_step {stepsVar kind step} {
    upvar 1 $stepsVar steps
    dict set steps $kind $step
    if {$kind > 0} {
        dict set steps last_carry $step
    }
}

# Find the trips of a list of codes, each window seeded from the trips below
# The probe prefix is called with the code and the headroom. Without a spread,
# each window spans step_low to step_high above the previous trip. Given a
# spread, a window on consecutive codes is centred on the previous trip plus the
# step predicted for its carry kind and reaches the spread either side.
proc search::curve {probe codes first_low first_high step_low step_high {resolution 0.2e-3} {spread 0}} {
    if {![string is double -strict $spread] || $spread < 0} {
        error "bad window spread '$spread'"
    }
    set trips {}
    set probes 0
    set previous ""
    set previous_code ""
    set steps [dict create]
    foreach code $codes {
        set consecutive [expr {$previous ne "" && $code == $previous_code + 1}]
        set predicted ""
        if {$spread > 0 && $consecutive} {
            set predicted [predicted_step $steps [carry_kind $code]]
        }
        if {$previous eq ""} {
            set low $first_low
            set high $first_high
        } elseif {$predicted eq ""} {
            set low [expr {$previous + $step_low}]
            set high [expr {$previous + $step_high}]
        } else {
            set low [expr {$previous + $predicted - $spread}]
            set high [expr {$previous + $predicted + $spread}]
        }
        set found [trip [list {*}$probe $code] $low $high $resolution]
        set trip [dict get $found trip]
        if {$consecutive} {
            record_step steps [carry_kind $code] [expr {$trip - $previous}]
        }
        set previous $trip
        set previous_code $code
        lappend trips $trip
        incr probes [dict get $found probes]
        puts "search: code $code trips at [format %.2f [expr {$trip * 1e3}]] mV after [dict get $found probes] probes"
    }
    return [dict create trips $trips probes $probes]
}

# Choose the trim word whose trip lies nearer the target
# decide is called with a word and returns the decision at the target headroom;
# trip_at is called with a word and returns its trip. With falling set, the trip
# falls as the word rises.
proc search::trim_word {decide trip_at target words {falling 1}} {
    if {$words < 2} {
        error "a trim needs at least two words"
    }

    # bisect the first word on the far side of the target
    set low -1
    set high $words
    set probes 0
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set above [{*}$decide $middle]
        incr probes
        if {$above ni {0 1}} {
            error "trim decision at word $middle is garbled: '$above'"
        }
        if {$above == $falling} {
            set high $middle
        } else {
            set low $middle
        }
    }

    # measure both bracketing words and keep the nearer
    # With the target beyond either end of the range only the end word is left,
    # which the result marks as beyond.
    set best ""
    set candidates {}
    foreach word [list $low $high] {
        if {$word < 0 || $word >= $words} {
            continue
        }
        set trip [{*}$trip_at $word]
        if {![string is double -strict $trip]} {
            error "trip at word $word is garbled: '$trip'"
        }
        lappend candidates $word $trip
        set distance [expr {abs($trip - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $word
            set best_distance $distance
            set best_trip $trip
        }
    }
    set beyond [expr {$low < 0 || $high >= $words}]
    return [dict create word $best trip $best_trip candidates $candidates decisions $probes beyond $beyond]
}

# Find the trips of codes 0 to count - 1 outwards from one code whose trip is known
# Codes above the known one are searched upwards and those below it downwards,
# each window placed as in search::curve. The steps seen on the way up predict
# those of the same kind on the way down.
proc search::outward {probe count known trip step_low step_high {resolution 0.2e-3} {spread 0}} {
    if {![string is integer -strict $count] || $count < 2
            || ![string is integer -strict $known] || $known < 0 || $known >= $count} {
        error "known code '$known' is not one of $count codes"
    }
    if {![string is double -strict $trip]} {
        error "known trip '$trip' is not a number"
    }
    if {![string is double -strict $spread] || $spread < 0} {
        error "bad window spread '$spread'"
    }
    set trips [dict create $known $trip]
    set probes 0
    set steps [dict create]
    foreach direction {1 -1} {
        set previous $trip
        for {set code [expr {$known + $direction}]} {$code >= 0 && $code < $count} {incr code $direction} {
            set kind [carry_kind [expr {$direction > 0 ? $code : $code + 1}]]
            set predicted ""
            if {$spread > 0} {
                set predicted [predicted_step $steps $kind]
            }
            if {$predicted eq ""} {
                set near [expr {$previous + $direction * $step_low}]
                set far [expr {$previous + $direction * $step_high}]
                set low [expr {min($near, $far)}]
                set high [expr {max($near, $far)}]
            } else {
                set centre [expr {$previous + $direction * $predicted}]
                set low [expr {$centre - $spread}]
                set high [expr {$centre + $spread}]
            }
            set found [trip [list {*}$probe $code] $low $high $resolution]
            set next [dict get $found trip]
            record_step steps $kind [expr {$direction * ($next - $previous)}]
            dict set trips $code $next
            set previous $next
            incr probes [dict get $found probes]
            puts "search: code $code trips at [format %.2f [expr {$next * 1e3}]] mV after [dict get $found probes] probes"
        }
    }
    set curve {}
    for {set code 0} {$code < $count} {incr code} {
        lappend curve [dict get $trips $code]
    }
    return [dict create trips $curve probes $probes]
}
