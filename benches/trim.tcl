# Trimmed trip error bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

fixture::main {
    puts "trim: trim word searched at code 8 against 100 mV"
    fixture::start
    set word [fixture::trim_search 0.100]
    set trips [fixture::trip_curve $word]
    lassign [figures::step_range $trips] step_min step_max
    figures::print error_max_mv [figures::error_max $trips] 1e3
    figures::print step_min_mv $step_min 1e3
    figures::print step_max_mv $step_max 1e3
    figures::print trim_word $word 1.0 0
    figures::print_series trip_code%d_mv $trips 1e3
}
