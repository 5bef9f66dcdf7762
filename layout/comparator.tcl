# Haztrip comparator layout

set netlist spice/haztrip_comparator.spice
set finger_max 4.0
set stripe_first 0.16
set stripe_pitch 0.42
set array_tracks 11
set trunk_pitch 0.66
set trunk_clearance 3.0
set riser_gap 0.62
set tight_gap 0.30
set segment_gap 2.0
set level_gap 0.42
set well_gap 0.8
set ring_margin 1.2
array set tap {n {-1.01 -0.60} p {-1.21 -0.80}}
array set pad {n {0.39 0.16} p {0.435 0.205}}
array set below {nfet 0.44 lvt 0.44 pfet 0.50 dummy 0.13}

# Pairs of each group in the upper array rows, top row first, and in the left
# half of the middle row. Pairs not named here fill the shortest rows.
set row_pattern {
    {trim5_on 11 trim1_on 1 trim2_on 2}
    {trim5_on 5 code3_sense 4 code3_ref 4}
    {trim4_on 8 trim3_on 4 code1_ref 1}
    {ref_on 2 code2_sense 2 code2_ref 2 code1_sense 1}
}
set middle_pattern {sense_on 1}

# Latch outputs keep four tracks from the drains, since even matched coupling
# between an output and a drain raises the trip by about 3 mV per femtofarad.
# In the array dr runs below cs, so the many short reference drain columns
# bring dr within about 15 fF of ds.
array set segment_order {
    array {@ veh dr cs ds vstore}
    latch_n {ds - - - outp outn}
    latch_n_right {dr - - - outn outp}
    latch_p {ds - - - outp outn}
    latch_p_right {dr - - - outn outp}
    tail {cs tail_stack}
    reset {cs}
}

proc iu {value} {return [expr {int(round($value * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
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

proc via3_at {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.22}] [expr {$x + 0.19}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Read the schematic
set deck [open $netlist]
set text [regsub -all {\n\+} [read $deck] " "]
close $deck
set cell ""
set unit_lines {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} [lindex [split $line "\$"] 0]]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {set cell [lindex $words 1]; continue}
    if {$first eq ".ends"} {set cell ""; continue}
    if {![string match x* $first]} {continue}
    set model [lindex $words 5]
    if {[regexp {^sky130_fd_pr__(nfet_01v8_lvt|nfet_01v8|pfet_01v8)$} $model -> kind]} {
        regexp { w=(\S+)} " $words" -> width
        regexp { l=(\S+)} " $words" -> length
        set record [list [dict get {nfet_01v8_lvt lvt nfet_01v8 nfet pfet_01v8 pfet} $kind] $width $length {*}[lrange $words 1 3]]
        if {$cell eq "haztrip_comparator"} {
            set device($first) $record
            lappend device_order $first
        } else {
            dict set kinds $cell $first $record
        }
    } elseif {$cell eq "haztrip_comparator"} {
        lappend unit_lines [list $first [lindex $words end] {*}[lrange $words 1 4]]
    }
}

# Array units: input device and its own source switch
set units {}
foreach entry $unit_lines {
    lassign $entry name kind drain gate - enable
    lassign [lsort [dict keys [dict get $kinds $kind]]] input switch
    lappend units [list $name [lrange [dict get $kinds $kind $input] 0 2] [lrange [dict get $kinds $kind $switch] 0 2] $drain $gate $enable]
}
foreach name [array names device] {
    if {![info exists device($name)]} {continue}
    lassign $device($name) type width length drain gate source
    if {$type ne "lvt"} {continue}
    foreach other [array names device] {
        lassign $device($other) - - - switch_drain switch_gate switch_source
        if {$other ne $name && $switch_drain eq $source && $switch_source eq "cs"} {
            lappend units [list $name [lrange $device($name) 0 2] [lrange $device($other) 0 2] $drain $gate $switch_gate]
            unset device($name) device($other)
            break
        }
    }
}

# Pieces are generator cells: type, finger, length, fingers, drain, gate, source, flip, group
proc piece {record drain gate source {fraction 1.0} {group ""}} {
    global finger_max
    lassign $record type width length
    set width [expr {$width * $fraction}]
    set count [expr {int(ceil($width / $finger_max - 1e-6))}]
    set finger [expr {round($width / $count * 200.0) / 200.0}]
    return [list $type $finger $length $count $drain $gate $source 0 $group]
}

proc device_piece {name {fraction 1.0}} {
    global device used
    if {![info exists device($name)]} {error "no device $name in the schematic"}
    set used($name) 1
    lassign $device($name) type width length drain gate source
    return [piece $device($name) $drain $gate $source $fraction]
}

proc unit_pieces {unit} {
    lassign $unit name input switch drain gate enable
    return [list [piece $input $drain $gate @$name 1.0 $enable] [piece $switch @$name $enable cs]]
}

proc mirror {pieces} {
    return [lmap piece [lreverse $pieces] {lset piece 7 [expr {1 - [lindex $piece 7]}]}]
}

# Geometry of a piece
proc short {piece} {expr {[lindex $piece 2] < 1.0 && [lindex $piece 0] ne "dummy"}}
proc alternating {piece} {expr {[lindex $piece 2] < 0.26 && [lindex $piece 3] > 1}}
proc pitch {piece} {
    lassign $piece type finger length count
    expr {[alternating $piece] ? 0.48 : $length + 0.29}
}
proc piece_width {piece} {expr {[lindex $piece 3] * [pitch $piece] + 0.29}}
proc riser_side {piece} {
    if {![short $piece]} {return 0}
    expr {[lindex $piece 7] ? -1 : 1}
}
proc gap {left right} {
    global riser_gap tight_gap
    set count [expr {([riser_side $left] == 1) + ([riser_side $right] == -1)}]
    expr {$count == 0 ? $tight_gap : $count * $riser_gap}
}

# Lay items out from x, each centred in its slot; an item is a slot width and pieces
proc lay_out {items x} {
    set placed {}
    set previous {}
    foreach item $items {
        lassign $item slot pieces
        set pad [expr {max(0.0, $slot - [item_width $pieces]) / 2.0}]
        set x [expr {$x + $pad}]
        foreach piece $pieces {
            if {$previous ne ""} {set x [expr {$x + [gap $previous $piece]}]}
            lappend placed [list $x $piece]
            set x [expr {$x + [piece_width $piece]}]
            set previous $piece
        }
        set x [expr {$x + $pad}]
    }
    return [list $placed $x]
}

proc item_width {pieces} {
    set width 0.0
    set previous {}
    foreach piece $pieces {
        if {$previous ne ""} {set width [expr {$width + [gap $previous $piece]}]}
        set width [expr {$width + [piece_width $piece]}]
        set previous $piece
    }
    return $width
}

proc items_width {items} {
    lassign [lay_out $items 0.0] placed end
    return $end
}

proc items {piece_lists} {lmap pieces $piece_lists {list 0.0 $pieces}}

# Spread kinds evenly along a row
proc spread {counts} {
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set placed [dict map {kind count} $counts {set count 0}]
    set order {}
    for {set step 1} {$step <= $total} {incr step} {
        set best ""
        set lag -1e9
        dict for {kind count} $counts {
            set behind [expr {double($step) * $count / $total - [dict get $placed $kind]}]
            if {$behind > $lag} {set lag $behind; set best $kind}
        }
        dict incr placed $best
        lappend order $best
    }
    return $order
}

# Group the units by enable line and pair them, units of one size first and
# narrow pairs first
set groups [dict create]
foreach unit $units {dict lappend groups [lindex $unit 5] $unit}
set pairs [dict create]
set singles {}
foreach enable [lsort [dict keys $groups]] {
    set members [lsort -real -index {1 1} [dict get $groups $enable]]
    set sizes [dict create]
    foreach unit $members {dict lappend sizes [lindex $unit 1 1] $unit}
    set odd {}
    dict for {size same} $sizes {
        for {set index 0} {$index + 1 < [llength $same]} {incr index 2} {
            dict lappend pairs $enable [lrange $same $index [expr {$index + 1}]]
        }
        if {[llength $same] % 2} {lappend odd [lindex $same end]}
    }
    for {set index 0} {$index + 1 < [llength $odd]} {incr index 2} {
        dict lappend pairs $enable [lrange $odd $index [expr {$index + 1}]]
    }
    if {[llength $odd] % 2} {lappend singles [lindex $odd end]}
}
set centre [lsearch -inline -index 5 $singles sense_on]
if {$centre eq ""} {set centre [lindex $singles 0]}
set singles [lsearch -all -inline -not -exact $singles $centre]
set single_pairs {}
for {set index 0} {$index < [llength $singles]} {incr index 2} {
    lappend single_pairs [lrange $singles $index [expr {$index + 1}]]
}

# Take pairs for each row from the pattern
proc take {enable count} {
    global pairs
    set taken [lrange [dict get $pairs $enable] 0 [expr {$count - 1}]]
    dict set pairs $enable [lrange [dict get $pairs $enable] $count end]
    return $taken
}
set row_pairs {}
foreach counts [concat [lreverse $row_pattern] [list $middle_pattern]] {
    set row {}
    dict for {enable count} $counts {dict set row $enable [take $enable $count]}
    lappend row_pairs $row
}
set middle [expr {[llength $row_pairs] - 1}]

# Fill the shortest rows with the remaining pairs, the middle row counting twice
proc pair_width {pair} {
    tcl::mathfunc::max {*}[lmap unit $pair {item_width [unit_pieces $unit]}]
}
proc row_width {row index} {
    global middle middle_extra
    set width [expr {$index == $middle ? $middle_extra / 2.0 : 0.0}]
    dict for {enable members} $row {
        foreach pair $members {set width [expr {$width + [pair_width $pair] + 0.62}]}
    }
    expr {$index == $middle ? 2.0 * $width : $width}
}
set middle_extra [expr {[item_width [unit_pieces $centre]] + 2.0 * [tcl::mathop::+ 0.0 {*}[lmap pair $single_pairs {expr {[pair_width $pair] + 0.62}}]]}]
set rest [dict create]
dict for {enable members} $pairs {
    if {[llength $members]} {dict set rest $enable [llength $members]}
}
foreach enable [spread $rest] {
    set pair [take $enable 1]
    set best 0
    set best_width 1e9
    for {set index 0} {$index < [llength $row_pairs]} {incr index} {
        set trial [lindex $row_pairs $index]
        dict lappend trial $enable {*}$pair
        set width [row_width $trial $index]
        if {$width < $best_width} {set best $index; set best_width $width}
    }
    set row [lindex $row_pairs $best]
    dict lappend row $enable {*}$pair
    lset row_pairs $best $row
}

# Array rows: every pair's second unit is the mirror image through the array
# centre of its first, so every group has its centroid there
set dummy [list dummy 2 2 1 vss vss vss 0 ""]
proc pair_items {row} {
    set counts [dict map {enable members} $row {llength $members}]
    set taken [dict map {enable members} $row {set members 0}]
    set first {}
    set second {}
    foreach enable [spread $counts] {
        set pair [lindex [dict get $row $enable] [dict get $taken $enable]]
        dict incr taken $enable
        set slot [pair_width $pair]
        lappend first [list $slot [unit_pieces [lindex $pair 0]]]
        lappend second [list $slot [mirror [unit_pieces [lindex $pair 1]]]]
    }
    return [list $first [lreverse $second]]
}
set upper {}
set lower {}
foreach row [lrange $row_pairs 0 end-1] {
    lassign [pair_items $row] first second
    lappend upper [concat [list [list 0 [list $dummy]]] $first [list [list 0 [list $dummy]]]]
    set lower [linsert $lower 0 [concat [list [list 0 [list $dummy]]] $second [list [list 0 [list $dummy]]]]]
}
lassign [pair_items [lindex $row_pairs $middle]] first second
foreach pair $single_pairs {
    set slot [pair_width $pair]
    lappend first [list $slot [unit_pieces [lindex $pair 0]]]
    set second [linsert $second 0 [list $slot [mirror [unit_pieces [lindex $pair 1]]]]]
}
set middle_row [concat [list [list 0 [list $dummy]]] $first [list [list 0 [unit_pieces $centre]]] $second [list [list 0 [list $dummy]]]]
set array_rows [concat $upper [list $middle_row] $lower]

# Rows are kind, full nets and segments; a segment is name, start and items
set rows {}
proc centred {name items} {
    return [list $name [expr {-[items_width $items] / 2.0}] $items]
}

# Latch devices of the outp side, mirrored for the outn side
proc outn_side {name} {string map {_np _nn _pp _pn outp outn _ds _dr} $name}
proc halves {name} {
    global device
    set fraction [expr {[lindex $device($name) 1] >= 0.84 ? 0.5 : 1.0}]
    set piece [device_piece $name $fraction]
    expr {$fraction < 1.0 ? [list [list $piece] [list $piece]] : [list [list $piece] {}]}
}
proc side_items {names} {
    set left [items [lmap name $names {list [device_piece $name]}]]
    set right [items [lmap name [lreverse $names] {mirror [list [device_piece [outn_side $name]]]}]]
    return [list $left $right]
}

# Caps are drawn as one device a side, since parallel fingers merge in LVS
proc merged {pattern} {
    global device used
    set width 0.0
    foreach name [lsort [array names device $pattern]] {
        set width [expr {$width + [lindex $device($name) 1]}]
        set used($name) 1
        set record $device($name)
    }
    lset record 1 $width
    lassign $record - - - drain gate source
    return [piece $record $drain $gate $source]
}

# Bottom rows: latch PMOS and precharge, then caps, latch NMOS and tail
set tail_names [lsort [array names device xtail*]]
if {[llength $tail_names] == 2} {
    set lower_name [lindex $tail_names [expr {[lindex $device([lindex $tail_names 0]) 5] eq "vss" ? 0 : 1}]]
    set upper_name [lsearch -inline -not $tail_names $lower_name]
    set tail_left [items [list [list [device_piece $lower_name 0.5]] [list [device_piece $upper_name 0.5]]]]
    set tail_items [concat $tail_left [items [list [mirror [list [device_piece $upper_name 0.5]]] [mirror [list [device_piece $lower_name 0.5]]]]]]
} else {
    set tail_items [items [list [list [device_piece xtail 0.5]] [mirror [list [device_piece xtail 0.5]]]]]
}
lassign [halves xreset_cs] reset_left reset_right
set reset_items [items [list $reset_left [mirror $reset_right]]]
set centre_half [expr {max([items_width $tail_items], [items_width $reset_items]) / 2.0 + $segment_gap}]

lassign [side_items {xreset_ds xreset_outp xlatch_pp}] p_left p_right
set p_start [expr {-$centre_half - [items_width $p_left]}]
set sense_up [items [list [list [device_piece xbase_sense_up]]]]
set ref_up [items [list [list [device_piece xbase_ref_up]]]]
lappend rows [list p {vstore clk vss} [list \
    [list base_up [expr {$p_start - $segment_gap - [items_width $sense_up]}] $sense_up] \
    [list latch_p $p_start $p_left] \
    [centred reset $reset_items] \
    [list latch_p_right $centre_half $p_right] \
    [list base_up [expr {-$p_start + $segment_gap}] $ref_up]]]

set n_left [items [list [list [merged xcap_ds*]] [list [device_piece xlatch_np]]]]
set n_right [items [list [mirror [list [device_piece xlatch_nn]]] [mirror [list [merged xcap_dr*]]]]]
lappend rows [list n {vss} [list \
    [list latch_n [expr {-$centre_half - [items_width $n_left]}] $n_left] \
    [centred tail $tail_items] \
    [list latch_n_right $centre_half $n_right]]]

foreach row $array_rows {
    lappend rows [list n {} [list [centred array $row]]]
}

# Line drivers, a segment for each bit, pull-downs below and pull-ups above
set bits {}
foreach name [lsort -dictionary [array names device]] {
    if {[regexp {^x((code|trim)[0-9]+)_} $name -> bit] && $bit ni $bits} {lappend bits $bit}
}
set driver_names [lmap name $device_order {expr {[info exists device($name)] ? $name : [continue]}}]
set driver_segments {n {} p {}}
set widths {}
foreach bit $bits {
    set bit_items {}
    foreach kind {n p} type {nfet pfet} {
        set names [lsearch -all -inline -glob $driver_names x${bit}_*]
        set names [lmap name $names {expr {[lindex $device($name) 0] eq $type ? $name : [continue]}}]
        dict set bit_items $kind [items [lmap name $names {list [device_piece $name]}]]
    }
    lappend widths [expr {max([items_width [dict get $bit_items n]], [items_width [dict get $bit_items p]])}]
    lappend driver_items $bit_items
}
# Keep the drivers off the middle, where the trunks of the drains and of clk run
set driver_gap [expr {$centre_half + 0.6 + $trunk_clearance + 0.8}]
set total [expr {[tcl::mathop::+ {*}$widths] + $segment_gap * [llength $widths]}]
set left_width 0.0
foreach width $widths {
    if {abs($total - 2.0 * ($left_width + $width + $segment_gap)) > abs($total - 2.0 * $left_width)} {break}
    set left_width [expr {$left_width + $width + $segment_gap}]
}
set x [expr {-$driver_gap - $left_width + $segment_gap}]
foreach bit $bits bit_items $driver_items width $widths {
    if {$x > -$driver_gap && $x < $driver_gap} {set x $driver_gap}
    foreach kind {n p} {dict lappend driver_segments $kind [list $bit $x [dict get $bit_items $kind]]}
    set x [expr {$x + $width + $segment_gap}]
}
lappend rows [list n {vss clk} [dict get $driver_segments n]]
lappend rows [list p {vstore clk} [dict get $driver_segments p]]

foreach name [array names device] {
    if {![info exists used($name)]} {error "no place for $name"}
}

# Terminals of a placed piece: mode, x, net and the y range of its contact
proc terminals {x base piece} {
    global pad
    lassign $piece type finger length count drain gate source flip
    set kind [expr {$type eq "pfet" ? "p" : "n"}]
    lassign $pad($kind) pad_low pad_high
    set width [piece_width $piece]
    set pitch [pitch $piece]
    set result {}
    for {set contact 0} {$contact <= $count} {incr contact} {
        set offset [expr {0.145 + $contact * $pitch}]
        lappend result [list sd [expr {$flip ? $x + $width - $offset : $x + $offset}] [expr {$contact % 2 ? $source : $drain}] $base]
    }
    if {$type eq "dummy"} {return $result}
    set bottom {}
    set top {}
    for {set index 0} {$index < $count} {incr index} {
        set offset [expr {0.145 + ($index + 0.5) * $pitch}]
        set gx [expr {$flip ? $x + $width - $offset : $x + $offset}]
        if {![short $piece]} {
            lappend result [list over $gx $gate [expr {$base - $pad_low}]]
        } elseif {[alternating $piece] && $index % 2} {
            lappend top $gx
        } else {
            lappend bottom $gx
        }
    }
    if {[short $piece]} {
        set riser [expr {[riser_side $piece] > 0 ? $x + $width + 0.30 : $x - 0.30}]
        lappend result [list riser $riser $gate $bottom $top]
    }
    return $result
}

# Place the rows from the bottom up, and give every net of a segment a track
drc off
snap internal
cellname rename (UNNAMED) haztrip_comparator
load haztrip_comparator
set placed_rows {}
set base 0.0
set previous_kind ""
set block_left 1e9
set block_right -1e9
foreach row $rows {
    lassign $row kind full segments
    if {$previous_kind ne ""} {
        set base [expr {$base - [lindex $tap($kind) 0] + ($previous_kind ne $kind ? $well_gap : 0.0)}]
    }
    set height 0.0
    set placed_segments {}
    foreach segment $segments {
        lassign $segment name start segment_items
        lassign [lay_out $segment_items $start] pieces end
        set tracks [dict create]
        set index 0
        foreach net $full {
            if {$net ne "-"} {dict set tracks $net $index}
            incr index
        }
        set order [expr {[info exists segment_order($name)] ? $segment_order($name) : {}}]
        # source and drain nets of the narrowest alternating fingers take the lowest tracks
        set limits [dict create]
        foreach entry $pieces {
            lassign $entry x piece
            if {[lindex $piece 0] eq "dummy"} {continue}
            set limit [expr {[alternating $piece] ? [lindex $piece 1] : 1e9}]
            foreach terminal [terminals $x $base $piece] {
                lassign $terminal mode tx net
                if {$mode ne "sd"} {continue}
                if {[string index $net 0] eq "@"} {set net @}
                dict set limits $net [expr {[dict exists $limits $net] ? min($limit, [dict get $limits $net]) : $limit}]
            }
        }
        set found [dict keys [lsort -real -stride 2 -index 1 $limits]]
        foreach entry $pieces {
            lassign $entry x piece
            set gate [lindex $piece 5]
            if {$gate ni $found && !($gate eq "vss" && $kind eq "n")} {lappend found $gate}
        }
        # segment nets fill the tracks that the full nets leave free
        set free [lmap net $full {expr {$net eq "-" ? [lsearch -all $full -] : [continue]}}]
        set free [lsort -unique -integer [concat {*}$free]]
        foreach net [concat $order $found] {
            if {$net ne "-" && ($net ni $found || [dict exists $tracks $net])} {continue}
            if {[llength $free]} {
                set free [lassign $free track]
            } else {
                set track $index
                incr index
            }
            if {$net ne "-"} {dict set tracks $net $track}
        }
        foreach entry $pieces {
            lassign $entry x piece
            lassign $piece type finger length count
            set top_pad [expr {[alternating $piece] ? [lindex $pad([expr {$type eq "pfet" ? "p" : "n"}]) 0] : 0.0}]
            set height [expr {max($height, $finger + $top_pad)}]
        }
        set height [expr {max($height, $stripe_first + $stripe_pitch * ($index - 1) + 0.16)}]
        if {$name eq "array" && $index > $array_tracks} {error "array row needs $index tracks: $tracks"}
        set block_left [expr {min($block_left, $start - ($kind eq "p" ? $segment_gap : 1.0))}]
        set block_right [expr {max($block_right, $end + 1.0)}]
        lappend placed_segments [list $name $start $end $pieces $tracks]
    }
    lappend placed_rows [list $kind $base $height $full $placed_segments]
    puts [format "comparator: row at %.2f um, %.2f um high, %d segments" $base $height [llength $placed_segments]]
    set base [expr {$base + $height + $level_gap}]
    set previous_kind $kind
}
set block_top [expr {$base - $level_gap}]
set ring_left [expr {$block_left - $ring_margin}]
set ring_right [expr {$block_right + $ring_margin}]
set first_kind [lindex $placed_rows 0 0]
set ring_bottom [expr {[lindex $tap($first_kind) 0] - ($first_kind eq "p" ? 0.4 : 0.0) - $ring_margin}]
set ring_top [expr {$block_top + ($previous_kind eq "p" ? 0.4 : 0.0) + $ring_margin}]

# Draw the generator cells
set instance_count 0
foreach row $placed_rows {
    lassign $row kind base height full segments
    foreach segment $segments {
        foreach entry [lindex $segment 3] {
            lassign $entry x piece
            lassign $piece type finger length count
            set generator sky130::sky130_fd_pr__[dict get {nfet nfet_01v8 lvt nfet_01v8_lvt pfet pfet_01v8 dummy nfet_01v8_lvt} $type]
            set options [list w $finger l $length nf $count guard 0 topc [expr {$type eq "dummy"}] botc [expr {$type ne "dummy"}]]
            # keep metal1 off the internal contacts but for one via at their foot
            lassign $piece - - - - drain - source
            if {[string index $source 0] eq "@"} {lappend options viasrc +1}
            if {[string index $drain 0] eq "@"} {lappend options viadrn +1}
            set aside [expr {$type eq "pfet" ? 0.18 : 0.0}]
            incr instance_count
            box values [iu [expr {$x - $aside}]] [iu [expr {$base - $below($type)}]] [iu [expr {$x - $aside}]] [iu [expr {$base - $below($type)}]]
            magic::gencell $generator device$instance_count {*}$options
            if {[lindex $piece 7]} {
                select cell device$instance_count
                sideways
            }
        }
    }
}
select clear

# Wire every terminal up to its track on metal1, and note the stripe reach
set spans [dict create]
set stripes [dict create]
proc reach {key x} {
    global spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}
proc track_y {base index} {
    global stripe_first stripe_pitch
    expr {$base + $stripe_first + $stripe_pitch * $index}
}

# Join input and switch of single-finger units on metal1, with no stripe,
# because wiring on the internal nodes of off units bends the trip curve.
set bars {}
foreach unit $units {
    lassign [unit_pieces $unit] input switch
    if {[lindex $input 3] == 1 && [lindex $switch 3] == 1} {lappend bars @[lindex $unit 0]}
}

set row_index 0
foreach row $placed_rows {
    lassign $row kind base height full segments
    lassign $pad($kind) pad_low pad_high
    set tap_y [expr {$base + [tcl::mathop::+ {*}$tap($kind)] / 2.0}]
    set segment_index 0
    foreach segment $segments {
        lassign $segment name start end pieces tracks
        foreach entry $pieces {
            lassign $entry x piece
            lassign $piece type finger length count
            if {$type eq "dummy"} {
                # tie the whole dummy to the tap below
                set x0 [expr {$x + 0.015}]
                set x1 [expr {$x + [piece_width $piece] - 0.015}]
                rect metal1 $x0 $base $x1 [expr {$base + $finger + 0.39}]
                foreach cx [list [expr {$x0 + 0.13}] [expr {$x1 - 0.13}]] {
                    rect metal1 [expr {$cx - 0.13}] [expr {$tap_y - 0.145}] [expr {$cx + 0.13}] $base
                    mcon_at $cx $tap_y
                }
                continue
            }
            foreach terminal [terminals $x $base $piece] {
                lassign $terminal mode tx net low
                if {$net eq "vss" && $kind eq "n" && $mode ne "sd" && ![dict exists $tracks vss]} {
                    set track -1
                    set y $tap_y
                } else {
                    set track [dict get $tracks [expr {[string index $net 0] eq "@" ? "@" : $net}]]
                    set y [track_y $base $track]
                }
                set key [expr {$net in $full ? "$row_index/-/$net" : "$row_index/$segment_index/$net"}]
                switch $mode {
                    sd - over {
                        if {$mode eq "sd" && [alternating $piece] && $y + 0.16 > $base + $finger + 0.02} {
                            error "track of $net above the fingers in $name"
                        }
                        rect metal1 [expr {$tx - 0.13}] [expr {min($low, $y - 0.16)}] [expr {$tx + 0.13}] [expr {max($low + 0.23, $y + 0.16)}]
                    }
                    riser {
                        lassign $terminal - - - bottom top
                        set ends [concat $bottom $tx]
                        rect metal1 [expr {[tcl::mathfunc::min {*}$ends] - 0.145}] [expr {$base - $pad_low}] \
                            [expr {[tcl::mathfunc::max {*}$ends] + 0.145}] [expr {$base - $pad_high}]
                        set riser_top [expr {max($y + 0.16, $base - $pad_high)}]
                        if {[llength $top]} {
                            set ends [concat $top $tx]
                            set top_low [expr {$base + $finger + $pad_high}]
                            rect metal1 [expr {[tcl::mathfunc::min {*}$ends] - 0.145}] $top_low \
                                [expr {[tcl::mathfunc::max {*}$ends] + 0.145}] [expr {$base + $finger + $pad_low}]
                            set riser_top [expr {max($riser_top, $base + $finger + $pad_low)}]
                        }
                        rect metal1 [expr {$tx - 0.13}] [expr {min($y - 0.16, $base - $pad_low)}] [expr {$tx + 0.13}] $riser_top
                    }
                }
                if {$track < 0} {
                    mcon_at $tx $tap_y
                } elseif {$net in $bars} {
                    reach $key $tx
                    dict set stripes $key [list $y $start $end]
                } else {
                    via1_at $tx $y
                    reach $key $tx
                    dict set stripes $key [expr {$name eq "array" ? [list $y -1e9 1e9] : [list $y $start $end]}]
                }
            }
        }
        # tie the n-tap under every segment of a p row to vstore
        if {$kind eq "p"} {
            set tx [expr {$start - $segment_gap / 2.0}]
            set y [track_y $base [dict get $tracks vstore]]
            rect metal1 [expr {$tx - 0.13}] [expr {$tap_y - 0.145}] [expr {$tx + 0.13}] [expr {$y + 0.16}]
            mcon_at $tx $tap_y
            via1_at $tx $y
            reach "$row_index/-/vstore" $tx
        }
        incr segment_index
    }
    foreach net [lsearch -all -inline -not $full -] {
        set y [track_y $base [lsearch $full $net]]
        dict set stripes "$row_index/-/$net" [list $y -1e9 1e9]
        if {$net eq "vss"} {reach "$row_index/-/vss" 0.0}
    }
    incr row_index
}

# Trunks on metal3. The drains, the latch outputs, clk, the common source and
# the input gates sit at mirrored places by the centre, the outputs two trunks
# each, one on either side of the latch. Switching nets keep their distance
# from the drains, the outputs and clk.
set side [expr {$centre_half + 0.6}]
set sensitive {ds dr outp outn clk}
set quiet {veh vstore sense_on ref_on cs}
array set trunk_at [list ds [expr {-$side}] dr $side clk 0.0 \
    veh [list [expr {1.5 - $side}] [expr {$side - 1.5}]] vstore [list [expr {-$side - 1.0}] [expr {$side + 1.0}]] \
    outp [list [expr {-$side - 2.0}] [expr {$side + 2.7}]] \
    outn [list [expr {$side + 2.0}] [expr {-$side - 2.7}]] \
    cs [list -$trunk_pitch $trunk_pitch]]
set trunks {}
proc connect {net x} {
    global stripes
    set members {}
    dict for {key stripe} $stripes {
        lassign [split $key /] row segment stripe_net
        lassign $stripe y low high
        if {$stripe_net eq $net && $x > $low + 0.4 && $x < $high - 0.4} {lappend members $key}
    }
    return $members
}
proc stripe_ys {members} {lmap key $members {lindex [dict get $::stripes $key] 0}}
proc clear {net x members} {
    global trunks trunk_pitch trunk_clearance sensitive quiet
    set ys [stripe_ys $members]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    foreach trunk $trunks {
        lassign $trunk other_net other other_low other_high
        set distance $trunk_pitch
        if {($net in $sensitive) != ($other_net in $sensitive) && $net ni $quiet && $other_net ni $quiet} {
            set distance $trunk_clearance
        }
        if {$other_low < $high + 1.0 && $other_high > $low - 1.0 && abs($other - $x) < $distance - 1e-6} {return 0}
    }
    return 1
}
proc add_trunk {net x members} {
    global trunks
    set ys [stripe_ys $members]
    lappend trunks [list $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $members]
    foreach key $members {reach $key $x}
}
foreach net [array names trunk_at] {
    foreach x $trunk_at($net) {
        set members [connect $net $x]
        if {![clear $net $x $members]} {error "the $net trunk at $x meets another"}
        add_trunk $net $x $members
    }
}

# Other nets on more than one row, or ports, get one trunk each, placed on the
# nearest free track from the middle of the segments they must reach, the
# narrowest reach first
set ports {vstore vss veh clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 outp outn}
set nets [lsort -unique [lmap key [dict keys $stripes] {lindex [split $key /] 2}]]
set requests {}
foreach net $nets {
    if {[info exists trunk_at($net)] || $net eq "vss" || [string index $net 0] eq "@"} {continue}
    set keys [dict keys $stripes "*/$net"]
    if {[llength $keys] < 2 && $net ni $ports} {continue}
    set low $block_left
    set high $block_right
    foreach key $keys {
        lassign [dict get $stripes $key] y start end
        set low [expr {max($low, $start + 0.5)}]
        set high [expr {min($high, $end - 0.5)}]
    }
    lappend requests [list [expr {$high - $low}] $net $low $high $keys]
}
foreach request [lsort -real -index 0 $requests] {
    lassign $request - net low high keys
    set middle_x [expr {round(($low + $high) / 2.0 / 0.05) * 0.05}]
    set chosen ""
    for {set step 0} {$chosen eq "" && $step < 400} {incr step} {
        set x [expr {$middle_x + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $trunk_pitch}]
        if {$x >= $low && $x <= $high && [clear $net $x $keys]} {set chosen $x}
    }
    if {$chosen eq ""} {error "no room for the $net trunk in $low to $high: [lsearch -all -inline -index 0 -not $trunks @]"}
    add_trunk $net $chosen [connect $net $chosen]
}
set joined [concat {*}[lmap trunk $trunks {lindex $trunk 4}]]
foreach key [dict keys $stripes] {
    set net [lindex [split $key /] 2]
    if {$net eq "vss" || [string index $net 0] eq "@" || $key in $joined} {continue}
    if {[llength [dict keys $stripes "*/$net"]] > 1 || $net in $ports} {error "the $net stripe $key reaches no trunk"}
}

# Match the drain and input gate stripes of every array row about the centre
dict for {key span} $spans {
    lassign [split $key /] row segment net
    if {[lindex $placed_rows $row 4 0 0] ne "array" || $net ni {ds dr veh vstore}} {continue}
    set partner "$row/$segment/[dict get {ds dr dr ds veh vstore vstore veh} $net]"
    set extent [tcl::mathfunc::max {*}[lmap x [concat $span [dict get $spans $partner]] {expr {abs($x)}}]]
    dict set spans $key [list [expr {-$extent}] $extent]
}

# Draw stripes on metal2, and vss on to the ring
dict for {key span} $spans {
    lassign [split $key /] row segment net
    lassign [dict get $stripes $key] y
    lassign $span low high
    if {$net eq "vss"} {
        set low $ring_left
        set high $ring_right
        via1_at $ring_left $y
        via1_at $ring_right $y
    }
    if {$net in $bars} {
        rect metal1 [expr {$low - 0.13}] [expr {$y - 0.16}] [expr {$high + 0.13}] [expr {$y + 0.16}]
        continue
    }
    rect metal2 [expr {$low - 0.2}] [expr {$y - 0.13}] [expr {$high + 0.2}] [expr {$y + 0.13}]
}

foreach trunk $trunks {
    lassign $trunk net x low high members
    rect metal3 [expr {$x - 0.17}] [expr {$low - 0.17}] [expr {$x + 0.17}] [expr {$high + 0.17}]
    foreach y [stripe_ys $members] {via2_at $x $y}
}

# Join the two trunks of each latch output on metal4 between the bottom rows,
# where the metal3 below is the same on both sides
set strap_y [expr {([lindex $placed_rows 0 1] + [lindex $placed_rows 0 2] + [lindex $placed_rows 1 1] - 1.01) / 2.0}]
foreach net {outp outn} offset {-0.4 0.4} {
    lassign $trunk_at($net) x1 x2
    rect metal4 [expr {$x1 - 0.2}] [expr {$strap_y + $offset - 0.2}] [expr {$x2 + 0.2}] [expr {$strap_y + $offset + 0.2}]
    via3_at $x1 [expr {$strap_y + $offset}]
    via3_at $x2 [expr {$strap_y + $offset}]
}

# Taps under every row, and wells over the p rows
foreach row $placed_rows {
    lassign $row kind base height full segments
    lassign $tap($kind) tap_bottom tap_top
    set first [expr {[lindex $segments 0 1] - $segment_gap / 2.0 - 0.3}]
    set last [expr {[lindex $segments end 2] + 0.6}]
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
set sides [list $ring_left $ring_bottom $ring_right $ring_bottom  $ring_left $ring_top $ring_right $ring_top \
    $ring_left $ring_bottom $ring_left $ring_top  $ring_right $ring_bottom $ring_right $ring_top]
foreach {x1 y1 x2 y2} $sides {
    rect psd [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect psc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect locali [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    rect metal1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# Label the ports
set port_index 0
foreach net $ports {
    if {$net eq "vss"} {
        set x [expr {($ring_left + $ring_right) / 2.0}]
        box values [iu [expr {$x - 0.2}]] [iu [expr {$ring_bottom - 0.2}]] [iu [expr {$x + 0.2}]] [iu [expr {$ring_bottom + 0.2}]]
        label vss c metal1
    } else {
        lassign [lsearch -inline -index 0 $trunks $net] - x low high
        box values [iu [expr {$x - 0.15}]] [iu [expr {$high - 0.15}]] [iu [expr {$x + 0.15}]] [iu [expr {$high + 0.15}]]
        label $net c metal3
    }
    port make [incr port_index]
}

# Report the gate centroid of every group against the array centre
set array_indices [lsearch -all -index {4 0 0} $placed_rows array]
set centre_y [expr {([lindex $placed_rows [lindex $array_indices 0] 1] + [lindex $placed_rows [lindex $array_indices end] 1]) / 2.0}]
set moments [dict create]
foreach row_index $array_indices {
    lassign [lindex $placed_rows $row_index] kind base
    foreach entry [lindex $placed_rows $row_index 4 0 3] {
        lassign $entry x piece
        lassign $piece type finger length count drain gate source flip group
        if {$group eq ""} {continue}
        set weight [expr {$finger * $count}]
        lassign [expr {[dict exists $moments $group] ? [dict get $moments $group] : {0 0 0}}] sum_w sum_x sum_y
        dict set moments $group [list [expr {$sum_w + $weight}] [expr {$sum_x + $weight * ($x + [piece_width $piece] / 2.0)}] \
            [expr {$sum_y + $weight * ($base - $centre_y)}]]
    }
}
foreach group [lsort [dict keys $moments]] {
    lassign [dict get $moments $group] sum_w sum_x sum_y
    puts [format "comparator: gate centroid of %-12s %7.2f um wide, %6.2f um, %6.2f um from the array centre" \
        $group $sum_w [expr {$sum_x / $sum_w}] [expr {$sum_y / $sum_w}]]
}

# Report and write
set width [expr {$ring_right - $ring_left + 0.41}]
set height [expr {$ring_top - $ring_bottom + 0.41}]
puts "comparator: [llength $array_rows] array rows, $instance_count generator cells, [llength $trunks] trunks"
puts [format "comparator: %.1f um x %.1f um, area %.0f um2" $width $height [expr {$width * $height}]]
select top cell
file mkdir build/layout
gds write build/layout/haztrip_comparator.gds
quit -noprompt
