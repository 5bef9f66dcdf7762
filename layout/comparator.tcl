# Haztrip comparator layout

# Device sizes: type, width and length in um, as in spice/haztrip_comparator.spice,
# and optionally the widest finger when it is not finger_max
array set size {
    unit_input           {lvt  1     2}
    unit_switch          {nfet 2     0.15}
    partner_input        {lvt  3     2}
    partner_switch       {nfet 6     0.15}
    base_input           {lvt  8.91  2}
    base_switch          {nfet 17.8  0.15}
    trim_input           {lvt  0.84  2}
    trim_switch          {nfet 1.68  0.15}
    sense_dummy          {lvt  3.92  2}
    sense_dummy_switch   {nfet 7.84  0.15}
    row_dummy            {lvt  2     2}
    base_sense_up        {pfet 144.4 0.15  5.3}
    base_ref_up          {pfet 85.7  0.15  5.3}
    code0_in_up          {pfet 0.84  0.15}
    code0_in_down        {nfet 0.42  0.15}
    code0_copy_up        {pfet 0.84  0.15}
    code0_copy_down      {nfet 0.42  0.15}
    code0_sense_up       {pfet 0.67  0.15}
    code0_sense_down     {nfet 0.42  0.15}
    code0_ref_up         {pfet 2     0.15}
    code0_ref_down       {nfet 1     0.15}
    code1_in_up          {pfet 0.84  0.15}
    code1_in_down        {nfet 0.42  0.15}
    code1_copy_up        {pfet 0.84  0.15}
    code1_copy_down      {nfet 0.42  0.15}
    code1_sense_up       {pfet 1.33  0.15}
    code1_sense_down     {nfet 0.67  0.15}
    code1_ref_up         {pfet 4     0.15}
    code1_ref_down       {nfet 2     0.15}
    code2_in_up          {pfet 0.84  0.15}
    code2_in_down        {nfet 0.42  0.15}
    code2_copy_up        {pfet 0.84  0.15}
    code2_copy_down      {nfet 0.42  0.15}
    code2_sense_up       {pfet 2.67  0.15}
    code2_sense_down     {nfet 1.33  0.15}
    code2_ref_up         {pfet 8     0.15}
    code2_ref_down       {nfet 4     0.15}
    code3_in_up          {pfet 0.84  0.15}
    code3_in_down        {nfet 0.42  0.15}
    code3_copy_up        {pfet 0.84  0.15}
    code3_copy_down      {nfet 0.42  0.15}
    code3_sense_up       {pfet 5.33  0.15}
    code3_sense_down     {nfet 2.67  0.15}
    code3_ref_up         {pfet 16    0.15}
    code3_ref_down       {nfet 8     0.15}
    trim0_in_up          {pfet 0.84  0.15}
    trim0_in_down        {nfet 0.42  0.15}
    trim0_line_up        {pfet 0.56  0.15}
    trim0_line_down      {nfet 0.42  0.15}
    trim1_in_up          {pfet 0.84  0.15}
    trim1_in_down        {nfet 0.42  0.15}
    trim1_line_up        {pfet 1.12  0.15}
    trim1_line_down      {nfet 0.56  0.15}
    trim2_in_up          {pfet 0.84  0.15}
    trim2_in_down        {nfet 0.42  0.15}
    trim2_line_up        {pfet 2.24  0.15}
    trim2_line_down      {nfet 1.12  0.15}
    trim3_in_up          {pfet 0.84  0.15}
    trim3_in_down        {nfet 0.42  0.15}
    trim3_line_up        {pfet 4.48  0.15}
    trim3_line_down      {nfet 2.24  0.15}
    trim4_in_up          {pfet 0.84  0.15}
    trim4_in_down        {nfet 0.42  0.15}
    trim4_line_up        {pfet 8.96  0.15}
    trim4_line_down      {nfet 4.48  0.15}
    trim5_in_up          {pfet 0.84  0.15}
    trim5_in_down        {nfet 0.42  0.15}
    trim5_line_up        {pfet 17.92 0.15}
    trim5_line_down      {nfet 8.96  0.15}
    tail                 {nfet 20    0.15  3.4}
    cap                  {nfet 7     6     7}
    latch_np             {nfet 8     0.3}
    latch_nn             {nfet 8     0.3}
    latch_pp             {pfet 16    0.3   5.4}
    latch_pn             {pfet 16    0.3   5.4}
    reset_outp           {pfet 0.42  0.15}
    reset_outn           {pfet 0.42  0.15}
    reset_ds             {pfet 0.42  0.15}
    reset_dr             {pfet 0.42  0.15}
}

# Common-centroid array. Each row of the upper half lists pairs by kind, and
# the second unit of each pair sits at the point mirrored about the array
# centre, so every group has its centroid there. The single code 0 unit and its
# partner, and the single trim unit and the sense dummy, are pairs of their own
# beside the sense base unit at the centre.
set upper_rows {
    {S 2 R 1 t5 11 t1 1 t2 2}
    {S 2 R 1 c3 4 p3 4 t5 5}
    {S 2 R 2 t4 8 t3 4 p1 1}
    {S 4 R 2 r 2 c2 2 p2 2 c1 1}
}
set middle_row {S 2 R 1 s 1}
set middle_pairs {tX cp0}
set middle_unit s

# Stripe order by segment, bottom up, with "-" for an empty track. Nets not
# listed go below in name order. The drains, the latch outputs and their
# neighbours are mirrored so that both sides see the same wiring load. The
# latch outputs also keep four tracks from the drains, because even matched
# coupling between a latch output and a drain raises the trip, by about
# 3 mV per femtofarad on each side.
array set stripe_order {
    array  {sense_on veh ds cs dr vstore ref_on}
    bottom {clk vss - cs ds - - - outp - outn - - - dr}
    latch_up {vstore clk ds - - - outp outn - - - dr}
}

# Trunks of the latch nodes and their neighbours sit at mirrored places, clear
# of every other trunk, because a few tenths of a femtofarad more coupling to
# one latch output than to the other moves the trip by millivolts. The common
# source trunk is kept well away from them, and vss guards run on either side
# of each latch output trunk.
array set trunk_place {ds -2.0 dr 2.0 outp -4.5 outn 4.5 clk 0.0 cs -25.0}
set sensitive {ds dr outp outn clk}
set trunk_clearance 3.0
set guard_place {-6.0 -3.25 3.25 6.0}
set plate_length 9.5
array set output_stub {outp 3.0 outn 0.0}

# Wiring grid in um
set finger_max 4.0
set array_height 4.52
set stripe_pitch 0.42
set stripe_first 0.16
set trunk_pitch 0.66
set tap(n) {-1.01 -0.60}
set tap(p) {-1.21 -0.80}
set level_gap 0.42
set well_gap 0.8
set ring_margin 1.2

# Layout units
proc iu {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Split a device into generator pieces no wider than finger_max. Short gates
# get one finger a piece, because their gate contact leaves no room for a riser
# between the source and drain contacts.
proc pieces {kind} {
    global size finger_max
    lassign $size($kind) type width length widest
    if {$widest eq ""} {set widest $finger_max}
    set width [expr {double($width)}]
    set count [expr {int(ceil($width / $widest - 1e-6))}]
    set finger [expr {round($width / $count * 100.0) / 100.0}]
    if {$length >= 1.0} {
        return [list [list $type $finger $length $count]]
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [list $type $finger $length 1]
    }
    return $result
}

# One schematic device as items of a segment: pieces with drain, gate and source nets
proc device {kind drain gate source} {
    set result {}
    foreach piece [pieces $kind] {
        lappend result [concat $piece [list $drain $gate $source]]
    }
    return $result
}

# The mirror image of a group of pieces: reversed order, each piece flipped
proc mirror {pieces} {
    set result {}
    foreach piece [lreverse $pieces] {
        lappend result [lreplace [concat $piece {0}] 7 7 1]
    }
    return $result
}

# An item is a slot width, zero for its own, and its pieces
proc item {pieces {slot 0.0}} {
    return [list $slot $pieces]
}

# Array units: input device and its own series switch
set local_count 0
proc unit {kind drain gate enable} {
    global local_count
    incr local_count
    set local "@local$local_count"
    switch $kind {
        base {set input base_input; set switch base_switch}
        partner {set input partner_input; set switch partner_switch}
        trim {set input trim_input; set switch trim_switch}
        default {set input unit_input; set switch unit_switch}
    }
    return [concat [device $input $drain $gate $local] [device $switch $local $enable cs]]
}

proc array_item {kind} {
    switch -regexp -matchvar match $kind {
        {^S$} {return [unit base ds veh sense_on]}
        {^R$} {return [unit base dr vstore ref_on]}
        {^s$} {return [unit unit ds veh sense_on]}
        {^r$} {return [unit unit dr vstore ref_on]}
        {^c([0-3])$} {return [unit unit ds veh code[lindex $match 1]_sense]}
        {^p([0-3])$} {return [unit partner dr vstore code[lindex $match 1]_ref]}
        {^t([0-5])$} {return [unit trim dr vstore trim[lindex $match 1]_on]}
        {^X$} {
            return [concat [device sense_dummy ds veh sense_dummy] \
                [device sense_dummy_switch sense_dummy vss cs]]
        }
        {^D$} {
            lassign $::size(row_dummy) type width length
            return [list [list dummy $width $length 1 vss vss vss]]
        }
    }
    error "unknown array kind $kind"
}

# Partner kinds of the mirrored position
proc partner_of {kind} {
    if {$kind eq "cp0"} {return {c0 p0}}
    if {$kind eq "tX"} {return {t0 X}}
    return [list $kind $kind]
}

# Spread kinds evenly along a row
proc spread {counts} {
    set total 0
    foreach {kind count} $counts {incr total $count}
    set placed [dict create]
    foreach {kind count} $counts {dict set placed $kind 0}
    set order {}
    for {set step 1} {$step <= $total} {incr step} {
        set best ""
        set lag -1e9
        foreach {kind count} $counts {
            set behind [expr {double($step) * $count / $total - [dict get $placed $kind]}]
            if {$behind > $lag} {set lag $behind; set best $kind}
        }
        dict incr placed $best
        lappend order $best
    }
    return $order
}

# Levels: each holds segments side by side, and every segment has its own stripes
set levels {}
proc add_level {kind segments} {
    global levels
    lappend levels [list $kind $segments]
}

proc segment {name full items {start ""}} {
    return [list $name $full $items $start]
}

# Geometry of one piece: diffusion width
proc piece_width {piece} {
    lassign $piece type finger length count
    return [expr {$count * $length + ($count + 1) * 0.29}]
}

# One gap for every piece keeps a mirrored unit the exact image of its pair
proc piece_gap {piece} {
    return 0.62
}

proc pieces_width {pieces} {
    set width 0.0
    foreach piece $pieces {
        set width [expr {$width + [piece_width $piece] + [piece_gap $piece]}]
    }
    return $width
}

# Lay items out from x, each centred in its slot. A flipped piece whose riser
# would meet the riser of the piece before it gets one more gap.
proc lay_out {items x} {
    set placed {}
    set previous_jog 0
    foreach item $items {
        lassign $item slot item_pieces
        set pad [expr {max(0.0, $slot - [pieces_width $item_pieces]) / 2.0}]
        set x [expr {$x + $pad}]
        foreach piece $item_pieces {
            set flip [expr {[lindex $piece 7] eq "1"}]
            set jog [expr {[lindex $piece 2] < 1.0 && [lindex $piece 0] ne "dummy"}]
            if {$flip && $jog && $previous_jog} {
                set x [expr {$x + 0.62}]
            }
            lappend placed [list $x $piece]
            set x [expr {$x + [piece_width $piece] + [piece_gap $piece]}]
            set previous_jog [expr {$jog && !$flip}]
        }
        set x [expr {$x + $pad}]
    }
    return [list $placed $x]
}

proc segment_width {items} {
    return [lindex [lay_out $items 0.0] 1]
}

# Build the array rows, upper half, middle, lower half
set array_rows {}
set lower_rows {}
foreach counts $upper_rows {
    set upper {}
    set lower {}
    foreach kind [spread $counts] {
        lassign [partner_of $kind] first second
        lappend upper [list $first $second 0]
        lappend lower [list $second $first 1]
    }
    lappend array_rows $upper
    set lower_rows [linsert $lower_rows 0 [lreverse $lower]]
}
set left {}
set right {}
foreach kind [concat [spread $middle_row] $middle_pairs] {
    lassign [partner_of $kind] first second
    lappend left [list $first $second 0]
    set right [linsert $right 0 [list $second $first 1]]
}
lappend array_rows [concat $left [list spacer [list $middle_unit $middle_unit 0]] $right]
set array_rows [concat $array_rows $lower_rows]

# Bottom level: tail, latch pair and integration capacitors
set bottom_items {}
foreach drain {ds dr dr ds} {
    lappend bottom_items [item [device cap vss $drain vss]]
}
lappend bottom_items [item [device latch_np outp outn ds]]
set tail [device tail cs clk vss]
set half [expr {[llength $tail] / 2}]
lappend bottom_items [item [lrange $tail 0 [expr {$half - 1}]]]
lappend bottom_items [item [mirror [lrange $tail $half end]]]
lappend bottom_items [item [mirror [device latch_nn outn outp dr]]]
foreach drain {ds dr dr ds} {
    lappend bottom_items [item [mirror [device cap vss $drain vss]]]
}
add_level n [list [segment bottom 1 $bottom_items]]

# Mirrored pairs share one slot width, so the pattern stays point-symmetric
foreach row [lreverse $array_rows] {
    set dummy [array_item D]
    set items [list [item $dummy]]
    foreach pair $row {
        if {$pair eq "spacer"} {
            # match the gap in front of the flipped half
            lappend items [item {} 0.62]
            continue
        }
        lassign $pair kind partner mirrored
        set own [array_item $kind]
        set other [array_item $partner]
        if {$mirrored} {set own [mirror $own]}
        lappend items [item $own [expr {max([pieces_width $own], [pieces_width $other])}]]
    }
    lappend items [item $dummy]
    add_level n [list [segment array 1 $items]]
}

# Line drivers, pull-downs then pull-ups, grouped so each group stays narrow
set groups {{code 0 1} {code 2 3} {trim 0 1 2} {trim 3 4 5}}
proc driver_items {group side} {
    set family [lindex $group 0]
    set items {}
    foreach bit [lrange $group 1 end] {
        set name $family$bit
        set rail [expr {$side eq "up" ? "vstore" : "vss"}]
        lappend items [item [device ${name}_in_$side ${name}_n $name $rail]]
        if {$family eq "code"} {
            lappend items [item [device ${name}_copy_$side ${name}_p ${name}_n $rail]]
            lappend items [item [device ${name}_sense_$side ${name}_sense ${name}_n $rail]]
            lappend items [item [device ${name}_ref_$side ${name}_ref ${name}_p $rail]]
        } else {
            lappend items [item [device ${name}_line_$side ${name}_on ${name}_n $rail]]
        }
    }
    return $items
}
set down_segments {}
set up_segments {}
set widths {}
foreach group $groups {
    lappend widths [expr {max([segment_width [driver_items $group down]], [segment_width [driver_items $group up]])}]
}
set start [expr {-[lindex $widths 0] - [lindex $widths 1] - 2.4 - 8.0}]
foreach group $groups width $widths {
    lappend down_segments [segment [join $group _] 0 [driver_items $group down] $start]
    lappend up_segments [segment [join $group _] 0 [driver_items $group up] $start]
    set start [expr {$start + $width + 2.4}]
    if {$group eq [lindex $groups 1]} {set start 8.0}
}
add_level n $down_segments
add_level p $up_segments

# Base line pull-ups, latch pull-ups and precharge
set sense_items [list [item [device base_sense_up sense_on vss vstore]]]
set ref_items [list [item [device base_ref_up ref_on vss vstore]]]
set latch_items {}
foreach {kind drain gate} {reset_ds ds clk reset_outp outp clk latch_pp outp outn} {
    lappend latch_items [item [device $kind $drain $gate vstore]]
}
foreach {kind drain gate} {latch_pn outn outp reset_outn outn clk reset_dr dr clk} {
    lappend latch_items [item [mirror [device $kind $drain $gate vstore]]]
}
set latch_start [expr {-([segment_width $latch_items] - 0.62) / 2.0}]
add_level p [list \
    [segment sense_up 0 $sense_items [expr {$latch_start - 2.4 - [segment_width $sense_items]}]] \
    [segment latch_up 0 $latch_items $latch_start] \
    [segment ref_up 0 $ref_items [expr {$latch_start + [segment_width $latch_items] + 2.4}]]]

# Place every level, piece by piece
drc off
snap internal
cellname rename (UNNAMED) haztrip_comparator
load haztrip_comparator
box values 0 0 0 0

set segment_data {}
set instance_count 0
set level_base 0.0
set previous_kind ""
set block_left 1e9
set block_right -1e9
set array_width 0.0
foreach level $levels {
    lassign $level kind segments
    if {$previous_kind ne ""} {
        set level_base [expr {$level_base - [lindex $tap($kind) 0]}]
        if {$previous_kind ne $kind} {
            set level_base [expr {$level_base + $well_gap}]
        }
    }

    # lay pieces out along x
    set cursor 0.0
    set placed_segments {}
    foreach seg $segments {
        lassign $seg name full items fixed
        if {$fixed ne ""} {set cursor $fixed}
        set start $cursor
        lassign [lay_out $items $cursor] pieces cursor
        lappend placed_segments [list $name $full $start [expr {$cursor - 0.42}] $pieces]
        set cursor [expr {$cursor + 2.4}]
    }

    # centre array rows, left-align the rest
    set span [expr {$cursor - 2.4}]
    if {[llength $segments] == 1} {
        set shift [expr {-($span - 0.62) / 2.0}]
    } else {
        set shift 0.0
    }

    # collect terminals and stripes
    set height 0.0
    set level_segments {}
    foreach seg $placed_segments {
        lassign $seg name full start stop pieces
        set terminals {}
        set nets {}
        set local_level 0
        foreach entry $pieces {
            lassign $entry x piece
            set x [expr {$x + $shift}]
            lassign $piece type finger length count drain gate source flip
            set flip [expr {$flip eq "1"}]
            set height [expr {max($height, $finger)}]
            set pitch [expr {$length + 0.29}]
            for {set contact 0} {$contact <= $count} {incr contact} {
                set net [expr {$contact % 2 == 0 ? $drain : $source}]
                set place [expr {$flip ? $count - $contact : $contact}]
                lappend terminals [list sd [expr {$x + 0.145 + $place * $pitch}] $net $type $piece]
            }
            for {set finger_index 0} {$finger_index < $count} {incr finger_index} {
                set gx [expr {$x + 0.29 + $length / 2.0 + $finger_index * $pitch}]
                if {$type eq "dummy"} {
                    lappend terminals [list dummy $gx vss $type $piece $x]
                } elseif {$gate eq "vss" && $type ne "pfet"} {
                    lappend terminals [list down $gx vss $type $piece]
                } elseif {$length >= 1.0} {
                    lappend terminals [list over $gx $gate $type $piece]
                } else {
                    set riser [expr {$flip ? $x - 0.30 : $x + [piece_width $piece] + 0.30}]
                    lappend terminals [list jog $gx $gate $type $piece $riser]
                }
            }
        }
        if {$kind eq "p"} {
            lappend terminals [list tap [expr {$start + $shift - 0.6}] vstore pfet {}]
        }
        foreach terminal $terminals {
            lassign $terminal mode x net type
            if {$mode in {dummy down}} {continue}
            if {$type eq "dummy" && $mode eq "sd"} {continue}
            if {[string index $net 0] eq "@" || $net eq "sense_dummy"} {
                set local_level 1
                continue
            }
            if {$net ni $nets} {lappend nets $net}
        }
        set stripes [dict create]
        set index $local_level
        set template {}
        if {[info exists stripe_order($name)]} {set template $stripe_order($name)}
        set others {}
        foreach net [lsort $nets] {
            if {$net ni $template} {lappend others $net}
        }
        foreach net [concat $others $template] {
            if {$net ne "-" && $net ni $nets} {continue}
            if {$net ne "-"} {dict set stripes $net $index}
            incr index
        }
        set height [expr {max($height, $stripe_first + $stripe_pitch * ($index - 1) + 0.16)}]
        if {$name eq "array"} {
            if {$height > $array_height + 1e-6} {error "array row needs [format %.2f $height] um"}
            set height $array_height
        }
        set left_edge [expr {$start + $shift - 1.0}]
        set right_edge [expr {$stop + $shift}]
        set block_left [expr {min($block_left, $left_edge)}]
        set block_right [expr {max($block_right, $right_edge)}]
        lappend level_segments [list $name $full $left_edge $right_edge $pieces $shift $terminals $stripes]
    }
    lappend segment_data [list $kind $level_base $height $level_segments]
    set level_base [expr {$level_base + $height + $level_gap}]
    set previous_kind $kind
}
set block_top [expr {$level_base - $level_gap}]

# Place the generator cells
foreach level $segment_data {
    lassign $level kind base height segments
    foreach seg $segments {
        lassign $seg name full left right pieces shift
        foreach entry $pieces {
            lassign $entry x piece
            lassign $piece type finger length count
            set x [expr {$x + $shift}]
            set options [list w $finger l $length nf $count guard 0 topc 0 botc 1]
            set below [expr {$type eq "pfet" ? 0.50 : 0.44}]
            set aside [expr {$type eq "pfet" ? 0.18 : 0.0}]
            set generator sky130::sky130_fd_pr__nfet_01v8
            if {$type eq "lvt"} {set generator sky130::sky130_fd_pr__nfet_01v8_lvt}
            if {$type eq "pfet"} {set generator sky130::sky130_fd_pr__pfet_01v8}
            if {$type eq "dummy"} {
                set generator sky130::sky130_fd_pr__nfet_01v8_lvt
                set options [list w $finger l $length nf $count guard 0 topc 1 botc 0]
                set below 0.13
            }
            incr instance_count
            box values [iu [expr {$x - $aside}]] [iu [expr {$base - $below}]] [iu [expr {$x - $aside}]] [iu [expr {$base - $below}]]
            magic::gencell $generator device$instance_count {*}$options
            if {[lindex $piece 7] eq "1"} {
                select cell device$instance_count
                sideways
            }
        }
    }
}
select clear

# Stripes and device connections
set stripe_spans [dict create]
proc stripe_y {base index} {
    global stripe_first stripe_pitch
    return [expr {$base + $stripe_first + $stripe_pitch * $index}]
}

proc add_span {key x} {
    global stripe_spans
    if {[dict exists $stripe_spans $key]} {
        lassign [dict get $stripe_spans $key] low high
        dict set stripe_spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set stripe_spans $key [list $x $x]
    }
}

set level_index 0
foreach level $segment_data {
    lassign $level kind base height segments
    set segment_index 0
    foreach seg $segments {
        lassign $seg name full left right pieces shift terminals stripes
        lassign $tap($kind) tap_low tap_high
        set tap_y [expr {$base + ($tap_low + $tap_high) / 2.0}]
        foreach terminal $terminals {
            lassign $terminal mode x net type piece extra
            set pad [expr {$base - ($type eq "pfet" ? 0.32 : 0.275)}]
            if {$mode eq "dummy"} {
                # tie the whole dummy to the tap below
                lassign $piece type finger length count
                set x0 [expr {$extra + 0.145 - 0.13}]
                set x1 [expr {$extra + [piece_width $piece] - 0.145 + 0.13}]
                rect metal1 $x0 $base $x1 [expr {$base + $finger + 0.39}]
                foreach cx [list [expr {$x0 + 0.13}] [expr {$x1 - 0.13}]] {
                    rect metal1 [expr {$cx - 0.13}] [expr {$tap_y - 0.145}] [expr {$cx + 0.13}] $base
                    mcon_at $cx $tap_y
                }
                continue
            }
            if {$type eq "dummy"} {continue}
            if {$mode eq "down"} {
                rect metal1 [expr {$x - 0.13}] [expr {$tap_y - 0.145}] [expr {$x + 0.13}] [expr {$pad + 0.115}]
                mcon_at $x $tap_y
                continue
            }
            if {[string index $net 0] eq "@" || $net eq "sense_dummy"} {
                set index 0
                set key "$level_index/$segment_index/$net"
            } else {
                set index [dict get $stripes $net]
                set key "$level_index/$segment_index/$net"
            }
            set y [stripe_y $base $index]
            switch $mode {
                sd {
                    rect metal1 [expr {$x - 0.13}] $base [expr {$x + 0.13}] [expr {$y + 0.16}]
                    via1_at $x $y
                    add_span $key $x
                }
                over {
                    rect metal1 [expr {$x - 0.13}] [expr {$pad - 0.115}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                    via1_at $x $y
                    add_span $key $x
                }
                jog {
                    set riser $extra
                    rect metal1 [expr {min($x - 0.145, $riser - 0.13)}] [expr {$pad - 0.115}] [expr {max($x + 0.145, $riser + 0.13)}] [expr {$pad + 0.115}]
                    rect metal1 [expr {$riser - 0.13}] [expr {$pad - 0.115}] [expr {$riser + 0.13}] [expr {$y + 0.16}]
                    via1_at $riser $y
                    add_span $key $riser
                }
                tap {
                    rect metal1 [expr {$x - 0.13}] [expr {$tap_y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                    mcon_at $x $tap_y
                    via1_at $x $y
                    add_span $key $x
                }
            }
        }
        incr segment_index
    }
    incr level_index
}

# Ring position
set ring_left [expr {$block_left - $ring_margin}]
set ring_right [expr {$block_right + $ring_margin}]
set ring_bottom [expr {[lindex $tap(n) 0] - $ring_margin}]
set ring_top [expr {$block_top + $ring_margin}]

# Trunks: every net on more than one segment gets vertical metal3
set trunk_requests {}
set net_segments [dict create]
set level_index 0
foreach level $segment_data {
    lassign $level kind base height segments
    set segment_index 0
    foreach seg $segments {
        lassign $seg name full left right pieces shift terminals stripes
        dict for {net index} $stripes {
            dict lappend net_segments $net [list $level_index $segment_index $full $left $right [stripe_y $base $index] $segment_index]
        }
        incr segment_index
    }
    incr level_index
}

dict for {net entries} $net_segments {
    set full_entries {}
    set other_entries {}
    foreach entry $entries {
        lassign $entry level_index segment_index full
        if {$net eq "vss" && ($full || $segment_index == 0)} {
            # these reach the ring directly
            add_span "$level_index/$segment_index/vss" $ring_left
            if {$full} {lappend full_entries $entry}
            continue
        }
        if {$full} {lappend full_entries $entry} else {lappend other_entries $entry}
    }
    if {$net eq "vss"} {
        if {[llength $other_entries] == 0} {continue}
    } elseif {[llength $other_entries] == 0 && [llength $full_entries] < 2} {
        continue
    }

    # group the narrow segments that share an x range
    set groups {}
    foreach entry [lsort -real -index 3 $other_entries] {
        lassign $entry level_index segment_index full left right
        set joined 0
        for {set g 0} {$g < [llength $groups]} {incr g} {
            lassign [lindex $groups $g] low high members
            if {$left < $high - 1.0 && $right > $low + 1.0} {
                lset groups $g [list [expr {max($low, $left)}] [expr {min($high, $right)}] [concat $members [list $entry]]]
                set joined 1
                break
            }
        }
        if {!$joined} {lappend groups [list $left $right [list $entry]]}
    }
    if {[llength $groups] == 0} {
        set groups [list [list $block_left $block_right {}]]
    }
    if {[llength $full_entries] == 0 && [llength $groups] > 1} {
        error "net $net has segments that no trunk can join"
    }
    foreach group $groups {
        lassign $group low high members
        set members [concat $members $full_entries]
        set ys {}
        set xs {}
        foreach member $members {
            lassign $member level_index segment_index full left right y
            lappend ys $y
            set key "$level_index/$segment_index/$net"
            if {[dict exists $stripe_spans $key]} {
                lassign [dict get $stripe_spans $key] a b
                lappend xs [expr {($a + $b) / 2.0}]
            }
        }
        set pref [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        if {[info exists trunk_place($net)]} {set pref $trunk_place($net)}
        lappend trunk_requests [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] \
            [expr {$low + 0.4}] [expr {$high - 0.4}] $pref $members]
    }
}

# Legalise trunk positions, the placed nets first, then the narrowest ranges
set ranked {}
foreach request $trunk_requests {
    lassign $request net low_y high_y low_x high_x
    set rank [expr {[info exists trunk_place($net)] ? -1.0 : $high_x - $low_x}]
    lappend ranked [list $rank $request]
}
set trunks {}
foreach entry [lsort -real -index 0 $ranked] {
    lassign [lindex $entry 1] net low_y high_y low_x high_x pref members
    if {[info exists trunk_place($net)] && ($pref < $low_x || $pref > $high_x)} {
        error "the $net trunk can't sit at $pref um"
    }
    set pref [expr {min(max($pref, $low_x), $high_x)}]
    set chosen ""
    for {set step 0} {$step < 4000 && $chosen eq ""} {incr step} {
        foreach sign {1 -1} {
            set x [expr {round(($pref + $sign * $step * 0.05) * 200.0) / 200.0}]
            if {$x < $low_x || $x > $high_x} {continue}
            set clear 1
            foreach trunk $trunks {
                lassign $trunk other_net other_x other_low other_high
                if {$other_low > $high_y + 1.0 || $other_high < $low_y - 1.0} {continue}
                set distance $trunk_pitch
                if {($net in $sensitive) != ($other_net in $sensitive)} {
                    set distance $trunk_clearance
                }
                if {abs($other_x - $x) < $distance} {set clear 0; break}
            }
            if {$clear} {set chosen $x; break}
        }
    }
    if {$chosen eq ""} {error "no room for the $net trunk"}
    lappend trunks [list $net $chosen $low_y $high_y $members]
    foreach member $members {
        lassign $member level_index segment_index
        add_span "$level_index/$segment_index/$net" $chosen
    }
}

# Guard the latch output trunks on both sides with vss on metal3, tied to the
# bottom vss stripe
set guard_y [stripe_y [lindex $segment_data 0 1] [dict get [lindex $segment_data 0 3 0 7] vss]]
set guard_top 0.0
foreach trunk $trunks {
    lassign $trunk net x low_y high_y
    if {$net in {outp outn}} {set guard_top [expr {max($guard_top, $high_y)}]}
}
foreach x $guard_place {
    add_span "0/0/vss" $x
}

# Match the stripe reach of the drains and of the input gates in every array
# row. The many small reference units load dr with more wiring than the sense
# units load ds, so ds runs on to the row ends.
set level_index 0
foreach level $segment_data {
    lassign $level kind base height segments
    lassign [lindex $segments 0] name full left right
    if {$name eq "array"} {
        foreach pair {{ds dr} {veh vstore}} {
            set reach 0.0
            foreach net $pair {
                lassign [dict get $stripe_spans "$level_index/0/$net"] low high
                set reach [expr {max($reach, -$low, $high)}]
            }
            foreach net $pair {
                dict set stripe_spans "$level_index/0/$net" [list [expr {-$reach}] $reach]
            }
        }
        set reach [expr {min(-$left, $right) - 0.6}]
        dict set stripe_spans "$level_index/0/ds" [list [expr {-$reach}] $reach]
    }
    incr level_index
}

# Mirror the reach of the bottom common source stripe, which lies beside ds
lassign [dict get $stripe_spans "0/0/cs"] low high
set reach [expr {max(-$low, $high)}]
dict set stripe_spans "0/0/cs" [list [expr {-$reach}] $reach]

# Run the bottom ds stripe out to a plate over vss metal1 on either side, for
# the rest of the wiring that the reference units add to dr
lassign [lindex $segment_data 0] kind base height segments
lassign [lindex $segments 0] name full left right
set plate_inner [expr {max(-$left, $right) + 1.0}]
set plate_outer [expr {$plate_inner + $plate_length}]
add_span "0/0/ds" [expr {-$plate_outer}]
add_span "0/0/ds" $plate_outer
foreach side {-1 1} {
    set x1 [expr {$side * $plate_inner}]
    set x2 [expr {$side * $plate_outer}]
    rect metal2 [expr {min($x1, $x2)}] [expr {$base + 1.1}] [expr {max($x1, $x2)}] [expr {$base + $height - 0.4}]
    set x1 [expr {$side * ($plate_inner - 0.5)}]
    set x2 [expr {$side > 0 ? $ring_right : $ring_left}]
    rect metal1 [expr {min($x1, $x2)}] [expr {$base + 0.95}] [expr {max($x1, $x2)}] [expr {$base + $height - 0.2}]
}

# Draw stripes on metal2
dict for {key span} $stripe_spans {
    lassign [split $key /] level_index segment_index net
    lassign [lindex $segment_data $level_index] kind base height segments
    set stripes [lindex $segments $segment_index 7]
    if {[string index $net 0] eq "@" || $net eq "sense_dummy"} {
        set index 0
    } else {
        set index [dict get $stripes $net]
    }
    set y [stripe_y $base $index]
    lassign $span low high
    rect metal2 [expr {$low - 0.2}] [expr {$y - 0.13}] [expr {$high + 0.2}] [expr {$y + 0.13}]
    if {$net eq "vss" && $low <= $ring_left} {
        via1_at $ring_left $y
    }
}

# Draw trunks on metal3
foreach x $guard_place {
    rect metal3 [expr {$x - 0.17}] [expr {$guard_y - 0.17}] [expr {$x + 0.17}] [expr {$guard_top + 0.17}]
    via2_at $x $guard_y
}
set trunk_of [dict create]
foreach trunk $trunks {
    lassign $trunk net x low_y high_y members
    rect metal3 [expr {$x - 0.17}] [expr {$low_y - 0.17}] [expr {$x + 0.17}] [expr {$high_y + 0.17}]
    foreach member $members {
        via2_at $x [lindex $member 5]
    }
    if {![dict exists $trunk_of $net]} {dict set trunk_of $net [list $x $low_y $high_y]}
}

# Stubs on metal2 off the latch output trunks, out through the gap between the
# line drivers, take up the last tenths of a femtofarad between outp and outn
foreach level $segment_data {
    lassign $level kind base height segments
    if {$kind eq "n" && [lindex $segments 0 0] eq "code_0_1"} {
        set stub_y [expr {$base + $height / 2.0}]
    }
}
foreach {net side} {outp -1 outn 1} {
    if {$output_stub($net) <= 0.0} {continue}
    set x [lindex [dict get $trunk_of $net] 0]
    set end [expr {$x + $side * $output_stub($net)}]
    rect metal2 [expr {min($x, $end)}] [expr {$stub_y - 0.13}] [expr {max($x, $end)}] [expr {$stub_y + 0.13}]
    via2_at $x $stub_y
}

# Taps under every level, and wells over the p levels
foreach level $segment_data {
    lassign $level kind base height segments
    set first [lindex $segments 0 2]
    set last [lindex $segments end 3]
    lassign $tap($kind) tap_bottom tap_top
    if {$kind eq "n"} {
        rect psd $ring_left [expr {$base + $tap_bottom}] $ring_right [expr {$base + $tap_top}]
        rect psc $ring_left [expr {$base + $tap_bottom + 0.12}] $ring_right [expr {$base + $tap_top - 0.12}]
        rect locali $ring_left [expr {$base + $tap_bottom + 0.04}] $ring_right [expr {$base + $tap_top - 0.12}]
    } else {
        rect nwell [expr {$first - 0.6}] [expr {$base + $tap_bottom - 0.4}] [expr {$last + 0.6}] [expr {$base + $height + 0.4}]
        rect nsd [expr {$first - 0.2}] [expr {$base + $tap_bottom}] [expr {$last + 0.2}] [expr {$base + $tap_top}]
        rect nsc [expr {$first - 0.08}] [expr {$base + $tap_bottom + 0.12}] [expr {$last + 0.08}] [expr {$base + $tap_top - 0.12}]
        rect locali [expr {$first - 0.16}] [expr {$base + $tap_bottom + 0.04}] [expr {$last + 0.16}] [expr {$base + $tap_top - 0.12}]
    }
}

# Substrate ring on vss
foreach {x1 y1 x2 y2} [list \
    $ring_left $ring_bottom $ring_right $ring_bottom \
    $ring_left $ring_top $ring_right $ring_top \
    $ring_left $ring_bottom $ring_left $ring_top \
    $ring_right $ring_bottom $ring_right $ring_top] {
    rect psd [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
}
foreach {x1 y1 x2 y2} [list \
    $ring_left $ring_bottom $ring_right $ring_bottom \
    $ring_left $ring_top $ring_right $ring_top \
    $ring_left $ring_bottom $ring_left $ring_top \
    $ring_right $ring_bottom $ring_right $ring_top] {
    rect psc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect locali [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    rect metal1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# Label the ports
set port_index 0
foreach net {vstore vss veh clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 outp outn} {
    if {$net eq "vss"} {
        set x [expr {($ring_left + $ring_right) / 2.0}]
        box values [iu [expr {$x - 0.2}]] [iu [expr {$ring_bottom - 0.2}]] [iu [expr {$x + 0.2}]] [iu [expr {$ring_bottom + 0.2}]]
        label vss c metal1
    } elseif {[dict exists $trunk_of $net]} {
        lassign [dict get $trunk_of $net] x low_y high_y
        box values [iu [expr {$x - 0.15}]] [iu [expr {$high_y - 0.15}]] [iu [expr {$x + 0.15}]] [iu [expr {$high_y + 0.15}]]
        label $net c metal3
    } else {
        error "port $net has no trunk"
    }
    incr port_index
    port make $port_index
}

# Report the centroid of every group of input devices against the array centre
set enable_of [dict create]
set centres {}
foreach level $segment_data {
    lassign $level kind base height segments
    foreach seg $segments {
        lassign $seg name full left right pieces shift
        if {$name ne "array"} {continue}
        lappend centres $base
        foreach entry $pieces {
            lassign $entry x piece
            lassign $piece type finger length count drain gate source
            if {$type eq "nfet" && ([string index $drain 0] eq "@" || $drain eq "sense_dummy")} {
                dict set enable_of $drain $gate
            }
        }
    }
}
set centre_y [expr {([lindex $centres 0] + [lindex $centres end]) / 2.0}]
set moments [dict create]
foreach level $segment_data {
    lassign $level kind base height segments
    foreach seg $segments {
        lassign $seg name full left right pieces shift
        if {$name ne "array"} {continue}
        foreach entry $pieces {
            lassign $entry x piece
            lassign $piece type finger length count drain gate source
            if {$type ne "lvt"} {continue}
            set group "[dict get $enable_of $source] ($drain)"
            set weight [expr {$finger * $count}]
            set cx [expr {$x + $shift + [piece_width $piece] / 2.0}]
            set cy [expr {$base + $finger / 2.0 - $centre_y}]
            if {![dict exists $moments $group]} {dict set moments $group {0.0 0.0 0.0}}
            lassign [dict get $moments $group] sum_w sum_x sum_y
            dict set moments $group [list [expr {$sum_w + $weight}] [expr {$sum_x + $weight * $cx}] [expr {$sum_y + $weight * $cy}]]
        }
    }
}
dict for {group moment} $moments {
    lassign $moment sum_w sum_x sum_y
    puts [format "comparator: gate centroid of %-20s %7.2f um wide, %6.2f um, %6.2f um from the array centre line" \
        $group $sum_w [expr {$sum_x / $sum_w}] [expr {$sum_y / $sum_w}]]
}

# Report and write
set area [expr {($ring_right - $ring_left + 0.41) * ($ring_top - $ring_bottom + 0.41)}]
puts "comparator: $instance_count generator cells, [llength $trunks] trunks"
puts [format "comparator: %.1f um x %.1f um, area %.0f um2" \
    [expr {$ring_right - $ring_left + 0.41}] [expr {$ring_top - $ring_bottom + 0.41}] $area]
select top cell
file mkdir build/layout
gds write build/layout/haztrip_comparator.gds
quit -noprompt
