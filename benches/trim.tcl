# Trimmed trip error bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

# Trips to 0.8 mV, so each lies within 0.4 mV, under a tenth of the 4.5 mV
# between the worst trimmed error yet (15.5 mV) and its 20 mV limit. The code-8
# trip of the word kept is the trim search's own, found to 0.5 mV.
fixture::main {
    puts "trim: trim word searched at code 8 against 100 mV"
    fixture::start
    set trimmed [fixture::trim_found 0.100]
    set word [dict get $trimmed word]
    set trips [fixture::curve_from_code8 $word [dict get $trimmed trip] 0.8e-3]
    lassign [figures::step_range $trips] step_min step_max
    figures::print error_max_mv [figures::error_max $trips] 1e3
    figures::print step_min_mv $step_min 1e3
    figures::print step_max_mv $step_max 1e3
    figures::print trim_word $word 1.0 0
    figures::print_series trip_code%d_mv $trips 1e3
    figures::print probes $fixture::probes 1.0 0
}
