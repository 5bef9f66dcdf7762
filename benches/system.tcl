# Whole-circuit bench with the search logic

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]
source [file join [file dirname [info script]] lib cosim.tcl]

# Scenarios: name, V_EH (a headroom below V_STORE, or a level), expected code, over, harvest
set scenarios {
    h10  {headroom 0.010} 0 0 1
    h55  {headroom 0.055} 4 0 1
    h105 {headroom 0.105} 9 0 1
    h145 {headroom 0.145} 13 0 1
    h195 {headroom 0.195} 15 1 1
    dark {level 0.3}      0 0 0
}

# One scenario in its own ngspice process, since d_cosim runs one transient a process
proc scenario {name eh word vvp code harvest} {
    set vdd [fixture::setting SIGNOFF_VDD]
    set folder [fixture::setting SIGNOFF_DIR]
    set period 10e-6
    set half [expr {$period / 2.0}]

    # Stop four cycles after the search should end, so that a result two codes
    # high still lands with a cycle to spare. A search takes its code plus three
    # cycles from the start pulse, and a dark cell two. A later end reads as not
    # valid and fails.
    set cycles [expr {$harvest ? $code + 3 : 2}]
    set stop [expr {20e-6 + ($cycles + 4) * $period}]
    lassign $eh kind value
    set level [expr {$kind eq "headroom" ? $vdd - $value : $value}]

    set trims {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend trims [expr {($word >> $bit) & 1 ? $vdd : 0}]
    }
    set edges {}
    for {set edge $half} {$edge < $stop} {set edge [expr {$edge + $period}]} {
        lappend edges $edge
    }
    set lines [list \
        "Haztrip whole circuit, scenario $name" \
        ".include [fixture::setting SIGNOFF_HEADER]" \
        ".include [fixture::setting SIGNOFF_NETLIST]" \
        ".include [file join $cosim::root spice haztrip.spice]" \
        "" \
        {*}[fixture::supplies "dc $level" "pulse(0 $vdd $half 100p 100p $half $period)" $edges] \
        {*}[fixture::pins {trim0 trim1 trim2 trim3 trim4 trim5} $trims] \
        "" \
        "* reset, then one start pulse" \
        "vrst rst_src 0 pwl(0 0 12u 0 12.1u $vdd)" \
        "xrst rst_src 0 0 vstore vstore rst_n sky130_fd_sc_hd__buf_2" \
        "vstart start_src 0 pwl(0 0 17u 0 17.1u $vdd 27u $vdd 27.1u 0)" \
        "xstart start_src 0 0 vstore vstore start sky130_fd_sc_hd__buf_2" \
        "" \
        "xmonitor vstore veh 0 clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 ls_en above eh_ok haztrip" \
        [cosim::deck $vvp $vdd] \
        ".end"]
    set path [file join $folder $name.sp]
    fixture::write_deck $path $lines

    ngspice::start $path [file join $folder $name.log]
    ngspice::command "save [join [cosim::saves]] v(vstore) v(veh)"
    set output [ngspice::command "tran 20n $stop"]
    foreach command [cosim::readout] {
        lappend output {*}[ngspice::command $command]
    }
    ngspice::stop
    return [cosim::answer $output]
}

fixture::main {
    puts "system: trim word searched at this corner"
    fixture::start
    set word [fixture::trim_search 0.100]
    ngspice::stop

    puts "system: trim word $word, then [expr {[llength $scenarios] / 5}] scenarios, each a transient of its own"
    set vvp [cosim::compile [fixture::setting SIGNOFF_DIR]]
    set worst 0
    foreach {name eh code over harvest} $scenarios {
        set begin [clock seconds]
        set answer [scenario $name $eh $word $vvp $code $harvest]
        set error [figures::code_error $answer $code $over $harvest]
        lassign $eh kind value
        if {$kind eq "headroom"} {
            set where [format "headroom %.0f mV" [expr {$value * 1e3}]]
        } else {
            set where [format "V_EH %.2f V, no harvest" $value]
        }
        puts "system: $where: code [dict get $answer result] returned, $code expected; over [dict get $answer over] and harvest [dict get $answer harvest] returned, $over and $harvest expected; error $error codes, [expr {[clock seconds] - $begin}] s"
        set worst [expr {max($worst, $error)}]
    }
    figures::print code_error $worst 1.0 0
    figures::print trim_word $word 1.0 0
}
