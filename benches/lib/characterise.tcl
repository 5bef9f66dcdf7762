# Model characterisation on transistors

source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] search.tcl]
source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] decision.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval characterise {}

# Trips of a rising list of codes at the nominal word, in V
# The first two windows are those of the trip curve. Later windows are centred
# on the line through code 0 and the last code found, and reach 8 mV either
# side, which holds the bow of 1.7 to 2.1 mV and the odd-even step difference.
proc characterise::code_trips {codes} {
    set trips [dict create]
    set last ""
    foreach code $codes {
        fixture::code $code
        if {$last eq ""} {
            set low -0.040
            set high 0.080
        } elseif {$last == 0} {
            set previous [dict get $trips 0]
            set low [expr {$previous + $code * 0.004}]
            set high [expr {$previous + $code * 0.016}]
        } else {
            set first [dict get $trips 0]
            set centre [expr {$first + $code * ([dict get $trips $last] - $first) / $last}]
            set low [expr {$centre - 0.008}]
            set high [expr {$centre + 0.008}]
        }
        set found [search::trip fixture::decide $low $high]
        dict set trips $code [dict get $found trip]
        puts "characterise: code $code trips at [format %.2f [expr {[dict get $found trip] * 1e3}]] mV after [dict get $found probes] probes"
        set last $code
    }
    return $trips
}

# Code-8 trips at the trim words either side of the nominal one, in V
# Words 24 and 40 hold the words that the trim search lands on at typical (37
# to 42), and their steps include every carry kind. The window allows 0.5 to
# 4 mV a word.
proc characterise::trim_trips {trip8} {
    set trips [dict create]
    fixture::code 8
    foreach word $model::trim_words {
        set words [expr {$word - $model::nominal_word}]
        set near [expr {$trip8 - 0.0005 * $words}]
        set far [expr {$trip8 - 0.004 * $words}]
        fixture::trim $word
        set found [search::trip fixture::decide [expr {min($near, $far)}] [expr {max($near, $far)}]]
        dict set trips $word [dict get $found trip]
        puts "characterise: code 8 at word $word trips at [format %.2f [expr {[dict get $found trip] * 1e3}]] mV after [dict get $found probes] probes"
    }
    fixture::trim $model::nominal_word
    return $trips
}

# Schmitt trips from a V_EH ramp of the detector and level shifter, in V
# The ramp is that of the schmitt bench, 0.1 V/ms through the trip region, with
# ls_en strobed for 2 us every 50 us. The trips are read on the flag, and
# eh_ok must be high in the strobe at the top of the ramp and low in the one
# after it has returned to 0 V.
proc characterise::schmitt_trips {} {
    set vdd [fixture::setting SIGNOFF_VDD]
    set folder [fixture::setting SIGNOFF_DIR]
    set path [file join $folder schmitt.sp]
    set lines [list \
        "Haztrip Schmitt detector and level shifter on a V_EH ramp" \
        ".include [fixture::setting SIGNOFF_HEADER]" \
        ".include [fixture::setting SIGNOFF_NETLIST]" \
        "" \
        "* supplies through their source impedances" \
        "vstore_src store_src 0 dc $vdd" \
        "rstore store_src vstore 10" \
        "cstore vstore 0 100n" \
        "veh_src eh_src 0 pwl(0 0 0.1m 0 0.2m 0.3 5.2m 0.8 5.7m $vdd 6.0m $vdd 6.5m 0.8 11.5m 0.3 11.6m 0 11.8m 0)" \
        "reh eh_src veh 10k" \
        "ceh veh 0 1n" \
        "" \
        "* ls_en strobed through a kit cell" \
        "vstrobe strobe_src 0 pulse(0 $vdd 20u 100p 100p 2u 50u)" \
        "xstrobe strobe_src 0 0 vstore vstore ls_en sky130_fd_sc_hd__buf_2" \
        "" \
        "* detector, shifter and the output load" \
        "xschmitt veh 0 flag flag_b haztrip_schmitt" \
        "xshifter vstore 0 flag flag_b ls_en eh_ok haztrip_level_shifter" \
        "xload eh_ok 0 0 vstore vstore eh_ok_b sky130_fd_sc_hd__inv_1" \
        "" \
        "* Gear integration, because the trapezoidal rule rings in the detector" \
        ".option method=gear" \
        ".end"]
    fixture::write_deck $path $lines
    ngspice::start $path [file join $folder schmitt.log]
    ngspice::command "save v(veh) v(flag) v(eh_ok)"
    ngspice::command "tran 2u 11.8m"
    ngspice::command "let half_eh = v(veh) / 2"

    # read the trips on the flag
    set t_rise [ngspice::measure t_rise "when v(flag)=half_eh rise=1 from=0.2m to=6.0m"]
    set rise [ngspice::measure trip_rise "find v(veh) at=$t_rise"]
    set t_fall [ngspice::measure t_fall "when v(flag)=half_eh fall=1 from=6.0m to=11.5m"]
    set fall [ngspice::measure trip_fall "find v(veh) at=$t_fall"]

    # check eh_ok at the top and after the ramp
    set top [ngspice::measure eh_top "find v(eh_ok) at=5.7719m"]
    set bottom [ngspice::measure eh_bottom "find v(eh_ok) at=11.6219m"]
    ngspice::stop
    if {!($top > 0.8 * $vdd)} {
        error "eh_ok read [format %.3f $top] V in the strobe at V_EH = V_STORE"
    }
    if {!($bottom < 0.2 * $vdd)} {
        error "eh_ok read [format %.3f $bottom] V in the strobe at V_EH = 0"
    }
    if {!($rise > $fall && $fall > 0)} {
        error "Schmitt trips [format %.4f $rise] V rising and [format %.4f $fall] V falling have no hysteresis"
    }
    puts "characterise: Schmitt flag rises at [format %.4f $rise] V and falls at [format %.4f $fall] V, eh_ok high in the strobe at V_STORE and low in the one at 0 V"
    return [list $rise $fall]
}

# Every model parameter from transistors
# With full set, the trips of all 16 codes are found with the trip curve and
# returned as well, in V.
proc characterise::parameters {full} {
    puts "characterise: comparator and latch at trim word $model::nominal_word"
    fixture::start
    fixture::trim $model::nominal_word
    if {$full} {
        set curve [fixture::trip_curve $model::nominal_word]
        set trips [dict create]
        foreach code $model::fitted_codes {
            dict set trips $code [lindex $curve $code]
        }
    } else {
        set curve {}
        set trips [code_trips $model::fitted_codes]
    }
    set words [trim_trips [dict get $trips 8]]
    set transient [fixture::transient_seconds]
    ngspice::stop
    set parameters [model::trip_parameters $trips $words]

    # time the decisions about the code-8 trip, and keep the slower
    lassign [decision::times [dict get $trips 8]] rise fall
    puts "characterise: decisions [format %.2f [expr {$rise * 1e9}]] ns rising, [format %.2f [expr {$fall * 1e9}]] ns falling"
    dict set parameters DECISION_NS [expr {1e9 * max($rise, $fall)}]

    lassign [schmitt_trips] schmitt_rise schmitt_fall
    dict set parameters SCHMITT_RISE_V $schmitt_rise
    dict set parameters SCHMITT_FALL_V $schmitt_fall
    return [dict create parameters $parameters curve $curve words $words transient_s $transient]
}
