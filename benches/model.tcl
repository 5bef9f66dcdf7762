# Real-number model bench

source [file join [file dirname [info script]] lib characterise.tcl]

# Compile and run the model testbench on a parameter file, failing on any warning
proc run_model {folder} {
    set vvp [file join $folder haztrip_model_tb.vvp]
    set sources [list [file join $model::root model haztrip_model.sv] [file join $model::root model haztrip_model_tb.sv]]
    if {[catch {exec iverilog -g2012 -Wall -I $folder -o $vvp {*}$sources 2>@1} output] || [string trim $output] ne ""} {
        error "iverilog failed: $output"
    }
    if {[catch {exec vvp -n $vvp 2>@1} output]} {
        error "the model run failed: $output"
    }
    return [split $output \n]
}

# Characterise only, for the drift record: codes 0, 1, 2, 4, 8 and 15 and the trim step
if {$argv eq "characterise"} {
    fixture::main {
        puts "characterise: model parameters from codes [join $model::fitted_codes {, }] and trim words [join $model::trim_words { and }]"
        set characterised [characterise::parameters 0]
        model::print_parameters [dict get $characterised parameters]
        figures::print transient_s [dict get $characterised transient_s]
    }
    exit 0
}
if {$argv ne ""} {
    puts "usage: tclsh benches/model.tcl \[characterise\]"
    exit 2
}

fixture::main {
    set folder [fixture::setting SIGNOFF_DIR]
    set vstore [fixture::setting SIGNOFF_VDD]
    set run "model at [fixture::setting SIGNOFF_CORNER], $vstore V, [fixture::setting SIGNOFF_TEMP] C"

    # characterise the transistors
    puts "model: characterising the comparator, latch, Schmitt detector and level shifter"
    set characterised [characterise::parameters 1]
    set parameters [dict get $characterised parameters]
    set transistor {}
    foreach trip [dict get $characterised curve] {
        lappend transistor [expr {1e3 * $trip}]
    }

    # run the model on its own parameters
    set include [file join $folder haztrip_model_parameters.svh]
    model::write_parameters $include $parameters $run $vstore
    puts "model: parameters written to $include"
    set result [model::parse_run [run_model $folder]]
    set trips [dict get $result trips]

    # check the model run against its parameters
    set code 0
    foreach trip $trips {
        set expected [model::trip_mv $parameters $code $model::nominal_word]
        if {abs($trip - $expected) > 1e-3} {
            error "model trip of code $code at [format %.4f $trip] mV, its equation gives [format %.4f $expected] mV"
        }
        incr code
    }
    foreach word $model::trim_words {
        set expected [model::trip_mv $parameters 8 $word]
        if {abs([dict get $result word$word] - $expected) > 1e-3} {
            error "model trip of code 8 at word $word at [dict get $result word$word] mV, its equation gives [format %.4f $expected] mV"
        }
    }
    if {abs([dict get $result decision_ns] - [dict get $parameters DECISION_NS]) > 1e-3} {
        error "model decided after [dict get $result decision_ns] ns against [dict get $parameters DECISION_NS] ns"
    }
    foreach {key name} {rises_v SCHMITT_RISE_V falls_v SCHMITT_FALL_V} {
        if {abs([dict get $result $key] - [dict get $parameters $name]) > 2e-5} {
            error "model eh_ok $key [dict get $result $key] against $name [dict get $parameters $name]"
        }
    }
    puts "model: trips, decision time and Schmitt trips of the model run match its parameters"

    # compare every code with the transistors
    puts [format "model: %4s %12s %12s %12s" code "transistor" "model" "difference"]
    set code 0
    foreach a $trips b $transistor {
        puts [format "model: %4d %12.3f %12.3f %12.3f" $code $b $a [expr {$a - $b}]]
        incr code
    }
    foreach word $model::trim_words {
        set measured [expr {1e3 * [dict get $characterised words $word]}]
        set modelled [dict get $result word$word]
        puts [format "model: code 8 at word %d, transistor %.3f mV, model %.3f mV, difference %.3f mV" $word $measured $modelled [expr {$modelled - $measured}]]
    }
    foreach code $model::fitted_codes {
        if {abs([lindex $trips $code] - [lindex $transistor $code]) > 1e-3} {
            error "model trip of fitted code $code differs from the transistors"
        }
    }
    puts "model: codes [join $model::fitted_codes {, }] agree with the transistors by construction, because the offset, weights and bow are fitted to them"
    lassign [model::difference $trips $transistor] worst worst_code
    puts "model: largest difference at code $worst_code"

    # report the agreement, the parameters and the model curve
    figures::print trip_diff_max_mv $worst
    model::print_parameters $parameters
    figures::print_series model_trip_code%d_mv $trips
    figures::print transient_s [dict get $characterised transient_s]
}
