# Trim range bench

source [file join [file dirname [info script]] lib fixture.tcl]
source [file join [file dirname [info script]] lib search.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

fixture::main {
    puts "trimrange: code-8 trip at all 64 trim words"
    fixture::start
    fixture::code 8

    # Start at mid-scale, then walk outwards from each neighbour. The trip falls
    # as the word rises, by 1.4 to 3.4 mV a word over the corners, so each
    # window reaches 5 mV ahead of the neighbour and 1 mV behind it.
    set probe fixture::decide
    fixture::trim 32
    set trips(32) [dict get [search::trip $probe 0.040 0.160] trip]
    for {set word 31} {$word >= 0} {incr word -1} {
        fixture::trim $word
        set previous $trips([expr {$word + 1}])
        set trips($word) [dict get [search::trip $probe [expr {$previous - 0.001}] [expr {$previous + 0.005}]] trip]
    }
    for {set word 33} {$word < 64} {incr word} {
        fixture::trim $word
        set previous $trips([expr {$word - 1}])
        set trips($word) [dict get [search::trip $probe [expr {$previous - 0.005}] [expr {$previous + 0.001}]] trip]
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
