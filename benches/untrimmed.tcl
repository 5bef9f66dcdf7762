# Untrimmed trip error bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

# Trips to 1.6 mV, so each lies within 0.8 mV, a tenth of the 8 mV between the
# worst untrimmed error yet (22 mV) and the 30 mV of the stretch row.
fixture::main {
    puts "untrimmed: 16 trips at trim word 32"
    fixture::start
    set trips [fixture::trip_curve 32 1.6e-3]
    figures::print error_max_mv [figures::error_max $trips] 1e3
    figures::print probes $fixture::probes 1.0 0
}
