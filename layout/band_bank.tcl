# dubhe-tank band-select bank layout

# device sizes, as in cells/band_bank.spice
set switch_l 0.13
set finger_w 2.0
set unit_r_l 72
set unit_r_segments 5
set top_r_l 108
set top_r_segments 6
set bottom_r_l 90
set bottom_r_segments 5
set rh_w 0.5
set cbk_side 10

# Share of each source and drain stripe that carries contacts and Metal1, in percent.
# Most of an off unit's drain wiring is the sidewall between these Metal1 stripes, and
# 50 halves it at the cost of more source and drain resistance than the models show.
set contact_cover 50

# One line per unit: capacitor, its side, switch, fingers, rows of fingers, drain
# resistor, gate net, and the side of the unit that the resistor is placed on.
set units {
    {XC1 12 XS1 64 2 XR1 band1 right}
    {XC0 8.5 XS0 32 2 XR0 band0 right}
    {XG0 5.1 XGS0 16 1 XGR0 band0 left}
    {XG1 7.25 XGS1 32 2 XGR1 band1 left}
}

# grids and heights in um
set pitch [expr {$switch_l + 0.38}]
set res_pitch 1.25
set gap 0.7
set band_y {band1 0.35 band0 1.0}
set row_y {3.0 6.6}
set mim_bottom 9.5
set res_bottom 9.5
set rail_y 24.95
set top_edge 25.8

# The generator draws rhigh contact centres 0.28 um beyond the body. Every resistor
# hangs from the same top contact height, so one M2 rail can reach their upper ends.
set res_top [expr {$res_bottom + double($unit_r_l) / $unit_r_segments + 0.56}]

# Draw the helpers
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {x y vias {half_x 0.1} {half_y 0.1}} {
    foreach layer $vias {
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

# Paint pads of the minimum Metal2 to Metal5 area around a point, one per layer.
proc pads {x y layers} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.26}] [expr {$x + 0.15}] [expr {$y + 0.26}]
    }
}

# Stack vias from Metal1 up to Metal5 at a point, with the pads between.
proc stack_m1_m5 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.26}] [expr {$x + 0.15}] [expr {$y + 0.26}]
    pads $x $y {m2 m3 m4 m5}
    via $x $y {via1 via2 via3 via4}
}

# Place a generated device with its origin on x y.
proc device {type name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0
    identify $name
    puts "band_bank: placed $name ($type) at $x $y"
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc band_track {net} {
    return [dict get $::band_y $net]
}

# Place one row of switch fingers centred on x, gates at the bottom. Sources rise to
# the substrate tie rail above the row, drains join a Metal2 strap with via stacks to
# Metal5, and the gate strip reaches the band track through a Metal3 riser.
proc switch_row {name x y fingers gate} {
    global pitch finger_w switch_l contact_cover
    device sg13_lv_nmos $name $x $y w $finger_w l $switch_l nf $fingers diffcov $contact_cover \
        topc 0 botc 1 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0
    set first [expr {$x - $fingers * $pitch / 2.0}]
    set last [expr {$first + $fingers * $pitch}]

    # The stripes are centred 0.095 above the origin, 1.86 um long at full cover.
    set middle [expr {$y + 0.095}]
    set stripe_half [expr {0.93 * $contact_cover / 100.0}]
    set via_half [expr {min(0.55, $stripe_half - 0.1)}]

    # join sources to the rail and drains to the strap
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$first + $i * $pitch}]
        if {$i % 2 == 0} {
            rect m1 [expr {$xs - 0.13}] [expr {$middle + $stripe_half - 0.1}] [expr {$xs + 0.13}] [expr {$y + 1.5}]
        } else {
            via $xs $middle via1 0.1 $via_half
        }
    }

    # stack the drain strap from Metal2 to Metal4 with via arrays along its length
    set strap_left [expr {$first + $pitch - 0.15}]
    set strap_right [expr {$last - $pitch + 0.15}]
    set strap_low [expr {$middle - $via_half - 0.1}]
    set strap_high [expr {$middle + $via_half + 0.1}]
    foreach layer {m2 m3 m4} {
        rect $layer $strap_left $strap_low $strap_right $strap_high
    }
    foreach layer {via2 via3 via4} {
        rect $layer [expr {$strap_left + 0.06}] [expr {$strap_low + 0.06}] \
            [expr {$strap_right - 0.06}] [expr {$strap_high - 0.06}]
    }

    # take the gate strip to its riser
    set riser [expr {$first - 0.6}]
    set strip [expr {$y - 1.205}]
    rect m1 [expr {$first - 0.85}] $strip [expr {$first + 0.1}] [expr {$strip + 0.16}]
    rect m1 [expr {$first - 0.85}] $strip [expr {$first - 0.35}] [expr {$strip + 0.52}]
    set gate_y [expr {$strip + 0.26}]
    pads $riser $gate_y m2
    via $riser $gate_y {via1 via2}
    set track [band_track $gate]
    rect m3 [expr {$riser - 0.15}] [expr {$track - 0.15}] [expr {$riser + 0.15}] [expr {$gate_y + 0.26}]
    via $riser $track via2

    # join this row's rail to the one below, beyond the last source
    rect m1 [expr {$last + 0.4}] [expr {[lindex $::row_y 0] + 1.4}] [expr {$last + 0.7}] [expr {$y + 2.0}]
    return [list [expr {$first - 0.85}] [expr {$last + 0.7}] $strap_left $strap_right $strap_low]
}

# Draw a substrate tie rail, Metal1 first because the contact replaces it.
proc tie_rail {x1 x2 y} {
    rect m1 $x1 $y $x2 [expr {$y + 0.6}]
    rect psd [expr {$x1 + 0.1}] [expr {$y + 0.05}] [expr {$x2 - 0.1}] [expr {$y + 0.55}]
    rect psc [expr {$x1 + 0.17}] [expr {$y + 0.12}] [expr {$x2 - 0.17}] [expr {$y + 0.48}]
}

# Place a rhigh of count segments in series from x, each 'step' pitches further, with
# their upper contacts on res_top. The first link is at the top or the bottom. It
# returns the contact heights and the x of every segment.
proc resistor {name x step count length first_link} {
    global rh_w res_pitch res_top
    set segment [expr {double($length) / $count}]
    set top $res_top
    set middle [expr {$top - $segment / 2.0 - 0.28}]
    set bottom [expr {$middle - $segment / 2.0 - 0.28}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set xi [expr {$x + $i * $step * $res_pitch}]
        device rhigh ${name}_$i $xi $middle w $rh_w l $segment bar 0 guard 0 vias 0
        lappend xs $xi
    }

    # join the segments in series
    set links [expr {$first_link eq "top" ? [list $top $bottom] : [list $bottom $top]}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set y [lindex $links [expr {$i % 2}]]
        set a [lindex $xs $i]
        set b [lindex $xs [expr {$i + 1}]]
        rect m1 [expr {min($a, $b) - 0.24}] [expr {$y - 0.15}] [expr {max($a, $b) + 0.24}] [expr {$y + 0.15}]
    }
    return [list $top $bottom $xs]
}

# Take a resistor's upper end to the vbank rail.
proc to_rail {x} {
    global res_top rail_y
    lappend ::rail_xs $x
    rect m1 [expr {$x - 0.24}] [expr {$res_top - 0.15}] [expr {$x + 0.24}] [expr {$res_top + 0.15}]
    rect m1 [expr {$x - 0.15}] $res_top [expr {$x + 0.15}] [expr {$rail_y + 0.26}]
    via $x $rail_y via1
}

# Start from an empty cell, since load would read a band_bank.mag left in the folder
drc off
if {[file exists band_bank.mag]} {file delete band_bank.mag}
load band_bank
units microns
snap internal

# Place the four units from the left, each a capacitor over its switch rows and a
# drain resistor beside it
set cursor 0.0
set left_edge 0.0
set rail_xs {}
set spans {}
foreach unit $units {
    lassign $unit cap side switch fingers rows res gate res_side
    set per_row [expr {$fingers / $rows}]
    set half_rows [expr {$per_row * $pitch / 2.0 + 0.85}]
    set plate_half [expr {$side / 2.0 + 0.6}]
    set half [expr {max($half_rows, $plate_half)}]
    set res_width [expr {($unit_r_segments - 1) * $res_pitch}]

    # place the resistor first when it sits on the left
    if {$res_side eq "left"} {
        set res_x [expr {$cursor + 0.25 + $res_width}]
        set cursor [expr {$res_x + 0.25 + $gap}]
        set x [expr {$cursor + $half}]
        set step -1
    } else {
        set x [expr {$cursor + $half}]
        set res_x [expr {$x + $half + $gap + 0.25}]
        set step 1
    }

    # place the capacitor, top plate up and bottom edge on mim_bottom
    set cap_y [expr {$mim_bottom + $side / 2.0}]
    device cap_cmim $cap $x $cap_y w $side l $side
    set plate_bottom [expr {$mim_bottom - 0.6}]

    # place the rows nearest the capacitor first
    set strap_left 1e9
    set strap_right -1e9
    set low_strap 1e9
    set row_left 1e9
    set row_right -1e9
    for {set row 0} {$row < $rows} {incr row} {
        set y [lindex $row_y [expr {[llength $row_y] - 1 - $row}]]
        lassign [switch_row ${switch}_$row $x $y $per_row $gate] left right sleft sright slow
        set row_left [expr {min($row_left, $left)}]
        set row_right [expr {max($row_right, $right)}]
        set strap_left [expr {min($strap_left, $sleft)}]
        set strap_right [expr {max($strap_right, $sright)}]
        set low_strap [expr {min($low_strap, $slow)}]
    }

    # draw the substrate ties over the unit's rows
    set tie_left [expr {$x - $per_row * $pitch / 2.0 - 0.3}]
    set tie_right [expr {$x + $per_row * $pitch / 2.0 + 0.3}]
    foreach y $row_y {
        tie_rail $tie_left $tie_right [expr {$y + 1.4}]
    }

    # join the drain straps to the bottom plate with a Metal5 sheet
    # An edge that stops short of the plate's edge by less than the Metal5 space leaves
    # a notch (M5.b), so such an edge is moved out to the plate's.
    set plate_left [expr {$x - $plate_half}]
    set plate_right [expr {$x + $plate_half}]
    if {$strap_left > $plate_left && $strap_left - $plate_left < 0.3} {set strap_left $plate_left}
    if {$strap_right < $plate_right && $plate_right - $strap_right < 0.3} {set strap_right $plate_right}
    rect m5 $strap_left $low_strap $strap_right [expr {$plate_bottom + 0.1}]

    # place the drain resistor, its first segment next to the unit and its bottom end
    # lifted to Metal5 and tied to the plate
    lassign [resistor $res $res_x $step $unit_r_segments $unit_r_l top] top bottom xs
    set near [lindex $xs 0]
    stack_m1_m5 $near $bottom
    rect m1 [expr {$near - 0.24}] [expr {$bottom - 0.26}] [expr {$near + 0.24}] [expr {$bottom + 0.15}]
    set edge [expr {$x + ($step > 0 ? $plate_half : -$plate_half) - 0.1 * $step}]
    rect m5 [expr {min($edge, $near - 0.3)}] $plate_bottom [expr {max($edge, $near + 0.3)}] [expr {$bottom + 0.3}]
    to_rail [lindex $xs end]

    set far [expr {$step > 0 ? [lindex $xs end] + 0.25 : $x + $half}]
    lappend spans [list $x $side $row_left $row_right]
    set cursor [expr {$far + $gap}]

    # leave room for the bias network after the tuning side
    if {$cap eq "XC0"} {
        set bias_x [expr {$far + $res_pitch}]
        set tie_x [expr {$bias_x + ($top_r_segments + $bottom_r_segments) * $res_pitch}]
        set cbk_x [expr {$tie_x + $cbk_side / 2.0 + 0.6}]
        set cursor [expr {$cbk_x + $cbk_side / 2.0 + 0.6 + $gap + 0.6}]
    }
}
set right_edge [expr {$cursor - $gap}]

# Place the divider that sets vbank: XRBT from vdd, XRBB to vss, both ends of XRBT
# at the top and the lower end of XRBB on the vss rail
lassign [resistor XRBT $bias_x 1 $top_r_segments $top_r_l bottom] top bottom xs
set vdd_x [lindex $xs 0]
rect m1 [expr {$vdd_x - 0.24}] [expr {$top - 0.15}] [expr {$vdd_x + 0.24}] [expr {$top + 0.15}]
rect m1 [expr {$vdd_x - 0.15}] $top [expr {$vdd_x + 0.15}] $top_edge
to_rail [lindex $xs end]
set rail1_y [expr {[lindex $row_y 0] + 1.4}]
set bbx [expr {$bias_x + $top_r_segments * $res_pitch}]
lassign [resistor XRBB $bbx 1 $bottom_r_segments $bottom_r_l bottom] top bottom xs
to_rail [lindex $xs 0]
set vss_x [lindex $xs end]
rect m1 [expr {$vss_x - 0.24}] [expr {$bottom - 0.15}] [expr {$vss_x + 0.24}] [expr {$bottom + 0.15}]
rect m1 [expr {$vss_x - 0.15}] $rail1_y [expr {$vss_x + 0.15}] $bottom

# Place XCBK under the rail, its top plate up through TopVia1 to vbank and its bottom
# plate down to the vss rail
set cbk_y [expr {$res_top - 0.4 - 0.6 - $cbk_side / 2.0}]
device cap_cmim XCBK $cbk_x $cbk_y w $cbk_side l $cbk_side
set cbk_top [expr {$cbk_y + $cbk_side / 2.0 + 0.6}]
set cbk_low [expr {$cbk_y - $cbk_side / 2.0 - 0.6}]
set tab_x [expr {$cbk_x + $cbk_side / 2.0 - 1.2}]
rect m5 [expr {$tab_x - 0.5}] [expr {$cbk_top + 0.25}] [expr {$tab_x + 0.5}] [expr {$rail_y + 0.3}]
rect via5 [expr {$tab_x - 0.31}] [expr {$cbk_top + 0.4}] [expr {$tab_x + 0.31}] [expr {$cbk_top + 1.02}]
rect m6 [expr {$tab_x - 0.82}] [expr {$cbk_top - 2.5}] [expr {$tab_x + 0.82}] [expr {$cbk_top + 1.47}]
pads [expr {$tab_x + 0.1}] $rail_y {m3 m4}
via [expr {$tab_x + 0.1}] $rail_y {via2 via3 via4}
set foot_x [expr {$cbk_x - $cbk_side / 2.0 + 0.6}]
set foot_y [expr {$cbk_low - 0.6}]
rect m5 [expr {$foot_x - 0.3}] $foot_y [expr {$foot_x + 0.3}] [expr {$cbk_low + 0.1}]
stack_m1_m5 $foot_x $foot_y
rect m1 [expr {$foot_x - 0.15}] $rail1_y [expr {$foot_x + 0.15}] $foot_y

# draw the vbank rail, the vss rails and the band tracks
lappend rail_xs [expr {$tab_x + 0.1}]
set rail_left [expr {[tcl::mathfunc::min {*}$rail_xs] - 0.25}]
set rail_right [expr {[tcl::mathfunc::max {*}$rail_xs] + 0.25}]
rect m2 $rail_left [expr {$rail_y - 0.2}] $rail_right [expr {$rail_y + 0.2}]
rect m1 $left_edge $rail1_y $right_edge [expr {$rail1_y + 0.6}]
set rail2_y [expr {[lindex $row_y 1] + 1.4}]
foreach group {{0 1} {2 3}} {
    set a [lindex $spans [lindex $group 0]]
    set b [lindex $spans [lindex $group 1]]
    rect m1 [lindex $a 2] $rail2_y [lindex $b 3] [expr {$rail2_y + 0.6}]
}
foreach {net y} $band_y {
    rect m2 $left_edge [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
}

# Bridge the top plates of each side on TopMetal1
foreach pair {{0 1} {2 3}} {
    set a [lindex $spans [lindex $pair 0]]
    set b [lindex $spans [lindex $pair 1]]
    set y [expr {$mim_bottom + min([lindex $a 1], [lindex $b 1]) / 2.0}]
    set x1 [expr {[lindex $a 0] + [lindex $a 1] / 2.0 - 1.5}]
    set x2 [expr {[lindex $b 0] - [lindex $b 1] / 2.0 + 1.5}]
    rect m6 $x1 [expr {$y - 0.82}] $x2 [expr {$y + 0.82}]
}

# Label the ports, the tank nodes on TopMetal1 tabs at opposite edges
lassign [lindex $spans 0] x side
set y [expr {$mim_bottom + $side / 2.0}]
set x [expr {$x - $side / 2.0 + 1.5}]
rect m6 $left_edge [expr {$y - 0.82}] $x [expr {$y + 0.82}]
pin ind_tune m6 $left_edge [expr {$y - 0.82}] [expr {$left_edge + 1.0}] [expr {$y + 0.82}] 2
lassign [lindex $spans 3] x side
set y [expr {$mim_bottom + $side / 2.0}]
set x [expr {$x + $side / 2.0 - 1.5}]
rect m6 $x [expr {$y - 0.82}] $right_edge [expr {$y + 0.82}]
pin ind_gate m6 [expr {$right_edge - 1.0}] [expr {$y - 0.82}] $right_edge [expr {$y + 0.82}] 1
foreach {net y} $band_y index {4 3} {
    pin $net m2 $left_edge [expr {$y - 0.15}] [expr {$left_edge + 0.6}] [expr {$y + 0.15}] $index
}
pin vdd m1 [expr {$vdd_x - 0.15}] [expr {$top_edge - 0.4}] [expr {$vdd_x + 0.15}] $top_edge 5
pin vss m1 $left_edge $rail1_y [expr {$left_edge + 0.6}] [expr {$rail1_y + 0.6}] 6

# Write the cell views and the GDS
select top cell
puts "band_bank: cell bounds [box values]"
save band_bank
writeall force
gds write band_bank
puts "band_bank: wrote band_bank.gds"
quit -noprompt
