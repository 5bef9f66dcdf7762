# Trimmed trip error bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

# Decision at the trim target for one word
proc decide_word {target word} {
    fixture::trim $word
    return [dict get [fixture::decide $target] above]
}

# Trip of code 8 at one word, searched near the target
proc trip_at_word {target word} {
    fixture::trim $word
    return [dict get [search::trip fixture::decide [expr {$target - 0.008}] [expr {$target + 0.008}]] trip]
}

fixture::main {
    set target 0.100
    puts "trim: trim word searched at code 8 against 100 mV"
    fixture::start
    fixture::code 8

    # The trim units sit on the reference side, so the trip falls as the word rises.
    set trim [search::trim_word [list decide_word $target] [list trip_at_word $target] $target 64 1]
    set word [dict get $trim word]
    puts "trim: words and trips [dict get $trim candidates], word $word kept"

    set trips [fixture::trip_curve $word]
    figures::print error_max_mv [figures::error_max $trips] 1e3
    figures::print trim_word $word 1.0 0
}
