# Trim range bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

fixture::main {
    puts "trimrange: code-8 trip at all 64 trim words"
    fixture::start
    fixture::code 8

    # Start at mid-scale, then walk outwards from each neighbour. The trip falls
    # as the word rises, by 1.4 to 3.4 mV a word over the corners, so the first
    # window reaches 5 mV ahead of word 32 and 1 mV behind it. Every later window
    # is centred on the step last seen for its carry kind, which repeats within
    # 1.1 mV over the corners, and reaches 1.55 mV either side. Three probes
    # reach 0.4 mV, a tenth of the 5 mV step limit.
    set probe fixture::decide
    set spread 1.55e-3
    set resolution 0.4e-3
    set steps [dict create]
    set last_step ""
    fixture::trim 32
    set trips(32) [dict get [search::trip $probe 0.040 0.160 $resolution] trip]
    foreach {first last direction} {31 0 -1 33 63 1} {
        for {set word $first} {$word * $direction <= $last * $direction} {incr word $direction} {
            fixture::trim $word
            set previous $trips([expr {$word - $direction}])

            # step up to the higher of the two words, by its carry kind
            set kind [search::carry_kind [expr {$direction < 0 ? $word + 1 : $word}]]
            set predicted [search::predicted_step $steps $kind]
            if {$predicted eq ""} {
                set predicted $last_step
            }
            if {$predicted eq ""} {
                set low [expr {$previous - 0.001}]
                set high [expr {$previous + 0.005}]
            } else {
                set centre [expr {$previous + $direction * $predicted}]
                set low [expr {$centre - $spread}]
                set high [expr {$centre + $spread}]
            }
            set trips($word) [dict get [search::trip $probe $low $high $resolution] trip]
            set last_step [expr {$direction * ($trips($word) - $previous)}]
            search::record_step steps $kind $last_step
        }
    }
    set curve {}
    for {set word 0} {$word < 64} {incr word} {
        lappend curve $trips($word)
    }
    figures::print_series trip_word%d_mv $curve 1e3

    # report the reach either side of word 32 and the largest step
    lassign [figures::span $curve 32] down up
    set steps {}
    foreach step [figures::steps $curve] {
        lappend steps [expr {abs($step)}]
    }
    figures::print span_down_mv $down 1e3
    figures::print span_up_mv $up 1e3
    figures::print step_max_mv [tcl::mathfunc::max {*}$steps] 1e3
}
