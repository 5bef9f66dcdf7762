# Comparator and latch fixture

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval fixture {
    variable vdd 0
    variable temperature ""
    variable own_clock 0
    variable words {code 0 trim 0}
    variable period 1e-6
    variable first_edge 100e-9
    variable settle 40e-9
    variable guide_count 17
    variable probes 0
    variable seconds 0.0
    variable drivers {buf_2 0 inv_1 1}
}

# Read a setting that signoff gives each run
proc fixture::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

# Time-step guide: PWL corners every 0.5 ns for 12 ns after each rising clock edge
# Bound the step through every decision. With the 5 to 20 ns steps that the
# runs take elsewhere, the trapezoidal rule holds the regenerating latch near
# its metastable point for hundreds of nanoseconds and can flip the answer.
# An edge may carry its own spacing and count, as {time spacing count}.
proc fixture::step_guide {edges {spacing 0.5e-9} {count 25}} {
    if {[llength $edges] == 0} {
        error "a step guide needs at least one clock edge"
    }
    set windows {}
    foreach edge $edges {
        if {[llength $edge] == 1} {
            set edge [list $edge $spacing $count]
        }
        lassign $edge time gap number
        if {[llength $edge] != 3 || ![string is double -strict $time] || $time <= 0
                || ![string is double -strict $gap] || $gap <= 0
                || ![string is integer -strict $number] || $number < 1} {
            error "clock edges must be positive numbers, each alone or with a spacing and a count: '$edges'"
        }
        lappend windows $edge
    }
    set corners {0 0}
    set level 0
    set last 0.0
    foreach window [lsort -real -index 0 $windows] {
        lassign $window edge gap number
        for {set k 0} {$k < $number} {incr k} {
            set time [expr {$edge + $k * $gap}]
            if {$time <= $last} {
                continue
            }
            set level [expr {1 - $level}]
            lappend corners [format %.6e $time] $level
            set last $time
        }
    }
    return [list \
        "" \
        "* time-step guide, an open node" \
        "vstep_guide step_guide 0 pwl([join $corners])" \
        "rstep_guide step_guide 0 1meg"]
}

# Supplies through their source impedances and the clock through a kit cell
proc fixture::supplies {eh_wave clock_wave {edges {}}} {
    variable vdd
    set vdd [setting SIGNOFF_VDD]
    set guide {}
    if {[llength $edges] > 0} {
        set guide [step_guide $edges]
    }
    return [list \
        "* supplies through their source impedances" \
        "vstore_src store_src 0 dc $vdd" \
        "rstore store_src vstore 10" \
        "cstore vstore 0 100n" \
        "veh_src eh_src 0 $eh_wave" \
        "reh eh_src veh 10k" \
        "ceh veh 0 1n" \
        "" \
        "* clock through a kit cell" \
        "vclk clk_src 0 $clock_wave" \
        "xclk clk_src 0 0 vstore vstore clk sky130_fd_sc_hd__buf_2" \
        {*}$guide]
}

# Kit cell on the code and trim pins, buf_2 unless HAZTRIP_PIN_DRIVER names another
# Returns the cell's short name and whether it inverts.
proc fixture::pin_driver {} {
    variable drivers
    set cell buf_2
    if {[info exists ::env(HAZTRIP_PIN_DRIVER)] && $::env(HAZTRIP_PIN_DRIVER) ne ""} {
        set cell $::env(HAZTRIP_PIN_DRIVER)
    }
    if {![dict exists $drivers $cell]} {
        error "pin driver '$cell' is not one of [dict keys $drivers]"
    }
    return [list $cell [dict get $drivers $cell]]
}

# Source level that puts a pin at a level through its driver
# An inverting driver is referred to the supply given, or to the corner's.
proc fixture::pin_source {level {supply ""}} {
    lassign [pin_driver] cell inverting
    if {!$inverting} {
        return $level
    }
    if {$supply eq ""} {
        set supply [setting SIGNOFF_VDD]
    }
    return [expr {$supply - $level}]
}

# Pins held by DC sources through kit cells, each moved later with alter
proc fixture::pins {names values} {
    set cell sky130_fd_sc_hd__[lindex [pin_driver] 0]
    set lines [list "" "* logic pins through kit cells"]
    foreach pin $names value $values {
        lappend lines "v$pin ${pin}_src 0 dc [pin_source $value]" "x$pin ${pin}_src 0 0 vstore vstore $pin $cell"
    }
    return $lines
}

# The comparator and latch with their drivers and load
# Every code and trim pin starts low. A given clock wave comes with its rising edges.
# The fixture's own clock guides the step for 8 ns after each rising edge, since
# the drawn comparator decides within 4.4 ns at slow and a guide of 8 ns moved
# no trip by more than 0.06 mV from one of 12 ns.
proc fixture::deck {path period {eh_wave ""} {clock_wave ""} {edges {}}} {
    variable vdd
    variable first_edge
    variable guide_count
    variable own_clock
    set vdd [setting SIGNOFF_VDD]
    set half [expr {$period / 2.0}]
    if {$eh_wave eq ""} {
        set eh_wave "dc $vdd"
    }
    set own_clock [expr {$clock_wave ne ""}]
    if {$clock_wave eq ""} {
        set clock_wave "pulse(0 $vdd $first_edge 100p 100p $half $period)"
        set edges [list [list $first_edge 0.5e-9 $guide_count] [list [expr {$first_edge + $period}] 0.5e-9 $guide_count]]
    }
    set names {code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5}
    set lines [list \
        "Haztrip comparator and latch fixture" \
        ".include [setting SIGNOFF_HEADER]" \
        ".include [setting SIGNOFF_NETLIST]" \
        "" \
        {*}[supplies $eh_wave $clock_wave $edges] \
        {*}[pins $names [lrepeat 10 0]] \
        "" \
        "* comparator, latch and load" \
        "xcomparator vstore 0 veh clk [join $names] outp outn haztrip_comparator" \
        "xlatch vstore 0 outp outn above haztrip_latch" \
        "xload above 0 0 vstore vstore above_b sky130_fd_sc_hd__inv_1" \
        ".end"]
    write_deck $path $lines
}

# Write a deck's lines to a file
proc fixture::write_deck {path lines} {
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

# Start ngspice on a fresh fixture in the run folder
proc fixture::start {{clock_period 1e-6} {name fixture} {eh_wave ""} {clock_wave ""} {edges {}}} {
    variable period
    variable temperature
    variable words
    set period $clock_period
    set temperature ""
    set words {code 0 trim 0}
    set folder [setting SIGNOFF_DIR]
    set path [file join $folder $name.sp]
    deck $path $period $eh_wave $clock_wave $edges
    ngspice::start $path [file join $folder $name.log]
    ngspice::command "save v(above) v(vstore) v(veh) v(clk)"
}

# Drive a bus of pins from a word
proc fixture::word {prefix width value} {
    variable vdd
    variable words
    if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $width)} {
        error "$prefix word '$value' is out of range"
    }
    for {set bit 0} {$bit < $width} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? $vdd : 0}]
        ngspice::command "alter v$prefix$bit dc = [pin_source $level $vdd]"
    }
    dict set words $prefix $value
}

proc fixture::code {value} {
    word code 4 $value
}

proc fixture::trim {value} {
    word trim 6 $value
}

# Move the supply and temperature of a running fixture
# The store source, the clock's high level and every code and trim pin follow
# the supply, and decide takes V_EH from it. ngspice applies both at the next
# analysis, so decide checks the temperature that each transient reports and
# the store voltage that it reads at the edge.
proc fixture::condition {supply celsius} {
    variable vdd
    variable period
    variable first_edge
    variable words
    variable temperature
    variable own_clock
    if {![string is double -strict $supply] || !($supply > 0)} {
        error "bad supply '$supply'"
    }
    if {![string is double -strict $celsius] || $celsius < -60 || $celsius > 200} {
        error "bad temperature '$celsius'"
    }
    if {$own_clock} {
        error "the supply can move only on the fixture's own clock pulse"
    }
    set vdd $supply
    ngspice::command "alter vstore_src dc = $vdd"
    ngspice::command "alter @vclk\[pulse\] = \[ 0 $vdd $first_edge 1e-10 1e-10 [expr {$period / 2.0}] $period \]"
    word code 4 [dict get $words code]
    word trim 6 [dict get $words trim]
    ngspice::command "option temp=$celsius"
    set temperature $celsius
    return [list $vdd $temperature]
}

# Check the temperature that a transient reported against the one set
proc fixture::check_temperature {lines} {
    variable temperature
    if {$temperature eq ""} {
        return
    }
    foreach line $lines {
        if {[regexp {Doing analysis at TEMP = (\S+)} $line -> reported]} {
            if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $reported] || abs($reported - $temperature) > 1e-6} {
                error "the transient ran at $reported C, not at the $temperature C set"
            }
            return
        }
    }
    error "the transient reported no temperature"
}

# Two decisions from the operating point; the second is read
# The first edge comes soon after the operating point, and the run stops 40 ns
# after the second, once the latch has taken it, because the idle time on
# either side only costs time steps. The step limit stays at 5 ns all through
# the run, because limits of 7.5 to 50 ns moved the code-0 trip by up to 1.3 mV
# through the precharge, and a guide that holds 5 ns there alone costs more
# time points than it saves.
proc fixture::decide {headroom} {
    variable vdd
    variable period
    variable first_edge
    variable settle
    variable probes
    variable seconds
    ngspice::command "alter veh_src dc = [expr {$vdd - $headroom}]"
    set edge [expr {$first_edge + $period}]
    set begin [clock milliseconds]
    set output [ngspice::command "tran [expr {$period / 200.0}] [expr {$edge + $settle}]"]
    set seconds [expr {$seconds + ([clock milliseconds] - $begin) / 1000.0}]
    incr probes
    check_temperature $output

    # read the pins at the second rising edge and the latch once it has settled
    set store [ngspice::measure store_at "find v(vstore) at=$edge"]
    if {abs($store - $vdd) > 0.01} {
        error "V_STORE at [format %.4f $store] V at the edge, set to $vdd V"
    }
    set harvest [ngspice::measure eh_at "find v(veh) at=$edge"]
    set level [ngspice::measure above_at "find v(above) at=[expr {$edge + 0.9 * $settle}]"]
    if {$level > 0.8 * $vdd} {
        set above 1
    } elseif {$level < 0.2 * $vdd} {
        set above 0
    } else {
        error "undecided latch output [format %.3f $level] V at headroom [format %.2f [expr {$headroom * 1e3}]] mV"
    }
    return [dict create above $above pin [expr {$store - $harvest}]]
}

# Probe prefix for search::curve: set the code, then decide
proc fixture::decide_code {code headroom} {
    fixture::code $code
    return [decide $headroom]
}

# Mean wall time of one transient
proc fixture::transient_seconds {} {
    variable probes
    variable seconds
    if {$probes == 0} {
        error "no transient was run"
    }
    return [expr {$seconds / $probes}]
}

# Run a bench body, stopping ngspice and failing the run on any error
proc fixture::main {body} {
    # Flush each line, so that a log followed while the bench runs shows its progress
    fconfigure stdout -buffering line
    if {[catch {uplevel #0 $body} message]} {
        puts "bench failed: $message"
        ngspice::stop
        exit 1
    }
    ngspice::stop
}

# The 16 trips at one trim word, each window seeded from the trips below
# A window of 4 to 16 mV above the first trip holds the steps of 7.4 to 13.5 mV
# seen at the three corners. Drawn, odd steps run 1 to 2 mV larger than even
# ones, but a step lay within 1.55 mV of the last one of its carry kind for
# all but 2 of about 450 steps in the 35 curves of the CI run of commit b072612.
# Each later window reaches that far either side of the step last seen for its
# kind, and four probes reach 0.2 mV.
proc fixture::trip_curve {word {resolution 0.2e-3}} {
    trim $word
    set result [search::curve fixture::decide_code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} -0.040 0.080 0.004 0.016 $resolution 1.55e-3]
    return [dict get $result trips]
}

# The 16 trips at one word, outwards from a code-8 trip already found there
proc fixture::curve_from_code8 {word trip {resolution 0.2e-3}} {
    trim $word
    set result [search::outward fixture::decide_code 16 8 $trip 0.004 0.016 $resolution 1.55e-3]
    return [dict get $result trips]
}

# The comparator's own trip at one code and word, from a fixture of its own
# The window holds the code-8 trip at word 32 at every corner. search.tcl must be loaded.
proc fixture::own_trip {code word} {
    start 1e-6 trip
    code $code
    trim $word
    set trip [dict get [search::trip fixture::decide 0.040 0.160] trip]
    ngspice::stop
    return $trip
}

# Search the trim word at code 8 and keep the nearer of the two bracketing words
# The trim units sit on the reference side, so the trip falls as the word rises.
# Returns the word kept, its code-8 trip, and whether the target lay beyond the range.
proc fixture::trim_found {{target 0.100}} {
    code 8
    set result [search::trim_word [list fixture::decide_word $target] [list fixture::trip_at_word $target] $target 64 1]
    puts "trim: words and trips [dict get $result candidates], word [dict get $result word] kept"
    if {[dict get $result beyond]} {
        puts "trim: the search ended at word [dict get $result word], the end of the trim range, because the target lies beyond its span"
    }
    return $result
}

proc fixture::trim_search {{target 0.100}} {
    return [dict get [trim_found $target] word]
}

proc fixture::decide_word {target word} {
    trim $word
    return [dict get [decide $target] above]
}

# Trip of a word that brackets the target, to 0.5 mV
# Both bracketing words lie within one trim step of the target, 4.17 mV at most
# on the drawn comparator at fast, so a window of 4 mV either side holds them
# nearly always, and one that misses is moved past its end. An error of 0.25 mV on
# each decides the nearer word wrongly only where the two differ by less than
# 0.5 mV, and then costs at most that.
proc fixture::trip_at_word {target word} {
    trim $word
    return [dict get [search::trip fixture::decide [expr {$target - 0.004}] [expr {$target + 0.004}] 0.5e-3] trip]
}
