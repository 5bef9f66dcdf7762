# Supply current bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

namespace eval current {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 1e-3
    variable periods 6
}

# Clock edges of the run, each with its step guide
# A step of microseconds at a falling edge can leave the output latch at its
# metastable point for the whole precharge, where it draws tens of microamperes.
proc current::edges {} {
    variable period
    variable periods
    set edges {}
    for {set k 0} {$k < $periods} {incr k} {
        lappend edges [list [expr {($k + 0.5) * $period}] 0.5e-9 25]
        if {$k > 0} {
            lappend edges [list [expr {$k * $period}] 1e-9 200]
        }
    }
    return $edges
}

# Write the deck: the analog top at 1 kHz decisions, code 8 and trim word 32
proc current::deck {path} {
    variable root
    variable period
    set vdd [fixture::setting SIGNOFF_VDD]
    set half [expr {$period / 2.0}]
    set pins {}
    foreach {pin level} {code0 low code1 low code2 low code3 high trim0 low trim1 low trim2 low trim3 low trim4 low trim5 high} {
        lappend pins "x$pin $level 0 0 vstore vstore $pin sky130_fd_sc_hd__buf_2"
    }
    set lines [list \
        "Haztrip V_STORE current at 1 kHz decisions" \
        ".include [fixture::setting SIGNOFF_HEADER]" \
        ".include [fixture::setting SIGNOFF_NETLIST]" \
        ".include [file join $root spice haztrip.spice]" \
        "" \
        {*}[fixture::supplies "dc [expr {$vdd - 0.095}]" "pulse(0 $vdd $half 100p 100p $half $period)" [edges]] \
        "" \
        "* monitor supply read through a zero-volt source, without the kit cells" \
        "vmonitor vstore vstore_monitor dc 0" \
        "" \
        "* code 8 and trim word 32 through kit cells" \
        "vlow low 0 dc 0" \
        "vhigh high 0 dc $vdd" \
        {*}$pins \
        "" \
        "* ls_en strobed for the two clock periods at the start of a search, inside the averaged window" \
        "vls ls_src 0 pwl(0 0 1.2m 0 1.2001m $vdd 3.2m $vdd 3.2001m 0)" \
        "xls ls_src 0 0 vstore vstore ls_en sky130_fd_sc_hd__buf_2" \
        "" \
        "* monitor and its loads" \
        "xmonitor vstore_monitor veh 0 clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 ls_en above eh_ok haztrip" \
        "xabove above 0 0 vstore vstore above_b sky130_fd_sc_hd__inv_1" \
        "xeh_ok eh_ok 0 0 vstore vstore eh_ok_b sky130_fd_sc_hd__inv_1" \
        "" \
        "* Gear integration, since the trapezoidal rule rings in the supply current" \
        "* at every clock edge and biases a nanoampere average" \
        ".option method=gear" \
        ".end"]
    fixture::write_deck $path $lines
}

fixture::main {
    puts "current: six periods at 1 kHz, headroom 95 mV"
    set folder [fixture::setting SIGNOFF_DIR]
    set path [file join $folder current.sp]
    current::deck $path
    ngspice::start $path [file join $folder current.log]
    ngspice::command "save i(vmonitor) v(above) v(eh_ok)"
    ngspice::command "tran 1u [expr {$current::periods * $current::period}]"

    # average over five whole periods after the first
    set average [ngspice::measure i_avg "avg i(vmonitor) from=$current::period to=[expr {$current::periods * $current::period}]"]
    figures::print i_store_avg_na $average 1e9
}
