# dubhe-tank bias block layout

# device sizes, as in cells/bias.spice
set unit_w 8
set unit_l 1
set cascode_w 8
set cascode_l 0.5
set diode_w 8
set diode_l 1
set buffer_diode_w 5
set buffer_diode_l 0.5
set replica_w 4
set replica_l 0.13
set replica_nf 2
set switch_w 2
set switch_l 0.13
set inverter_nmos_w 0.5
set inverter_pmos_w 1
# Every rppd is 1 um wide. XRS1 and XRS3 (2 um in the schematic) are each two segments
# in parallel, which LVS merges.
set resistor_w 1
set degeneration_l 5
set replica_degeneration_l 2
set reference_l 17
set filter_l 8
set replica_resistor_l 9
set tail_cap_side 20
set buffer_cap_side 14

# Common-centroid plan of the mirror row, left half; the right half is its mirror image.
# Every finger is its own diffusion, because each unit has its own source resistor, so
# no two neighbouring fingers share a net.
set mirror_half {xm31 xm11 xmr1 xm11 xm31 xm21 xm31 xm11 xmr1 xm11 xm31 xm21 xm31 xm11 xmr1 xm11 xm31 xm21}
set cascode_half {xmr2 xm22 xmr2 xm22 xmr2 xm22}
set mirror_dummies 2
set cascode_dummies 2
set diode_dummies 2

# source resistors from left to right, dummies at both ends
set resistor_row {dummy xrs3 xrs1 xrsr xrs2 xrs1 xrs3 dummy}

# wiring sizes in um
set finger_gap 0.22
set track_pitch 0.6
set strap 0.36
set resistor_pitch 1.75
set tie 0.36

# Start from an empty top cell, because load would read the last run's bias.mag
drc off
if {[file exists bias.mag]} {file delete bias.mag}
load bias
units microns
snap internal

# Define the drawing helpers
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc vline {layer x y1 y2 {width 0.26}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hline {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# Paint a 0.2 um via area for each layer in vias, centred on x y
proc cut {x y vias} {
    foreach layer $vias {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Paint metals bottom to top over a box, with a via area 0.05 inside it between each
# pair. A 0.3 um pad then keeps a 0.2 um via area, the least that Magic cuts a via in.
proc stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# Paint a via stack of the minimum pad area centred on x y, long side across or along
proc pillar {bottom top x y {along 0}} {
    set half_x [expr {$along ? 0.15 : 0.26}]
    set half_y [expr {$along ? 0.26 : 0.15}]
    stack $bottom $top [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Paint a substrate tie or an n-well tap: diffusion with contacts under Metal1
proc ptie {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc ntie {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# Place a generated device with its origin on x y, return the cell definition
proc device {type name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    copy_of $def $name $x $y
    return $def
}

proc copy_of {def name x y {turn 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $def $turn child 0 0
    identify $name
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

set fet_options {guard 0 viasrc 0 viadrn 0 viagate 0}

# Stripe i and gate i of a generated device of nf fingers centred on x
proc stripe {x nf l i} {return [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]}
proc gate {x nf l i} {return [expr {$x + ($i + 0.5 - $nf / 2.0) * ($l + 0.38)}]}

# Place a diode with dummies on both sides in one diffusion, gate contacts on top.
# Stripes left of the diode are vss, the rest are its drain, and the dummies on the
# drain side have their gates on the drain too, so all their terminals meet and LVS
# drops them. Return the lower and upper edges of the gate straps.
proc diode {name x y w l dummies} {
    set nf [expr {2 * $dummies + 1}]
    device sg13_lv_nmos $name $x $y w $w l $l nf $nf topc 1 botc 0 {*}$::fet_options
    set top [expr {$y + $w / 2.0 - 0.095}]
    set contact [expr {$top + 0.14}]
    set high [expr {$contact + $::strap}]
    set half [expr {$l / 2.0 - 0.02}]
    rect m1 [expr {[stripe $x $nf $l 0] - 0.13}] $contact [expr {[gate $x $nf $l [expr {$dummies - 1}]] + $half}] $high
    rect m1 [expr {[gate $x $nf $l $dummies] - $half}] $contact [expr {[stripe $x $nf $l $nf] + 0.13}] $high
    for {set i 0} {$i <= $nf} {incr i} {
        set stripe_x [stripe $x $nf $l $i]
        if {$i < $dummies || $i > $dummies} {
            vline m1 $stripe_x [expr {$top - 0.2}] [expr {$contact + 0.05}]
        }
    }
    return [list $contact $high]
}

# Paint a resistor head pad, with a via to Metal2 unless via is 0
proc head {x y {via 1}} {
    rect m1 [expr {$x - 0.48}] [expr {$y - 0.16}] [expr {$x + 0.48}] [expr {$y + 0.16}]
    if {$via} {
        rect m2 [expr {$x - 0.48}] [expr {$y - 0.15}] [expr {$x + 0.48}] [expr {$y + 0.15}]
        rect via1 [expr {$x - 0.38}] [expr {$y - 0.1}] [expr {$x + 0.38}] [expr {$y + 0.1}]
    }
}

# Place a vertical rppd with its top head at y, return the bottom head
proc resistor {name x top length} {
    set y [expr {$top - $length / 2.0 - 0.28}]
    device rppd $name $x $y w $::resistor_w l $length bar 0 guard 0 vias 0
    return [expr {$top - $length - 0.56}]
}

# Place a tail switch with its diffusion bottom at y, return the diffusion top
proc tail_switch {name x bottom} {
    set y [expr {$bottom + $::switch_w / 2.0 + 0.095}]
    device sg13_lv_nmos $name $x $y w $::switch_w l $::switch_l nf 1 topc 1 botc 0 {*}$::fet_options
    return [expr {$bottom + $::switch_w}]
}

# Set the mirror row grid. With the gate contact on top only, the generator centres the
# diffusion 0.095 um below the device origin.
set mirror_fingers [concat $mirror_half [lreverse $mirror_half]]
set mirror_count [expr {[llength $mirror_fingers] + 2 * $mirror_dummies}]
set mirror_pitch [expr {$unit_l + 0.68 + $finger_gap}]
set mirror_side [expr {$unit_l / 2.0 + 0.19}]
set mirror_top [expr {$unit_w / 2.0 - 0.095}]
set mirror_bottom [expr {-$unit_w / 2.0 - 0.095}]
set centre [expr {($mirror_count - 1) * $mirror_pitch / 2.0}]
proc mirror_x {index} {return [expr {$index * $::mirror_pitch}]}

# Set the heights above the mirror row: gate strap, n-well tap, source tracks
set contact_low [expr {$mirror_top + 0.14}]
set gate_high [expr {$contact_low + $strap}]
set rail_low [expr {$gate_high + 0.245}]
set rail_high [expr {$rail_low + $tie}]
set mirror_well_top [expr {$rail_high + 0.3}]
set mirror_well_bottom [expr {$mirror_bottom - 0.51}]
set source_nets {sr s1 s2 s3}
set index 0
foreach net $source_nets {
    set track_y($net) [expr {$rail_high + 0.6 + $index * $track_pitch}]
    incr index
}

# Set the drain tracks below the mirror row, then the cascode's own tracks
set index 0
foreach net {vgate ntail mr m2} {
    set track_y($net) [expr {$mirror_bottom - 0.9 - $index * $track_pitch}]
    incr index
}
foreach net {mr m2 nref nbuf} {
    set cascode_y($net) [expr {$mirror_bottom - 0.9 - $index * $track_pitch}]
    incr index
}

# Nets of each mirror and cascode unit: source, drain
array set unit_nets {
    xmr1 {sr mr} xm11 {s1 ntail} xm21 {s2 m2} xm31 {s3 vgate}
    xmr2 {mr nref} xm22 {m2 nbuf}
}

# Place the mirror row, one finger per diffusion
set mirror_def ""
for {set index 0} {$index < $mirror_count} {incr index} {
    set x [mirror_x $index]
    if {$mirror_def eq ""} {
        set mirror_def [device sg13_lv_pmos mirror$index $x 0 w $unit_w l $unit_l nf 1 \
            topc 1 botc 0 {*}$fet_options]
    } else {
        copy_of $mirror_def mirror$index $x 0
    }
}
set first_active [mirror_x $mirror_dummies]
set last_active [mirror_x [expr {$mirror_count - $mirror_dummies - 1}]]
set mirror_left [expr {[mirror_x 0] - $mirror_side - 0.15}]
set mirror_right [expr {[mirror_x [expr {$mirror_count - 1}]] + $mirror_side + 0.15}]

# Draw the mirror's n-well, its tap rail (vdd) and the gate strap (nref)
rect nwell [expr {$mirror_left - 0.5}] $mirror_well_bottom [expr {$mirror_right + 0.5}] $mirror_well_top
ntie [expr {$mirror_left - 0.15}] $rail_low [expr {$mirror_right + 0.15}] $rail_high
rect m1 [expr {$first_active - $unit_l / 2.0 + 0.02}] $contact_low \
    [expr {$last_active + $unit_l / 2.0 - 0.02}] $gate_high

# Tie the dummies' gates and both stripes up to the rail
foreach {first last} [list 0 [expr {$mirror_dummies - 1}] \
        [expr {$mirror_count - $mirror_dummies}] [expr {$mirror_count - 1}]] {
    rect m1 [expr {[mirror_x $first] - $mirror_side - 0.13}] [expr {$mirror_top - 0.2}] \
        [expr {[mirror_x $last] + $mirror_side + 0.13}] $rail_low
}

# Join each active finger: source up on Metal2 to its Metal3 track, drain down on Metal1
# to its Metal2 track. The right half has its sources on the right, as a mirror image.
set index $mirror_dummies
set position 0
foreach unit $mirror_fingers {
    lassign $unit_nets($unit) source drain
    set side [expr {$position < [llength $mirror_half] ? -1 : 1}]
    set x [mirror_x $index]
    set source_x [expr {$x + $side * $mirror_side}]
    set drain_x [expr {$x - $side * $mirror_side}]
    set y $track_y($source)
    vline via1 $source_x 0.0 [expr {$mirror_top - 0.2}] 0.2
    vline m2 $source_x -0.05 [expr {$y + 0.15}]
    cut $source_x $y via2
    set y $track_y($drain)
    vline m1 $drain_x [expr {$y - 0.15}] [expr {$mirror_bottom + 0.1}]
    cut $drain_x $y via1
    incr index
    incr position
}
foreach net $source_nets {
    hline m3 $track_y($net) [expr {$first_active - 1.0}] [expr {$last_active + 1.0}]
}
foreach net {vgate ntail mr m2} {
    hline m2 $track_y($net) [expr {$first_active - 1.0}] [expr {$last_active + 1.0}]
}

# Set the cascode row, centred under the mirror, gate contacts below
set cascode_fingers [concat $cascode_half [lreverse $cascode_half]]
set cascode_count [expr {[llength $cascode_fingers] + 2 * $cascode_dummies}]
set cascode_pitch [expr {$cascode_l + 0.68 + $finger_gap}]
set cascode_side [expr {$cascode_l / 2.0 + 0.19}]
set cascode_origin [expr {$cascode_y(nbuf) - 0.15 - 0.3 - $cascode_w / 2.0 - 0.405}]
set cascode_top [expr {$cascode_origin + $cascode_w / 2.0 + 0.095}]
set cascode_bottom [expr {$cascode_origin - $cascode_w / 2.0 + 0.095}]
proc cascode_x {index} {
    return [expr {$::centre + ($index - ($::cascode_count - 1) / 2.0) * $::cascode_pitch}]
}
set cascode_def ""
for {set index 0} {$index < $cascode_count} {incr index} {
    set x [cascode_x $index]
    if {$cascode_def eq ""} {
        set cascode_def [device sg13_lv_pmos cascode$index $x $cascode_origin w $cascode_w \
            l $cascode_l nf 1 topc 0 botc 1 {*}$fet_options]
    } else {
        copy_of $cascode_def cascode$index $x $cascode_origin
    }
}
set cascode_first [cascode_x $cascode_dummies]
set cascode_last [cascode_x [expr {$cascode_count - $cascode_dummies - 1}]]
set cascode_left [expr {[cascode_x 0] - $cascode_side - 0.15}]
set cascode_right [expr {[cascode_x [expr {$cascode_count - 1}]] + $cascode_side + 0.15}]

# Draw the cascode's n-well, its tap rail (vdd) and gate strap (iref)
set cascode_contact [expr {$cascode_bottom - 0.14}]
set cascode_gate_low [expr {$cascode_contact - $strap}]
set cascode_rail_high [expr {$cascode_gate_low - 0.245}]
set cascode_rail_low [expr {$cascode_rail_high - $tie}]
set cascode_well_bottom [expr {$cascode_rail_low - 0.3}]
set cascode_well_top [expr {$cascode_top + 0.51}]
rect nwell [expr {$cascode_left - 0.5}] $cascode_well_bottom [expr {$cascode_right + 0.5}] $cascode_well_top
ntie [expr {$cascode_left - 0.15}] $cascode_rail_low [expr {$cascode_right + 0.15}] $cascode_rail_high
rect m1 [expr {$cascode_first - $cascode_l / 2.0 + 0.02}] $cascode_gate_low \
    [expr {$cascode_last + $cascode_l / 2.0 - 0.02}] $cascode_contact
foreach {first last} [list 0 [expr {$cascode_dummies - 1}] \
        [expr {$cascode_count - $cascode_dummies}] [expr {$cascode_count - 1}]] {
    rect m1 [expr {[cascode_x $first] - $cascode_side - 0.13}] $cascode_rail_high \
        [expr {[cascode_x $last] + $cascode_side + 0.13}] [expr {$cascode_bottom + 0.2}]
}

# Join each cascode finger's source and drain up on Metal1 to its Metal2 track
set index $cascode_dummies
set position 0
foreach unit $cascode_fingers {
    lassign $unit_nets($unit) source drain
    set side [expr {$position < [llength $cascode_half] ? -1 : 1}]
    set x [cascode_x $index]
    foreach net [list $source $drain] stripe [list [expr {$x + $side * $cascode_side}] \
            [expr {$x - $side * $cascode_side}]] {
        vline m1 $stripe [expr {$cascode_top - 0.1}] [expr {$cascode_y($net) + 0.15}]
        cut $stripe $cascode_y($net) via1
    }
    incr index
    incr position
}

# Join the mirror's mr and m2 tracks to the cascode's on Metal3, west of the cascode
set mr_link [expr {$cascode_left - 1.0}]
set m2_link [expr {$cascode_left - 1.7}]
set cascode_east [expr {$cascode_right + 0.3}]
hline m2 $cascode_y(mr) [expr {$mr_link - 0.15}] $cascode_east
hline m2 $cascode_y(m2) [expr {$m2_link - 0.15}] $cascode_east
hline m2 $cascode_y(nref) [expr {$cascode_left - 0.3}] $cascode_east
hline m2 $cascode_y(nbuf) [expr {$cascode_left - 0.3}] $cascode_east
foreach net {mr m2} x [list $mr_link $m2_link] {
    vline m3 $x [expr {$cascode_y($net) - 0.15}] [expr {$track_y($net) + 0.15}] 0.3
    cut $x $track_y($net) via2
    cut $x $cascode_y($net) via2
}

# Lift nref from the cascode's drain track to the mirror's gate strap in the middle of
# the row, between the two drains that face each other there
set gate_y [expr {($contact_low + $gate_high) / 2.0}]
vline m3 $centre [expr {$cascode_y(nref) - 0.15}] [expr {$gate_y + 0.15}] 0.3
pillar 1 3 $centre $gate_y
cut $centre $cascode_y(nref) via2

# Drop vdd from the mirror's tap rail to the cascode's on Metal3 beside it
set vdd_x [expr {$centre + 0.85}]
set rail_y [expr {($rail_low + $rail_high) / 2.0}]
set cascode_rail_y [expr {($cascode_rail_low + $cascode_rail_high) / 2.0}]
vline m3 $vdd_x [expr {$cascode_rail_y - 0.15}] [expr {$rail_y + 0.15}] 0.3
pillar 1 3 $vdd_x $rail_y
pillar 1 3 $vdd_x $cascode_rail_y

# Place the source resistors above the source tracks, bottom heads in one line
set head_low [expr {$track_y(s3) + 0.8}]
set resistor_count [llength $resistor_row]
set resistor_defs [dict create]
set index 0
foreach name $resistor_row {
    set length [expr {$name eq "xrs3" ? $replica_degeneration_l : $degeneration_l}]
    set x [expr {$centre + ($index - ($resistor_count - 1) / 2.0) * $resistor_pitch}]
    set y [expr {$head_low + $length / 2.0 + 0.28}]
    if {[dict exists $resistor_defs $length]} {
        copy_of [dict get $resistor_defs $length] ${name}_$index $x $y
    } else {
        dict set resistor_defs $length [device rppd ${name}_$index $x $y \
            w $resistor_w l $length bar 0 guard 0 vias 0]
    }
    lappend resistor_x $x
    lappend resistor_top [expr {$y + $length / 2.0 + 0.28}]
    incr index
}
set head_high [expr {$head_low + $degeneration_l + 0.56}]
set resistor_west [expr {[lindex $resistor_x 0] - 1.2}]
set resistor_east [expr {[lindex $resistor_x end] + 1.2}]

# Join the top heads to a vdd rail and run it down both sides to the mirror's tap rail
set top_rail [expr {$head_high + 0.34}]
rect m1 [expr {$resistor_west - 0.2}] [expr {$head_high - 0.16}] [expr {$resistor_east + 0.2}] $top_rail
foreach x [list $resistor_west $resistor_east] {
    rect m1 [expr {$x - 0.2}] $rail_low [expr {$x + 0.2}] $top_rail
}

# Take each bottom head down to its source track on Metal4, and tie the dummies' bottom
# heads to the vdd side rails
foreach name $resistor_row x $resistor_x top $resistor_top {
    head $x $head_low 0
    head $x $top 0
    if {$top < $head_high} {
        rect m1 [expr {$x - 0.2}] $top [expr {$x + 0.2}] $head_high
    }
    if {$name eq "dummy"} {
        set west [expr {$x < $centre ? $resistor_west - 0.2 : $x}]
        set east [expr {$x < $centre ? $x : $resistor_east + 0.2}]
        rect m1 $west [expr {$head_low - 0.16}] $east [expr {$head_low + 0.16}]
        continue
    }
    set net [dict get {xrsr sr xrs1 s1 xrs2 s2 xrs3 s3} $name]
    stack 1 4 [expr {$x - 0.48}] [expr {$head_low - 0.15}] [expr {$x + 0.48}] [expr {$head_low + 0.15}]
    vline m4 $x [expr {$track_y($net) - 0.15}] $head_low 0.3
    cut $x $track_y($net) via3
}

# Place the filter capacitors in the top corners, bottom plates on vss
set cap_low [expr {$track_y(s3) + 0.8}]
set tail_plate [expr {$tail_cap_side + 1.2}]
set buffer_plate [expr {$buffer_cap_side + 1.2}]
set tail_cap_west [expr {[mirror_x 0] + 1.6}]
set buffer_cap_east [expr {[mirror_x [expr {$mirror_count - 1}]] - 1.6}]
device cap_cmim xctl [expr {$tail_cap_west + $tail_plate / 2.0}] [expr {$cap_low + $tail_plate / 2.0}] \
    w $tail_cap_side l $tail_cap_side
device cap_cmim xcbl [expr {$buffer_cap_east - $buffer_plate / 2.0}] [expr {$cap_low + $buffer_plate / 2.0}] \
    w $buffer_cap_side l $buffer_cap_side

# Set the heights of the NMOS regions below the mirror's drain tracks
set region_top [expr {$track_y(m2) - 0.9}]
set tie_low [expr {$region_top - 9.4}]
set tie_high [expr {$tie_low + $tie}]
set bottom_rail_high [expr {$cascode_well_bottom - 2.8}]
set bottom_rail_low [expr {$bottom_rail_high - $tie}]
set enb_y [expr {$bottom_rail_high + 0.55}]
set reference_y [expr {$cascode_well_bottom - 1.25}]

# West region: core tail diode and its filter, the tail switch, the gate replica
set diode_x 5.0
set diode_y [expr {$region_top - $diode_w / 2.0 - 0.54}]
lassign [diode xmtd $diode_x $diode_y $diode_w $diode_l $diode_dummies] contact high
set diode_nf [expr {2 * $diode_dummies + 1}]
set diode_bottom [expr {$diode_y - $diode_w / 2.0 - 0.095}]
set strap_y [expr {($contact + $high) / 2.0}]
set diode_east [expr {[stripe $diode_x $diode_nf $diode_l $diode_nf] + 0.13}]
ptie [expr {$diode_x - 4.0}] $tie_low [expr {$diode_x + 3.9}] $tie_high
for {set i 0} {$i <= $diode_dummies} {incr i} {
    vline m1 [stripe $diode_x $diode_nf $diode_l $i] $tie_low [expr {$diode_bottom + 0.1}]
}

# Lift ntail from its drain track to the diode strap, and run the strap to XRTL
set ntail_x [expr {$diode_x + 1.5}]
vline m3 $ntail_x [expr {$strap_y - 0.15}] [expr {$track_y(ntail) + 0.15}] 0.3
cut $ntail_x $track_y(ntail) via2
pillar 1 3 $ntail_x $strap_y
set xrtl_x [expr {$diode_x + 5.0}]
rect m1 $diode_east $contact [expr {$xrtl_x + 0.48}] $high
set vtail_y [resistor xrtl $xrtl_x $strap_y $filter_l]
head $xrtl_x $strap_y 0
head $xrtl_x $vtail_y

# Place XMOT, its drain on XRTL's lower head (vtail)
set switch_x [expr {$xrtl_x + 2.0}]
set switch_bottom [expr {$vtail_y + 1.035}]
set switch_top [tail_switch xmot $switch_x $switch_bottom]
set xmot_x $switch_x
rect m1 [expr {$xrtl_x + 0.48}] [expr {$vtail_y - 0.16}] [expr {$switch_x - 0.125}] [expr {$vtail_y + 0.16}]
vline m1 [expr {$switch_x - 0.255}] [expr {$vtail_y - 0.16}] [expr {$switch_bottom + 0.1}]
vline m1 [expr {$switch_x + 0.255}] $tie_low [expr {$switch_bottom + 0.1}]

# Lift the gate pad 0.3 um above the diffusion, because centred on the gate contact its
# Metal1 would come 0.14 um from the stripe ends (M1.b)
pillar 1 3 $switch_x [expr {$switch_top + 0.3}]
vline m3 $switch_x $enb_y [expr {$switch_top + 0.3}] 0.3

# Place the replica XMGR and tie its sources (rep) below it
set replica_x [expr {$switch_x + 2.5}]
set replica_bottom $switch_bottom
set replica_y [expr {$replica_bottom + $replica_w / 2.0 + 0.095}]
device sg13_lv_nmos xmgr $replica_x $replica_y w $replica_w l $replica_l nf $replica_nf \
    topc 1 botc 0 conn_gates 1 {*}$fet_options
set replica_top [expr {$replica_bottom + $replica_w}]
set replica_pitch [expr {$replica_l + 0.38}]
vline m1 $replica_x [expr {$replica_top - 0.1}] [expr {$replica_top + 0.2}]
set rep_y [expr {$replica_bottom - 0.28}]
rect m1 [expr {$replica_x - $replica_pitch - 0.13}] [expr {$rep_y - 0.15}] \
    [expr {$replica_x + $replica_pitch + 0.13}] [expr {$rep_y + 0.15}]
foreach side {-1 1} {
    vline m1 [expr {$replica_x + $side * $replica_pitch}] $rep_y [expr {$replica_bottom + 0.1}]
}
ptie [expr {$switch_x + 0.1}] $tie_low [expr {$replica_x + 1.8}] $tie_high

# Drop vgate from its drain track onto the replica's gate contact
pillar 1 3 $replica_x [expr {$replica_top + 0.45}] 1
vline m3 $replica_x [expr {$replica_top + 0.45}] [expr {$track_y(vgate) + 0.15}] 0.3
cut $replica_x $track_y(vgate) via2

# Place XRGR beside the replica, rep on its upper head, and run rep to it on Metal2
set xrgr_x [expr {$replica_x + 3.0}]
set xrgr_top [expr {$strap_y - 0.3}]
set xrgr_bottom [resistor xrgr $xrgr_x $xrgr_top $replica_resistor_l]
head $xrgr_x $xrgr_top
head $xrgr_x $xrgr_bottom 0
set rep_x [expr {$xrgr_x - 0.9}]
cut $replica_x $rep_y via1
hline m2 $rep_y [expr {$replica_x - 0.15}] [expr {$rep_x + 0.15}]
vline m2 $rep_x $rep_y $xrgr_top 0.3
hline m2 $xrgr_top $rep_x $xrgr_x

# East region: buffer tail diode and its filter, the buffer tail switch
set buffer_x [expr {$cascode_right + 4.4}]
set buffer_y [expr {$cascode_y(nbuf) - 2.725}]
lassign [diode xmbd $buffer_x $buffer_y $buffer_diode_w $buffer_diode_l $diode_dummies] contact high
set buffer_bottom [expr {$buffer_y - $buffer_diode_w / 2.0 - 0.095}]
set buffer_east [expr {[stripe $buffer_x $diode_nf $buffer_diode_l $diode_nf] + 0.13}]
set buffer_tie [expr {$buffer_bottom - 0.525}]
ptie [expr {$buffer_x - 2.5}] [expr {$buffer_tie - $tie}] [expr {$buffer_x + 2.5}] $buffer_tie
for {set i 0} {$i <= $diode_dummies} {incr i} {
    vline m1 [stripe $buffer_x $diode_nf $buffer_diode_l $i] [expr {$buffer_tie - 0.1}] [expr {$buffer_bottom + 0.1}]
}
hline m2 $cascode_y(nbuf) $cascode_east $buffer_east
cut [expr {$buffer_x + 1.0}] $cascode_y(nbuf) via1
set xrbl_x [expr {$buffer_x + 4.5}]
rect m1 $buffer_east $contact [expr {$xrbl_x + 0.48}] $high
set vbuf_y [resistor xrbl $xrbl_x $cascode_y(nbuf) $filter_l]
head $xrbl_x $cascode_y(nbuf) 0
head $xrbl_x $vbuf_y

# Place XMOB, its drain on XRBL's lower head (vbuf)
set switch_x [expr {$xrbl_x + 2.0}]
set switch_bottom [expr {$vbuf_y + 1.035}]
set switch_top [tail_switch xmob $switch_x $switch_bottom]
set switch_tie [expr {$vbuf_y - 0.305}]
rect m1 [expr {$xrbl_x + 0.48}] [expr {$vbuf_y - 0.16}] [expr {$switch_x - 0.125}] [expr {$vbuf_y + 0.16}]
vline m1 [expr {$switch_x - 0.255}] [expr {$vbuf_y - 0.16}] [expr {$switch_bottom + 0.1}]
vline m1 [expr {$switch_x + 0.255}] [expr {$switch_tie - 0.1}] [expr {$switch_bottom + 0.1}]
ptie [expr {$switch_x + 0.1}] [expr {$switch_tie - $tie}] [expr {$switch_x + 1.0}] $switch_tie
pillar 1 3 $switch_x [expr {$switch_top + 0.3}]
vline m3 $switch_x $enb_y [expr {$switch_top + 0.3}] 0.3

# Place the enable inverter, XIEP in its own n-well, gates on one strap (en)
set inverter_x [expr {$switch_x + 3.0}]
set inverter_y [expr {$vbuf_y + 0.255}]
device sg13_lv_nmos xien $inverter_x $inverter_y w $inverter_nmos_w l $switch_l nf 1 topc 1 botc 0 {*}$fet_options
set pmos_x [expr {$inverter_x + 3.0}]
device sg13_lv_pmos xiep $pmos_x [expr {$inverter_y - 0.25}] w $inverter_pmos_w l $switch_l nf 1 topc 1 botc 0 {*}$fet_options
set en_low [expr {$inverter_y + 0.295}]
set en_high [expr {$en_low + 0.3}]
set block_east [expr {$mirror_right + 0.3}]
rect m1 [expr {$inverter_x - 0.13}] $en_low $block_east $en_high

# Tie XIEN's source (west stripe) to a substrate strip and XIEP's (east) to an n-well strip
set nmos_low [expr {$inverter_y - 0.345}]
set pmos_low [expr {$inverter_y - 0.25 - 0.595}]
set strip_x [expr {$inverter_x - 1.2}]
ptie $strip_x $bottom_rail_low [expr {$strip_x + $tie}] [expr {$inverter_y + 0.1}]
rect m1 [expr {$strip_x + $tie}] [expr {$nmos_low + 0.08}] [expr {$inverter_x - 0.255}] [expr {$nmos_low + 0.3}]
set tap_x [expr {$pmos_x + 1.2}]
set tap_low [expr {$pmos_low - 0.75}]
ntie $tap_x $tap_low [expr {$tap_x + $tie}] [expr {$pmos_low + 0.75}]
rect m1 [expr {$pmos_x + 0.255}] [expr {$pmos_low + 0.1}] $tap_x [expr {$pmos_low + 0.4}]
rect nwell [expr {$pmos_x - 1.0}] [expr {$tap_low - 0.3}] [expr {$tap_x + $tie + 0.3}] [expr {$inverter_y + 0.6}]

# Join both drains (enb) and take them down to the enb bus
set drain_y [expr {$pmos_low - 0.3}]
vline m1 [expr {$inverter_x + 0.255}] [expr {$drain_y - 0.15}] [expr {$nmos_low + 0.1}]
vline m1 [expr {$pmos_x - 0.255}] [expr {$drain_y - 0.15}] [expr {$pmos_low + 0.1}]
rect m1 [expr {$inverter_x + 0.125}] [expr {$drain_y - 0.15}] [expr {$pmos_x - 0.125}] [expr {$drain_y + 0.15}]
set enb_x [expr {($inverter_x + $pmos_x) / 2.0}]
pillar 1 3 $enb_x $drain_y
vline m3 $enb_x $enb_y $drain_y 0.3
hline m3 $enb_y [expr {$diode_x + 6.85}] [expr {$enb_x + 0.15}]

# Feed XIEP's tap from the mirror's tap rail down the east edge on Metal2
set vdd_east [expr {$mirror_right + 0.1}]
rect m1 [expr {$mirror_right}] $rail_low [expr {$vdd_east + 0.26}] $rail_high
pillar 1 2 $vdd_east $rail_y
vline m2 $vdd_east [expr {$tap_low + 0.6}] $rail_y 0.3
hline m2 [expr {$tap_low + 0.75}] [expr {$tap_x + 0.03}] [expr {$vdd_east + 0.15}]
pillar 1 2 [expr {$tap_x + $tie / 2.0}] [expr {$tap_low + 0.75}]

# Place XRC across under the cascode, nref on its west head and iref on its east head
set reference_def [device rppd xrc 0 0 w $resistor_w l $reference_l bar 0 guard 0 vias 0]
select cell xrc
delete
copy_of $reference_def xrc $centre $reference_y 90
set reach [expr {$reference_l / 2.0 + 0.28}]
set nref_x [expr {$centre - $reach}]
set iref_x [expr {$centre + $reach}]
foreach x [list $nref_x $iref_x] {
    rect m1 [expr {$x - 0.16}] [expr {$reference_y - 0.48}] [expr {$x + 0.16}] [expr {$reference_y + 0.48}]
}
pillar 1 3 $nref_x $reference_y 1
vline m3 $nref_x $reference_y [expr {$cascode_y(nref) + 0.15}] 0.3
cut $nref_x $cascode_y(nref) via2

# Run iref from the cascode's gate strap to XRC and on to the east edge
set iref_drop [expr {$cascode_last - 0.2}]
set cascode_gate_y [expr {($cascode_gate_low + $cascode_contact) / 2.0}]
cut $iref_drop $cascode_gate_y via1
vline m2 $iref_drop $reference_y [expr {$cascode_gate_y + 0.15}] 0.3
cut $iref_x $reference_y via1
hline m2 $reference_y [expr {$iref_drop - 0.15}] $block_east

# Draw the bottom substrate rail and join every tie and the XRGR head to it
set block_west [expr {$mirror_left - 0.3}]
ptie $block_west $bottom_rail_low $block_east $bottom_rail_high
foreach {x top} [list [expr {$diode_x - 3.8}] $tie_low [expr {$xmot_x + 0.5}] $tie_low \
        $xrgr_x $xrgr_bottom [expr {$buffer_x - 2.3}] [expr {$buffer_tie - $tie}] \
        [expr {$switch_x + 0.8}] [expr {$switch_tie - $tie}]] {
    vline m1 $x $bottom_rail_low [expr {$top + 0.1}] 0.3
}

# Run vss up both edges on Metal3 to the capacitor plates
set vss_west [mirror_x 0]
set vss_east [mirror_x [expr {$mirror_count - 1}]]
set tab_low [expr {$cap_low + 1.8}]
set tab_high [expr {$tab_low + 0.8}]
foreach x [list $vss_west $vss_east] plate [list $tail_cap_west $buffer_cap_east] {
    rect m3 [expr {$x - 0.4}] $bottom_rail_low [expr {$x + 0.4}] $tab_high
    stack 1 3 [expr {$x - 0.4}] $bottom_rail_low [expr {$x + 0.4}] $bottom_rail_high
    stack 3 5 [expr {$x - 0.4}] $tab_low [expr {$x + 0.4}] $tab_high
    rect m5 [expr {$x - 0.4}] $tab_low [expr {$plate + ($x < $centre ? 0.4 : -0.4)}] $tab_high
}

# Run vtail and vbuf up both edges on Metal4 onto TopVia1 pads below the plates
set pad_y $track_y(s2)
set vtail_x [expr {$tail_cap_west + 1.62}]
set vbuf_x [expr {$buffer_cap_east - 1.62}]
hline m2 $vtail_y $block_west $xrtl_x
hline m2 $vbuf_y $xrbl_x [expr {$vbuf_x + 0.26}]
foreach x [list $vtail_x $vbuf_x] y [list $vtail_y $vbuf_y] {
    pillar 2 4 $x $y
    vline m4 $x $y $pad_y 0.4
    stack 4 5 [expr {$x - 0.36}] [expr {$pad_y - 0.36}] [expr {$x + 0.36}] [expr {$pad_y + 0.36}]
    rect via5 [expr {$x - 0.31}] [expr {$pad_y - 0.31}] [expr {$x + 0.31}] [expr {$pad_y + 0.31}]
    rect m6 [expr {$x - 0.82}] [expr {$pad_y - 0.82}] [expr {$x + 0.82}] [expr {$cap_low + 1.3}]
}

# Label the ports
hline m2 $track_y(vgate) $block_west [expr {$first_active - 1.0}]
pin iref m2 [expr {$block_east - 0.5}] [expr {$reference_y - 0.15}] $block_east [expr {$reference_y + 0.15}] 1
pin en m1 [expr {$block_east - 0.5}] $en_low $block_east $en_high 2
pin vgate m2 $block_west [expr {$track_y(vgate) - 0.15}] [expr {$block_west + 0.5}] [expr {$track_y(vgate) + 0.15}] 3
pin vtail m2 $block_west [expr {$vtail_y - 0.15}] [expr {$block_west + 0.5}] [expr {$vtail_y + 0.15}] 4
pin vbuf m2 [expr {$vbuf_x - 0.3}] [expr {$vbuf_y - 0.15}] [expr {$vbuf_x + 0.26}] [expr {$vbuf_y + 0.15}] 5
pin vdd m1 [expr {$mirror_left - 0.15}] $rail_low [expr {$mirror_left + 0.35}] $rail_high 6
pin vss m1 $block_west $bottom_rail_low [expr {$block_west + 0.5}] $bottom_rail_high 7

# Write the cell views and the GDS
select top cell
puts "bias: cell bounds [box values] um"
save bias
writeall force
gds write bias
puts "bias: wrote bias.gds"
quit -noprompt
