# Trips of codes 0, 8 and 15

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

fixture::main {
    puts "codetrips: codes 0, 8 and 15 at trim word 32, pins driven by [lindex [fixture::pin_driver] 0]"
    fixture::start
    fixture::trim 32

    # search each code to 0.05 mV in a wide window about its ideal trip
    foreach code {0 8 15} {
        set low [expr {-0.040 + 0.010 * $code}]
        set high [expr {0.080 + 0.010 * $code}]
        set found [search::trip [list fixture::decide_code $code] $low $high 0.05e-3]
        puts "codetrips: code $code trips at [format %.3f [expr {[dict get $found trip] * 1e3}]] mV after [dict get $found probes] probes"
        figures::print trip_code${code}_mv [dict get $found trip] 1e3
    }
}
