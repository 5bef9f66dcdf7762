# Search logic in d_cosim

namespace eval cosim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Node names on the analog side, lists bit 0 first
    variable default_nodes {
        clk clk rst_n rst_n start start force 0 code_in {0 0 0 0}
        above above eh_ok eh_ok vstore vstore vss 0
        code {code0 code1 code2 code3} ls_en ls_en
    }

    # Bridge timing: logic clock to output, bridge delay, driver input edge
    variable default_timing {logic_delay 300e-12 bridge_delay 10e-12 edge 100e-12}

    # Nodes that bring the answer back as 0 or 1 V
    variable readback {harvest result3 result2 result1 result0 valid over busy}
}

# Compile the search and its co-simulation wrapper into a run folder
proc cosim::compile {folder} {
    variable root
    set vvp [file join [file normalize $folder] haztrip_search.vvp]
    set sources [list \
        [file join $root rtl haztrip_search_cosim.sv] \
        [file join $root rtl haztrip_search.sv]]
    puts "cosim: compiling haztrip_search into $vvp"
    if {[catch {exec iverilog -g2012 -Wall -s haztrip_search_cosim -o $vvp {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {![file exists $vvp]} {
        error "iverilog wrote no $vvp"
    }
    return $vvp
}

# Return the deck lines that put the search, its bridges, drivers and loads around the analog top
# Any node left out of nodes takes its default name, and an input given as 0 is tied low.
proc cosim::deck {vvp vdd {nodes {}} {timing {}}} {
    variable default_nodes
    variable default_timing
    variable readback
    set nodes [dict merge $default_nodes $nodes]
    set timing [dict merge $default_timing $timing]
    foreach key [dict keys $nodes] {
        if {![dict exists $default_nodes $key]} {
            error "cosim: unknown node key $key"
        }
    }
    foreach key {code_in code} {
        if {[llength [dict get $nodes $key]] != 4} {
            error "cosim: $key needs four nodes, bit 0 first"
        }
    }
    dict with nodes {}
    dict with timing {}
    set threshold [expr {$vdd / 2.0}]

    # Order the vectors most significant bit first, as d_cosim maps them
    set analog_in [list $clk $rst_n $start $force {*}[lreverse $code_in] $above $eh_ok]
    set digital_in {}
    foreach name {clk rst_n start force code_in3 code_in2 code_in1 code_in0 above eh_ok} {
        lappend digital_in search_d_$name
    }
    set driven {code3 code2 code1 code0 ls_en}
    set digital_out {}
    foreach name [concat $driven $readback] {
        lappend digital_out search_d_$name
    }

    lappend lines \
        "* search logic in Icarus" \
        ".model search_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=$logic_delay" \
        ".model search_adc adc_bridge in_low=$threshold in_high=$threshold rise_delay=$bridge_delay fall_delay=$bridge_delay" \
        ".model search_dac dac_bridge out_low=0 out_high=$vdd out_undef=$threshold t_rise=$edge t_fall=$edge" \
        ".model search_flag dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=$edge t_fall=$edge" \
        "asearch_in \[[join $analog_in]\] \[[join $digital_in]\] search_adc" \
        "asearch \[[join $digital_in]\] \[[join $digital_out]\] search_logic" \
        "" \
        "* code and ls_en through kit-cell drivers"
    set sources {}
    foreach name $driven {
        lappend sources search_${name}_in
    }
    lappend lines "asearch_out \[[join [lrange $digital_out 0 4]]\] \[[join $sources]\] search_dac"
    foreach name $driven pin [list {*}[lreverse $code] $ls_en] {
        lappend lines "xsearch_$name search_${name}_in $vss $vss $vstore $vstore $pin sky130_fd_sc_hd__buf_2"
    }

    lappend lines "" "* kit-cell loads on the analog outputs"
    lappend lines \
        "xsearch_above_load $above $vss $vss $vstore $vstore search_above_b sky130_fd_sc_hd__inv_1" \
        "xsearch_eh_ok_load $eh_ok $vss $vss $vstore $vstore search_eh_ok_b sky130_fd_sc_hd__inv_1"

    lappend lines "" "* answer read back as 0 or 1 V"
    set analog_back {}
    foreach name $readback {
        lappend analog_back search_$name
    }
    lappend lines "asearch_back \[[join [lrange $digital_out 5 end]]\] \[[join $analog_back]\] search_flag"
    return [join $lines \n]
}

# Nodes to save for the readout
proc cosim::saves {} {
    variable readback
    set names {}
    foreach name $readback {
        lappend names v(search_$name)
    }
    return $names
}

# Return control commands that print the answer at the end of the last transient
# The printed line reads "search result R valid V over O harvest H busy B".
proc cosim::readout {} {
    variable readback
    set commands [list "let search_last = length(time) - 1"]
    foreach name $readback {
        lappend commands "let search_end_$name = v(search_$name)\[search_last\]"
    }
    lappend commands \
        "let search_end_result = search_end_result0 + 2 * search_end_result1 + 4 * search_end_result2 + 8 * search_end_result3" \
        "echo search result \$&search_end_result valid \$&search_end_valid over \$&search_end_over harvest \$&search_end_harvest busy \$&search_end_busy"
    return $commands
}

# Read the answer from ngspice output lines into a dict
# ngspice only warns when d_cosim fails to load the logic and then runs on
# without it, so those warnings are turned into errors here.
proc cosim::answer {lines} {
    foreach line $lines {
        if {[regexp {mismatched XSPICE/co-simulator|Unable to open input file} $line]} {
            error "cosim: the logic did not load: [string trim $line]"
        }
    }
    foreach line $lines {
        if {[regexp {^\s*search result (\S+) valid (\S+) over (\S+) harvest (\S+) busy (\S+)} $line -> result valid over harvest busy]} {
            set answer {}
            foreach key {result valid over harvest busy} {
                set value [set $key]
                if {![string is double -strict $value] || $value != round($value)} {
                    error "cosim: $key read back as $value"
                }
                dict set answer $key [expr {int(round($value))}]
            }
            return $answer
        }
    }
    error "cosim: no answer in the ngspice output"
}
