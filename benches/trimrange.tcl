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
    # window either side reaches 5 mV ahead of the neighbour and 1 mV behind it.
    # Later windows reach 1.55 mV either side of the last step, so four probes
    # reach 0.2 mV.
    set probe fixture::decide
    set spread 1.55e-3
    fixture::trim 32
    set trips(32) [dict get [search::trip $probe 0.040 0.160] trip]
    for {set word 31} {$word >= 0} {incr word -1} {
        fixture::trim $word
        set previous $trips([expr {$word + 1}])
        if {$word == 31} {
            set low [expr {$previous - 0.001}]
            set high [expr {$previous + 0.005}]
        } else {
            set centre [expr {2.0 * $previous - $trips([expr {$word + 2}])}]
            set low [expr {$centre - $spread}]
            set high [expr {$centre + $spread}]
        }
        set trips($word) [dict get [search::trip $probe $low $high] trip]
    }
    for {set word 33} {$word < 64} {incr word} {
        fixture::trim $word
        set previous $trips([expr {$word - 1}])
        if {$word == 33} {
            set low [expr {$previous - 0.005}]
            set high [expr {$previous + 0.001}]
        } else {
            set centre [expr {2.0 * $previous - $trips([expr {$word - 2}])}]
            set low [expr {$centre - $spread}]
            set high [expr {$centre + $spread}]
        }
        set trips($word) [dict get [search::trip $probe $low $high] trip]
    }
    set curve {}
    for {set word 0} {$word < 64} {incr word} {
        lappend curve $trips($word)
        puts "trimrange: word $word trips at [format %.2f [expr {$trips($word) * 1e3}]] mV"
    }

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
