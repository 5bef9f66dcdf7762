# Untrimmed trip error bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

fixture::main {
    puts "untrimmed: 16 trips at trim word 32"
    fixture::start
    set trips [fixture::trip_curve 32]
    figures::print error_max_mv [figures::error_max $trips] 1e3
}
