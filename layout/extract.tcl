# Haztrip comparator extraction

set cell haztrip_comparator
set gds build/layout/$cell.gds
set netlist build/layout/${cell}_extracted.spice

# Read the port order from the schematic
proc schematic_ports {path cell} {
    set deck [open $path]
    set text [regsub -all {\n\+} [read $deck] " "]
    close $deck
    foreach line [split $text \n] {
        if {[string match -nocase ".subckt $cell *" $line]} {
            return [lrange $line 2 end]
        }
    }
    error "no subcircuit $cell in $path"
}

# Split a transistor line into its nets, model and values
proc parse_device {line nets_name model_name values_name} {
    upvar $nets_name nets $model_name model $values_name values
    if {![regexp {^X\S+ (\S+ \S+ \S+ \S+) (sky130_fd_pr__[np]fet_\S+) (.*)$} $line -> nets model rest]} {
        return 0
    }
    set values [dict create]
    foreach {-> name value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
        dict set values $name $value
    }
    foreach name {ad pd as ps w l} {
        if {![dict exists $values $name]} {error "no $name in: $line"}
    }
    return 1
}

# Name the group of parallel fingers that a transistor belongs to
proc group_key {nets model values} {
    lassign $nets drain gate source body
    set ends [lsort [list $drain $source]]
    return [list [list $model [dict get $values w] [dict get $values l] $gate $body {*}$ends] [lindex $ends 0]]
}

# Sort and number the transistors and capacitors
# Magic writes them in an order that changes from one extraction to the next,
# and the order alone moved trips by up to 0.4 mV between two CI runs.
proc ordered {elements} {
    set lines {}
    foreach kind {X C} {
        set index 0
        foreach body [lsort [lmap element $elements {
            if {[lindex $element 0] ne $kind} continue
            join [lindex $element 1]
        }]] {
            lappend lines "$kind$index $body"
            incr index
        }
    }
    return $lines
}

proc extract_comparator {cell gds netlist} {
    set ports [schematic_ports spice/$cell.spice $cell]

    # Flatten the drawn cell under its own name
    if {![file readable $gds]} {
        error "no layout $gds"
    }
    gds read $gds
    load $cell
    flatten -dotoplabels -nolabels ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    load $cell
    select top cell

    # Number the ports as in the schematic
    set index 0
    foreach port $ports {
        incr index
        if {[catch {port $port index $index}] || [port $port index] != $index} {
            error "no port label $port in $gds"
        }
    }
    puts "extract: [llength $ports] ports in schematic order"

    # Extract wiring capacitance, no resistance
    extract path [file dirname $netlist]
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract all
    puts "extract: [feedback count] extraction warnings"

    # Write the fingers, then one instance for each group of parallel fingers
    set fingers_netlist [file rootname $netlist]_fingers.spice
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice hierarchy off
    ext2spice merge none
    ext2spice -p [file dirname $netlist] -o $fingers_netlist $cell
    ext2spice merge conservative
    ext2spice -p [file dirname $netlist] -o $netlist $cell

    # Sum the junctions of every group of fingers
    set deck [open $fingers_netlist]
    set junctions [dict create]
    foreach line [split [read $deck] \n] {
        if {![parse_device $line nets model values]} {continue}
        lassign [group_key $nets $model $values] key low
        set sums [expr {[dict exists $junctions $key] ? [dict get $junctions $key] : {0 0 0 0 0}}]
        lassign $sums count low_area low_perimeter high_area high_perimeter
        set drain [list [dict get $values ad] [dict get $values pd]]
        set source [list [dict get $values as] [dict get $values ps]]
        if {[lindex $nets 0] ne $low} {lassign [list $source $drain] drain source}
        dict set junctions $key [list [expr {$count + 1}] \
            [expr {$low_area + [lindex $drain 0]}] [expr {$low_perimeter + [lindex $drain 1]}] \
            [expr {$high_area + [lindex $source 0]}] [expr {$high_perimeter + [lindex $source 1]}]]
    }
    close $deck

    # Give each instance the mean junction of its group, and the kit's mult as
    # well as m. ext2spice gives a merged group its first finger's junction,
    # which lowered every trip of the trip bench at tt by about 0.6 mV. The
    # models scale mismatch by 1/sqrt(l*w*mult), so with m alone a group would
    # draw the mismatch of a single finger.
    set deck [open $netlist]
    set lines [split [read $deck] \n]
    close $deck
    set instances 0
    set fingers 0
    set capacitance 0.0
    set out {}
    set elements {}
    foreach line $lines {
        if {[parse_device $line nets model values]} {
            lassign [group_key $nets $model $values] key low
            if {![dict exists $junctions $key]} {
                error "no fingers for the group of: $line"
            }
            lassign [dict get $junctions $key] count low_area low_perimeter high_area high_perimeter
            set drain [list $low_area $low_perimeter]
            set source [list $high_area $high_perimeter]
            if {[lindex $nets 0] ne $low} {lassign [list $source $drain] drain source}
            set multiplier [expr {[dict exists $values M] ? [dict get $values M] : 1}]
            set line [format "%s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%s l=%s" \
                [lindex $line 0] [join $nets] $model \
                [expr {[lindex $drain 0] / $count}] [expr {[lindex $drain 1] / $count}] \
                [expr {[lindex $source 0] / $count}] [expr {[lindex $source 1] / $count}] \
                [dict get $values w] [dict get $values l]]
            if {$multiplier != 1} {
                append line " m=$multiplier mult=$multiplier"
            }
            incr instances
            incr fingers $multiplier
            lappend elements [list X [lrange $line 1 end]]
            continue
        } elseif {[regexp {^C\S+ \S+ \S+ 0( |$)} $line]} {
            continue
        } elseif {[regexp {^C\S+ (\S+) (\S+) (([0-9.eE+-]+)([fp]))( |$)} $line -> first second text value unit]} {
            set capacitance [expr {$capacitance + $value * ($unit eq "p" ? 1000.0 : 1.0)}]
            lappend elements [list C [concat [lsort [list $first $second]] $text]]
            continue
        } elseif {[string match C* $line]} {
            error "unknown capacitor value in: $line"
        } elseif {[string match -nocase .ends* $line]} {
            lappend out {*}[ordered $elements]
            set elements {}
            set ended 1
        }
        lappend out $line
    }
    if {![info exists ended] || [llength $elements] > 0} {
        error "$netlist has elements after its .ends, or no .ends"
    }
    set deck [open $netlist w]
    puts -nonewline $deck [join $out \n]
    close $deck

    # Check the result against the schematic ports
    if {[schematic_ports $netlist $cell] ne $ports} {
        error "$netlist has other ports than the schematic"
    }
    puts "extract: $instances transistor instances for $fingers fingers"
    puts [format "extract: %.1f fF of wiring capacitance" $capacitance]
    puts "extract: wrote $netlist"
}

if {[catch {extract_comparator $cell $gds $netlist} message]} {
    puts "extract: $message"
    exit 1
}
quit -noprompt
