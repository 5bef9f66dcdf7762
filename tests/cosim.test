# Co-simulation procedure tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib cosim.tcl]

# Vector order and drivers
test cosim-order {inputs go bit 3 first and code pins keep their bits} -body {
    set deck [cosim::deck /run/x.vvp 1.8 {code_in {c0 c1 c2 c3} code {p0 p1 p2 p3} vss gnd}]
    list [regexp {asearch_in \[clk rst_n start 0 c3 c2 c1 c0 above eh_ok\]} $deck] \
        [regexp {xsearch_code3 search_code3_in gnd gnd vstore vstore p3 } $deck] \
        [regexp {xsearch_code0 search_code0_in gnd gnd vstore vstore p0 } $deck] \
        [regexp {in_low=0.9 in_high=0.9} $deck] [regexp {sim_args=\["/run/x.vvp"\]} $deck]
} -result {1 1 1 1 1}

test cosim-unknown-key {an unknown node key fails} -body {
    cosim::deck x.vvp 1.8 {clock clk}
} -returnCodes error -match glob -result {*unknown node key*}

test cosim-short-code {a code list of three fails} -body {
    cosim::deck x.vvp 1.8 {code {a b c}}
} -returnCodes error -match glob -result {*four nodes*}

# Answer reading
test cosim-answer {the echoed command is skipped and the answer read} -body {
    cosim::answer {{ngspice 27 -> echo search result $&r valid $&v over $&o harvest $&h busy $&b}
        "search result 13 valid 1 over 0 harvest 1 busy 0"}
} -result {result 13 valid 1 over 0 harvest 1 busy 0}

test cosim-exponent {values in exponent form are read} -body {
    dict get [cosim::answer {"search result 1.5e+01 valid 1 over 1 harvest 1 busy 0"}] result
} -result 15

test cosim-unknown-level {an unknown logic level fails} -body {
    cosim::answer {"search result 7.5 valid 0.5 over 0 harvest 1 busy 0"}
} -returnCodes error -match glob -result {*read back as*}

test cosim-garbled {a garbled line fails} -body {
    cosim::answer {"search result 4 valid"}
} -returnCodes error -result {cosim: no answer in the ngspice output}

test cosim-missing {no output fails} -body {
    cosim::answer {}
} -returnCodes error -result {cosim: no answer in the ngspice output}

test cosim-unloaded {logic that did not load fails} -body {
    cosim::answer {"Instance: asearch   Message: Warning: mismatched XSPICE/co-simulator input counts: 10/0."
        "search result 0 valid 0 over 0 harvest 0 busy 0"}
} -returnCodes error -match glob -result {*did not load*}

cleanupTests
