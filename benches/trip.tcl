# Trip bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

fixture::main {
    puts "trip: 16 trips at trim word 32"
    fixture::start
    set trips [fixture::trip_curve 32]

    # report steps, bow and every trip
    lassign [figures::step_range $trips] step_min step_max
    figures::print step_min_mv $step_min 1e3
    figures::print step_max_mv $step_max 1e3
    figures::print bow_mv [figures::bow $trips] 1e3
    figures::print_series trip_code%d_mv $trips 1e3
    figures::print transient_s [fixture::transient_seconds] 1.0
}
