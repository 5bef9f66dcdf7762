# Settled probe and pin driver tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib settled.tcl]

# clock and guide of the settled probes
test waves-known "three pulses with decision and precharge guides" -body {
    lassign [settled::waves 1.8 {0.5e-6 1.5e-6 71.5e-6}] clock guide
    regexp {^pwl\((.*)\)$} $clock -> corners
    list [llength $corners] [lrange $corners 0 5] [lindex $corners end-1] $guide
} -result {26 {0 0 0.5e-6 0 5.001e-7 1.8} 7.20001e-5 {0.5e-6 {1e-6 1e-9 200} 1.5e-6 {2e-6 1e-9 200} 71.5e-6 {7.2e-5 1e-9 200}}}

test waves-overlap "a rise inside the last pulse fails" -body {
    settled::waves 1.8 {0.5e-6 0.8e-6}
} -returnCodes error -match glob -result "*after the last pulse*"

test waves-garbled "a supply that is not a number fails" -body {
    settled::waves x {0.5e-6}
} -returnCodes error -match glob -result "bad supply*"

# V_EH levels through a live ngspice
test levels-known "first level until the move, second within exp(-6.9) of the step after it" -setup {
    set folder [makeDirectory ngspice_case]
    ngspice::start [file join $here cases settled.sp] [file join $folder settled.log]
} -body {
    settled::levels 1.65 1.75
    ngspice::command "tran 10n 72u 0 0.5u"
    list [format %.4f [ngspice::measure first "find v(veh) at=2u"]] \
        [format %.4f [ngspice::measure second "find v(veh) at=71.5u"]]
} -cleanup {
    ngspice::stop
} -result {1.6500 1.7499}

test levels-garbled "a level that is not a number fails" -body {
    settled::levels 1.65 {}
} -returnCodes error -match glob -result "bad V_EH level*"

# pin drivers
proc pin_lines {driver} {
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(HAZTRIP_PIN_DRIVER) $driver
    set lines [fixture::pins {code0 code1} {0 1.8}]
    unset ::env(HAZTRIP_PIN_DRIVER)
    return [lrange $lines 2 end]
}

test driver-default "buf_2 at the source levels when no driver is named" -body {
    unset -nocomplain ::env(HAZTRIP_PIN_DRIVER)
    lrange [fixture::pins {code0} {1.8}] 2 end
} -result {{vcode0 code0_src 0 dc 1.8} {xcode0 code0_src 0 0 vstore vstore code0 sky130_fd_sc_hd__buf_2}}

test driver-inverting "inv_1 with inverted source levels" -body {
    pin_lines inv_1
} -result {{vcode0 code0_src 0 dc 1.8} {xcode0 code0_src 0 0 vstore vstore code0 sky130_fd_sc_hd__inv_1} {vcode1 code1_src 0 dc 0.0} {xcode1 code1_src 0 0 vstore vstore code1 sky130_fd_sc_hd__inv_1}}

test driver-unknown "a driver that is not known fails" -body {
    pin_lines buf_16
} -cleanup {
    unset -nocomplain ::env(HAZTRIP_PIN_DRIVER)
} -returnCodes error -match glob -result "pin driver 'buf_16' is not one of*"

cleanupTests
