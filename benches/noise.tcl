# Comparator noise at the trip

set noise_benches [file dirname [file normalize [info script]]]
source [file join $noise_benches lib fixture.tcl]
source [file join $noise_benches lib search.tcl]
source [file join $noise_benches lib figures.tcl]

namespace eval noise {
    variable overdrive 0.005
    variable edge 1.1e-6
    variable spacing 5e-12
    variable samples 1600
    variable window 4
    variable lowest 1
    variable highest 100e9
    variable per_decade 20
    variable lobe_points 16
    variable boltzmann 1.380649e-23
}

# Join continuation lines into logical lines
proc noise::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* [string trimleft $line]] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Lines between .subckt NAME and its .ends
proc noise::subckt_body {lines name} {
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return $body
        }
        lappend body $line
    }
    error "no complete subcircuit $name in the netlist"
}

# Split an instance line into name, nets, model and parameters
proc noise::instance {line} {
    set line [lindex [split $line \$] 0]
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {![string match x* [lindex $words 0]]} {
        return {}
    }
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    if {$first < 3} {
        error "instance line without nets and model: '$line'"
    }
    set parameters {}
    foreach word [lrange $words $first end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
            error "unreadable parameter '$word' in '$line'"
        }
        dict set parameters $key $value
    }
    return [dict create name [lindex $words 0] nets [lrange $words 1 [expr {$first - 2}]] \
        model [lindex $words [expr {$first - 1}]] parameters $parameters]
}

# Instances of the comparator's own body
proc noise::instances {lines} {
    set result {}
    foreach line [subckt_body $lines haztrip_comparator] {
        set device [instance $line]
        if {$device ne ""} {
            lappend result $device
        }
    }
    if {[llength $result] == 0} {
        error "the comparator holds no instances"
    }
    return $result
}

# The one net that a kit NMOS with gate GATE joins to net SIDE
proc noise::partner_net {devices gate side} {
    set found {}
    foreach device $devices {
        if {[dict get $device model] ne "sky130_fd_pr__nfet_01v8" || [llength [dict get $device nets]] != 4} {
            continue
        }
        lassign [dict get $device nets] drain g source
        if {$g ne $gate} {
            continue
        }
        if {$drain eq $side && $source ne $side} {
            lappend found $source
        } elseif {$source eq $side && $drain ne $side} {
            lappend found $drain
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        error "expected one net behind the NMOS with gate $gate on $side, found [llength $found]: '$found'"
    }
    return [lindex $found 0]
}

# Drain nets of the two sides and the common source
# The latch NMOS with its gate on outn joins outp to the sense drain, and the
# tail with its gate on clk joins the common source to vss.
proc noise::nets {devices} {
    return [dict create \
        sense [partner_net $devices outn outp] \
        reference [partner_net $devices outp outn] \
        common [partner_net $devices clk vss]]
}

# Netlist copy with the two drains brought out as the last two ports
proc noise::probe_netlist {text} {
    set lines [logical_lines $text]
    set drains [nets [instances $lines]]
    set result {}
    set done 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "haztrip_comparator"} {
            if {[lsearch -glob $words *=*] >= 0} {
                error "the comparator's subcircuit line carries parameters"
            }
            set line "$line [dict get $drains sense] [dict get $drains reference]"
            incr done
        }
        lappend result $line
    }
    if {$done != 1} {
        error "expected one comparator subcircuit, found $done"
    }
    return [list [join $result \n] $drains]
}

# Role of one device of the comparator
proc noise::device_role {device inner common} {
    set model [dict get $device model]
    set nets [dict get $device nets]
    set gate [lindex $nets 1]
    set length [expr {[dict exists $device parameters l] ? [dict get $device parameters l] : ""}]
    if {![string match sky130_fd_pr__* $model]} {
        switch -- $inner {
            xinput {
                return [expr {$gate eq "veh" ? "sense input units" : "reference input units"}]
            }
            xswitch {
                return "source switches"
            }
        }
        return "other"
    }
    if {[string match *lvt* $model]} {
        return [expr {$gate eq "veh" ? "sense input units" : "reference input units"}]
    }
    if {[string match *pfet* $model]} {
        if {$gate eq "clk"} {
            return "precharge"
        }
        if {$length ne "" && $length == 0.3} {
            return "latch PMOS"
        }
        return "switch-line drivers"
    }
    if {$gate eq "clk"} {
        return "tail"
    }
    if {$length ne "" && $length == 0.3} {
        return "latch NMOS"
    }
    if {$length ne "" && $length == 6} {
        return "drain capacitors"
    }
    if {[lindex $nets 0] eq $common || [lindex $nets 2] eq $common} {
        return "source switches"
    }
    return "switch-line drivers"
}

# Role of a device named by its noise vector
proc noise::vector_role {devices common vector} {
    if {![regexp {^onoise\.m\.xcomparator\.([^.]+)(?:\.([^.]+))?\.m[^.]+$} [string tolower $vector] -> top inner]} {
        return "other"
    }
    foreach device $devices {
        if {[dict get $device name] eq $top} {
            return [device_role $device $inner $common]
        }
    }
    return "other"
}

# Read a wrdata table of COUNT vectors, returning the scale and each vector's values
proc noise::read_table {path count} {
    set file [open $path r]
    set text [read $file]
    close $file
    set scale {}
    set columns [lrepeat $count {}]
    set row 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $count} {
            error "$path row $row holds [llength $words] values, expected [expr {2 * $count}]"
        }
        figures::numbers $words
        lappend scale [lindex $words 0]
        for {set index 0} {$index < $count} {incr index} {
            lset columns $index end+1 [lindex $words [expr {2 * $index + 1}]]
        }
    }
    if {$row < 2} {
        error "$path holds $row rows"
    }
    foreach a [lrange $scale 0 end-1] b [lrange $scale 1 end] {
        if {!($b > $a)} {
            error "$path has a scale that does not rise ($a then $b)"
        }
    }
    return [list $scale $columns]
}

# Values at the grid times, linear between samples
proc noise::resample {times values grid} {
    figures::numbers $times
    figures::numbers $values [llength $times]
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach time $grid {
        if {$time < [lindex $times 0] || $time > [lindex $times end]} {
            error "time [format %.4e $time] lies outside the run"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$v0 + double($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Box-integrator length from the drain gain over time
# The drain gain g(t), in volts of drain difference per volt of headroom, grows
# at the integrated current's rate until the latch takes over. A box of length
# g(peak) / (largest slope) builds the same gain at the same rate.
proc noise::integration {grid gains {window 4}} {
    figures::numbers $grid
    figures::numbers $gains [llength $grid]
    set peak 0
    for {set index 1} {$index < [llength $gains]} {incr index} {
        if {[lindex $gains $index] > [lindex $gains $peak]} {
            set peak $index
        }
    }
    if {$peak == [llength $gains] - 1} {
        error "the drain gain still rises at the end of the sampled window"
    }
    if {!([lindex $gains $peak] > 0)} {
        error "the drain gain never turns positive"
    }
    if {$peak < 2 * $window} {
        error "the drain gain peaks within [expr {2 * $window}] samples of the window's start"
    }
    set slope 0.0
    set slope_at 0
    for {set index $window} {$index <= $peak - $window} {incr index} {
        set before [expr {$index - $window}]
        set after [expr {$index + $window}]
        set rate [expr {double([lindex $gains $after] - [lindex $gains $before]) / ([lindex $grid $after] - [lindex $grid $before])}]
        if {$rate > $slope} {
            set slope $rate
            set slope_at $index
        }
    }
    if {!($slope > 0)} {
        error "the drain gain never rises"
    }
    return [dict create time [expr {[lindex $gains $peak] / $slope}] \
        peak [lindex $gains $peak] peak_time [lindex $grid $peak] \
        slope $slope slope_time [lindex $grid $slope_at] slope_index $slope_at]
}

# Box-integrator response |H(f)|^2 = sinc^2(pi f T), unity at DC
proc noise::box_response {frequency length} {
    set x [expr {acos(-1) * $frequency * $length}]
    if {$x == 0} {
        return 1.0
    }
    return [expr {(sin($x) / $x) ** 2}]
}

# Weights w(i) that give the integral of P(f) |H(f)|^2 df as the sum of w(i) P(i)
# P is taken linear in f between the points, and each interval is cut finely
# enough to resolve the lobes of the response.
proc noise::box_weights {frequencies length} {
    variable lobe_points
    figures::numbers $frequencies
    if {[llength $frequencies] < 2} {
        error "a weighted integral needs two frequencies"
    }
    if {![string is double -strict $length] || !($length > 0)} {
        error "bad integration time '$length'"
    }
    set weights [lrepeat [llength $frequencies] 0.0]
    for {set index 0} {$index < [llength $frequencies] - 1} {incr index} {
        set low [lindex $frequencies $index]
        set high [lindex $frequencies [expr {$index + 1}]]
        if {!($high > $low) || $low < 0} {
            error "frequencies must rise from zero or above ($low then $high)"
        }
        set count [expr {max(4, int(ceil(($high - $low) * $length * $lobe_points)))}]
        set step [expr {double($high - $low) / $count}]
        set left 0.0
        set right 0.0
        for {set k 0} {$k <= $count} {incr k} {
            set share [expr {($k == 0 || $k == $count) ? 0.5 : 1.0}]
            set u [expr {double($k) / $count}]
            set response [box_response [expr {$low + $k * $step}] $length]
            set left [expr {$left + $share * $step * $response * (1.0 - $u)}]
            set right [expr {$right + $share * $step * $response * $u}]
        }
        lset weights $index [expr {[lindex $weights $index] + $left}]
        lset weights [expr {$index + 1}] [expr {[lindex $weights [expr {$index + 1}]] + $right}]
    }
    return $weights
}

# Weighted sum of squared densities
proc noise::weighted_power {weights densities} {
    figures::numbers $densities [llength $weights]
    set total 0.0
    foreach weight $weights density $densities {
        set total [expr {$total + $weight * $density * $density}]
    }
    return $total
}

# Input-referred figures from the output current noise and the DC transconductance
# The headroom is steady through a decision, so the output noise is referred
# with the lowest-frequency gain, not with the gain at each frequency.
proc noise::referred {frequencies output input length} {
    figures::numbers $output [llength $frequencies]
    figures::numbers $input [llength $frequencies]
    if {!([lindex $input 0] > 0) || !([lindex $output 0] > 0)} {
        error "no noise at the lowest frequency"
    }
    set transconductance [expr {double([lindex $output 0]) / [lindex $input 0]}]
    set weights [box_weights $frequencies $length]
    set power [expr {[weighted_power $weights $output] / $transconductance ** 2}]
    set sigma [expr {sqrt($power)}]
    return [dict create transconductance $transconductance sigma $sigma \
        density [expr {sqrt($power * 2.0 * $length)}] weights $weights]
}

# Value at the point nearest a frequency on a logarithmic scale
proc noise::nearest {frequencies values target} {
    figures::numbers $values [llength $frequencies]
    if {!($target > 0) || !([lindex $frequencies 0] > 0)} {
        error "nearest point needs positive frequencies"
    }
    set best 0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        if {abs(log(double([lindex $frequencies $index]) / $target)) < abs(log(double([lindex $frequencies $best]) / $target))} {
            set best $index
        }
    }
    return [list [lindex $frequencies $best] [lindex $values $best]]
}

# Drain kT/C referred to the headroom
# Each drain leaves its precharge with kT/C on it, and the difference reaches
# the latch through the drain gain at the handover.
proc noise::sampled_sigma {temperature capacitance gain} {
    variable boltzmann
    foreach value [list $temperature $capacitance $gain] {
        if {![string is double -strict $value]} {
            error "bad kT/C input '$value'"
        }
    }
    set kelvin [expr {$temperature + 273.15}]
    if {!($kelvin > 0) || !($capacitance > 0) || !($gain > 0)} {
        error "bad kT/C input: $temperature C, $capacitance F, gain $gain"
    }
    return [expr {sqrt(2.0 * $boltzmann * $kelvin / $capacitance) / $gain}]
}

# Comparator instance with its drains as ports
proc noise::comparator_line {} {
    return "xcomparator vstore 0 veh clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 outp outn ds dr haztrip_comparator"
}

# Timed deck: the bench fixture with a fine step guide after the second edge
proc noise::timed_deck {path netlist} {
    variable edge
    variable spacing
    variable samples
    set vdd [fixture::setting SIGNOFF_VDD]
    set clock "pulse(0 $vdd $fixture::first_edge 100p 100p 5e-7 1e-6)"
    set names {code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5}
    set lines [list \
        "Haztrip comparator integration transient" \
        ".include [fixture::setting SIGNOFF_HEADER]" \
        ".include $netlist" \
        "" \
        {*}[fixture::supplies "dc $vdd" $clock [list $fixture::first_edge [list $edge $spacing $samples]]] \
        {*}[fixture::pins $names [lrepeat 10 0]] \
        "" \
        "* comparator with its drains brought out, latch and load" \
        [comparator_line] \
        "xlatch vstore 0 outp outn above haztrip_latch" \
        "xload above 0 0 vstore vstore above_b sky130_fd_sc_hd__inv_1" \
        ".end"]
    fixture::write_deck $path $lines
}

# One timed decision, its latch state checked, its waves written
proc noise::timed_run {name headroom expected} {
    variable edge
    set vdd $fixture::vdd
    set folder [fixture::setting SIGNOFF_DIR]
    ngspice::command "alter veh_src dc = [expr {$vdd - $headroom}]"
    ngspice::command "tran 5n [expr {$edge + 100e-9}]"
    set level [ngspice::measure ${name}_above "find v(above) at=[expr {$edge + 90e-9}]"]
    set above [expr {$level > 0.8 * $vdd ? 1 : ($level < 0.2 * $vdd ? 0 : -1)}]
    if {$above != $expected} {
        error "decision at [format %.2f [expr {$headroom * 1e3}]] mV read [format %.3f $level] V, expected [expr {$expected ? {above} : {below}}]"
    }
    set clock [ngspice::measure ${name}_clock "when v(clk)=[expr {$vdd / 2.0}] rise=2"]
    set path [file join $folder $name.txt]
    ngspice::command "wrdata $path v(ds) v(dr)"
    lassign [read_table $path 2] times columns
    return [list $clock $times {*}$columns]
}

# Noise deck: the integration phase held still
# The clock is high, the drains are held where they sit at the steepest rise
# of the drain gain, and the outputs are held at V_STORE as during integration,
# so the cross-coupled pair cannot regenerate. Ideal sources drive every pin,
# so only the comparator's own devices make noise.
proc noise::noise_deck {path netlist headroom drain} {
    set vdd [fixture::setting SIGNOFF_VDD]
    set lines [list \
        "Haztrip comparator integration phase noise" \
        ".include [fixture::setting SIGNOFF_HEADER]" \
        ".include $netlist" \
        "" \
        "* ideal supplies, clock high, code 8 at trim word 32" \
        "vstore vstore 0 dc $vdd" \
        "veh veh 0 dc [expr {$vdd - $headroom}] ac 1" \
        "vclk clk 0 dc $vdd"]
    foreach pin {code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5} level {0 0 0 1 0 0 0 0 0 1} {
        lappend lines "v$pin $pin 0 dc [expr {$level * $vdd}]"
    }
    lappend lines \
        "" \
        "* drains and outputs held, drain currents read as voltages" \
        "vsense_hold ds 0 dc $drain" \
        "vreference_hold dr 0 dc $drain" \
        "voutp_hold outp 0 dc $vdd" \
        "voutn_hold outn 0 dc $vdd" \
        "hsense sense_current 0 vsense_hold 1" \
        "hreference reference_current 0 vreference_hold 1" \
        "" \
        [comparator_line] \
        ".end"
    fixture::write_deck $path $lines
}

# Noise vectors of the density plot
proc noise::device_vectors {lines} {
    set names {}
    foreach line $lines {
        if {[regexp {^\s*(onoise\.[^\s:]+)\s*:} $line -> name]} {
            lappend names $name
        }
    }
    set devices {}
    set flicker {}
    foreach name $names {
        if {[string match *.1overf $name]} {
            lappend flicker $name
            continue
        }
        set component 0
        foreach other $names {
            if {$other ne $name && [string match "$other.*" $name]} {
                set component 1
                break
            }
        }
        if {!$component} {
            lappend devices $name
        }
    }
    if {[llength $devices] == 0} {
        error "the noise plot holds no device vectors"
    }
    return [list $devices $flicker]
}

# Weighted output power of each vector, written and read a few at a time
proc noise::vector_powers {names weights prefix} {
    set folder [fixture::setting SIGNOFF_DIR]
    set powers {}
    set batch 0
    for {set first 0} {$first < [llength $names]} {incr first 10} {
        set group [lrange $names $first [expr {$first + 9}]]
        set path [file join $folder $prefix$batch.txt]
        ngspice::command "wrdata $path [join $group]"
        lassign [read_table $path [llength $group]] scale columns
        if {[llength $scale] != [llength $weights]} {
            error "$path holds [llength $scale] frequencies, expected [llength $weights]"
        }
        foreach name $group column $columns {
            dict set powers $name [weighted_power $weights $column]
        }
        file delete $path
        incr batch
    }
    return $powers
}

# Share of each role in the output power, largest first
proc noise::role_shares {powers devices common} {
    set total 0.0
    set roles {}
    dict for {name power} $powers {
        set role [vector_role $devices $common $name]
        if {![dict exists $roles $role]} {
            dict set roles $role 0.0
        }
        dict set roles $role [expr {[dict get $roles $role] + $power}]
        set total [expr {$total + $power}]
    }
    if {!($total > 0)} {
        error "the devices make no noise"
    }
    set result {}
    dict for {role power} $roles {
        lappend result [list $role [expr {$power / $total}]]
    }
    return [lsort -real -decreasing -index 1 $result]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fixture::main {
        set folder [fixture::setting SIGNOFF_DIR]
        set temperature [fixture::setting SIGNOFF_TEMP]

        # find the comparator's trip at code 8 and trim word 32
        puts "noise: code 8 at trim word 32, trip first"
        set trip [fixture::own_trip 8 32]
        puts "noise: trip at [format %.2f [expr {$trip * 1e3}]] mV"

        # bring the drains out on a copy of the netlist
        set file [open [fixture::setting SIGNOFF_NETLIST] r]
        set text [read $file]
        close $file
        lassign [noise::probe_netlist $text] probe drains
        set netlist [file join $folder probe_cells.spice]
        set file [open $netlist w]
        puts $file $probe
        close $file
        puts "noise: drains [dict get $drains sense] (sense) and [dict get $drains reference] (reference) brought out"

        # time the drain gain on decisions 5 mV either side of the trip
        set deck [file join $folder timed.sp]
        noise::timed_deck $deck $netlist
        ngspice::start $deck [file join $folder timed.log]
        ngspice::command "save v(above) v(clk) v(ds) v(dr)"
        fixture::code 8
        fixture::trim 32
        lassign [noise::timed_run above [expr {$trip + $noise::overdrive}] 1] clock times_above ds_above dr_above
        lassign [noise::timed_run below [expr {$trip - $noise::overdrive}] 0] clock_below times_below ds_below dr_below
        ngspice::stop
        if {abs($clock - $clock_below) > 1e-12} {
            error "the clock pin rose at [format %.4e $clock] s and [format %.4e $clock_below] s in the two timed runs"
        }
        set grid {}
        for {set k 0} {$k < $noise::samples} {incr k} {
            lappend grid [expr {$noise::edge + $k * $noise::spacing}]
        }
        set gains {}
        set levels {}
        foreach sa [noise::resample $times_above $ds_above $grid] ra [noise::resample $times_above $dr_above $grid] \
                sb [noise::resample $times_below $ds_below $grid] rb [noise::resample $times_below $dr_below $grid] {
            lappend gains [expr {(($sa - $ra) - ($sb - $rb)) / (2.0 * $noise::overdrive)}]
            lappend levels [expr {($sa + $ra + $sb + $rb) / 4.0}]
        }
        set box [noise::integration $grid $gains $noise::window]
        set drain [lindex $levels [dict get $box slope_index]]
        puts "noise: drain gain [format %.3f [dict get $box peak]] at [format %.3f [expr {([dict get $box peak_time] - $clock) * 1e9}]] ns after the clock pin, steepest at [format %.3f [expr {([dict get $box slope_time] - $clock) * 1e9}]] ns with the drains at [format %.3f $drain] V"

        # run .noise on the integration phase held still
        set deck [file join $folder noise.sp]
        noise::noise_deck $deck $netlist $trip $drain
        ngspice::start $deck [file join $folder noise.log]
        ngspice::command "op"
        set currents {}
        foreach source {vsense_hold vreference_hold} {
            set lines [ngspice::command "print -i($source)"]
            if {![regexp {=\s*(\S+)} [join $lines] -> current] || ![string is double -strict $current] || !($current > 1e-6)} {
                error "no drain current through $source: [join $lines { | }]"
            }
            lappend currents $current
        }
        puts "noise: drain currents [format %.3f [expr {[lindex $currents 0] * 1e3}]] mA (sense) and [format %.3f [expr {[lindex $currents 1] * 1e3}]] mA (reference)"
        ngspice::command "noise v(sense_current,reference_current) veh dec $noise::per_decade $noise::lowest $noise::highest 1"
        ngspice::command "setplot noise1"
        set path [file join $folder spectrum.txt]
        ngspice::command "wrdata $path onoise_spectrum inoise_spectrum"
        lassign [noise::read_table $path 2] frequencies spectra
        lassign $spectra output input
        set length [dict get $box time]
        set referred [noise::referred $frequencies $output $input $length]
        set transconductance [dict get $referred transconductance]
        set sigma [dict get $referred sigma]
        foreach target {1e3 1e8} {
            lassign [noise::nearest $frequencies $output $target] frequency density
            puts "noise: [format %.2f [expr {$density / $transconductance * 1e9}]] nV/rtHz at the input at [format %g $frequency] Hz"
        }

        # split the output power by device role and into flicker
        lassign [noise::device_vectors [ngspice::command "display"]] vectors flicker_vectors
        set weights [dict get $referred weights]
        set powers [noise::vector_powers $vectors $weights device]
        set flicker 0.0
        dict for {name power} [noise::vector_powers $flicker_vectors $weights flicker] {
            set flicker [expr {$flicker + $power}]
        }
        ngspice::stop
        set devices [noise::instances [noise::logical_lines $text]]
        foreach share [noise::role_shares $powers $devices [dict get $drains common]] {
            puts "noise: [lindex $share 0], [format %.1f [expr {[lindex $share 1] * 100}]]% of the output noise power"
        }
        set total_power [expr {$sigma ** 2 * $transconductance ** 2}]
        puts "noise: flicker noise, [format %.1f [expr {$flicker / $total_power * 100}]]% of it from $noise::lowest Hz up"

        # refer the drain kT/C by hand through the measured capacitance and gain
        set capacitance [expr {$transconductance / [dict get $box slope]}]
        set sampled [noise::sampled_sigma $temperature $capacitance [dict get $box peak]]
        set total [expr {hypot($sigma, $sampled)}]

        figures::print trip_mv $trip 1e3 2
        figures::print integration_ns $length 1e9 3
        figures::print handover_ns [expr {[dict get $box peak_time] - $clock}] 1e9 3
        figures::print drain_gain [dict get $box peak] 1 3
        figures::print drain_v $drain 1 3
        figures::print transconductance_ms $transconductance 1e3 3
        figures::print drain_cap_pf $capacitance 1e12 3
        figures::print noise_density_nv_rthz [dict get $referred density] 1e9 3
        figures::print noise_sigma_uv $sigma 1e6 1
        figures::print flicker_sigma_uv [expr {sqrt($flicker) / $transconductance}] 1e6 1
        figures::print ktc_sigma_uv $sampled 1e6 1
        figures::print total_sigma_uv $total 1e6 1
        figures::print uncertain_band_mv [expr {6.0 * $total}] 1e3 3
    }
}
