# dubhe-tank oscillator core layout

# device sizes, as in cells/osc_core.spice
set m1_w 4
set m1_l 0.13
set m1_group_fingers 16
set m1_groups 5
set mt_w 8
set mt_l 1
set mt_row_fingers 21
set c1_side 23.5
set c2_unit 16.0
set c2_grid 2
set cd_unit 30
set cd_grid 4
set cg_unit 20
set cg_grid 2
set rd_w 46
set rd_l 0.5
set rg_w 0.5
set rg_l 18

# Each M1 group is one generated device. The two rows of groups face each other and
# share their gate heads, so one gate strap serves both and the gate has half the heads.
set fet_options {guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}

# wiring sizes in um
set tie 0.36
set tie_gap 0.4
set gate_bar 2.0
set drop 2.0
set link 4.0
set cap_gap 0.6

# isolated p-well of M1: n-well ring and nBuLay, sized to the isolbox of the macro netlist
set ring_gap 0.4
set ring 1.05
set ring_clear 0.5

# Start from an empty top cell, because load would read the last run's osc_core.mag
drc off
if {[file exists osc_core.mag]} {file delete osc_core.mag}
load osc_core
units microns
snap internal

# Define the drawing helpers
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint metals bottom to top over a box, with a via area 0.06 inside it between each
# pair. Magic cuts every via area into an array of legal vias.
proc stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

# Paint TopVia1 over a Metal5 box and TopMetal1 around it
proc topvia {x1 y1 x2 y2} {
    rect via5 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect m6 [expr {$x1 - 0.37}] [expr {$y1 - 0.37}] [expr {$x2 + 0.37}] [expr {$y2 + 0.37}]
}

# Paint a substrate tie: p+ diffusion with contacts under Metal1
proc tie {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# Paint an n-well tie: n+ diffusion with contacts under Metal1
proc well_tie {x1 y1 x2 y2} {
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

# Place a square array of equal cap_cmim units with their lower left corner on x y.
# Each unit's bottom plate (Metal5) is its own cell's outline, so one Metal5 sheet
# and one TopMetal1 sheet over the whole array join the plates.
proc cap_array {name side grid x y} {
    set plate [expr {$side + 1.2}]
    set pitch [expr {$plate + $::cap_gap}]
    set half [expr {$plate / 2.0}]
    set def ""
    for {set column 0} {$column < $grid} {incr column} {
        for {set row 0} {$row < $grid} {incr row} {
            set unit ${name}_${column}_${row}
            set cx [expr {$x + $half + $column * $pitch}]
            set cy [expr {$y + $half + $row * $pitch}]
            if {$def eq ""} {
                set def [device cap_cmim $unit $cx $cy w $side l $side]
            } else {
                copy_of $def $unit $cx $cy
            }
        }
    }
    set size [expr {$grid * $pitch - $::cap_gap}]
    rect m5 $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect m6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + $size - 0.8}] [expr {$y + $size - 0.8}]
    return $size
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Set the M1 grid. Stripe i of a group lies 0.15 + i * pitch from the group's diffusion
# edge. Tie columns stand between the groups and at both row ends.
set pitch [expr {$m1_l + 0.38}]
set group_width [expr {$m1_group_fingers * $pitch + 0.3}]
set group_pitch [expr {$group_width + 2 * $tie_gap + $tie}]
set row_length [expr {$m1_groups * $group_pitch + $tie}]
set heads [expr {$m1_w + 0.22}]
set upper [expr {$m1_w + 0.44}]
set top [expr {$upper + $m1_w}]
puts "osc_core: M1 is 2 x $m1_groups groups of $m1_group_fingers fingers,\
    [expr {2 * $m1_groups * $m1_group_fingers * $m1_w}] um in all"

proc group_left {index} {
    return [expr {$index * $::group_pitch + $::tie + $::tie_gap}]
}
proc group_center {index} {
    return [expr {[group_left $index] + $::group_width / 2.0}]
}
proc stripe {group index} {
    return [expr {[group_left $group] + 0.15 + $index * $::pitch}]
}
proc mirror {y} {return [expr {2 * $::heads - $y}]}

# Place the two rows of M1 groups, gate heads meeting on the centre line
for {set group 0} {$group < $m1_groups} {incr group} {
    set x [group_center $group]
    device sg13_lv_nmos m1_lower$group $x [expr {$m1_w / 2.0 + 0.095}] \
        w $m1_w l $m1_l nf $m1_group_fingers topc 1 botc 0 {*}$fet_options
    device sg13_lv_nmos m1_upper$group $x [expr {$upper + $m1_w / 2.0 - 0.095}] \
        w $m1_w l $m1_l nf $m1_group_fingers topc 0 botc 1 {*}$fet_options
}

# Draw the tie strips along both outer edges and a tie column at each group edge
set tie_south [expr {-$tie_gap - $tie}]
set tie_north [expr {$top + $tie_gap + $tie}]
tie 0 $tie_south $row_length -$tie_gap
tie 0 [expr {$top + $tie_gap}] $row_length $tie_north
for {set index 0} {$index <= $m1_groups} {incr index} {
    set x [expr {$index * $group_pitch}]
    tie $x $tie_south [expr {$x + $tie}] $tie_north
}

# Isolate the array's p-well: nBuLay under the whole box, an n-well ring with its tie around the
# ties. The array's ties then carry M1's body, which the source plates join.
set well_west [expr {-$ring_gap - $ring}]
set well_east [expr {$row_length + $ring_gap + $ring}]
set well_south [expr {$tie_south - $ring_gap - $ring}]
set well_north [expr {$tie_north + $ring_gap + $ring}]
rect dnwell $well_west $well_south $well_east $well_north
set inner_west [expr {$well_west + $ring}]
set inner_east [expr {$well_east - $ring}]
set inner_south [expr {$well_south + $ring}]
set inner_north [expr {$well_north - $ring}]
rect nwell $well_west $well_south $inner_west $well_north
rect nwell $inner_east $well_south $well_east $well_north
rect nwell $well_west $well_south $well_east $inner_south
rect nwell $well_west $inner_north $well_east $well_north
set tap_in [expr {($ring - $tie) / 2.0}]
set tap_west [expr {$well_west + $tap_in}]
set tap_east [expr {$well_east - $tap_in}]
set tap_south [expr {$well_south + $tap_in}]
set tap_north [expr {$well_north - $tap_in}]
well_tie $tap_west $tap_south [expr {$tap_west + $tie}] $tap_north
well_tie [expr {$tap_east - $tie}] $tap_south $tap_east $tap_north
well_tie $tap_west $tap_south $tap_east [expr {$tap_south + $tie}]
well_tie $tap_west [expr {$tap_north - $tie}] $tap_east $tap_north
puts "osc_core: isolated well [format %.2f [expr {$well_east - $well_west}]] by\
    [format %.2f [expr {$well_north - $well_south}]] um with a $ring um ring"

# Set the strap heights. Sources (even stripes) take the outer part of each finger and
# leave the array sideways on Metal2; drains (odd stripes) take the inner part and run
# east on Metal3. The drains keep out of the gate bar's shadow.
set bar_low [expr {$heads - $gate_bar / 2.0}]
set bar_high [expr {$heads + $gate_bar / 2.0}]
set source_low 0.1
set source_high 1.32
set drain_low 1.72
set drain_high [expr {$bar_low - 0.14}]

# Join the stripes: via1 on every stripe, via2 on the drains, Metal2 pads on both
for {set group 0} {$group < $m1_groups} {incr group} {
    for {set index 0} {$index <= $m1_group_fingers} {incr index} {
        set x [stripe $group $index]
        if {$index % 2 == 0} {
            set bands [list $source_low $source_high [mirror $source_high] [mirror $source_low]]
            set vias {via1}
        } else {
            set bands [list $drain_low $drain_high [mirror $drain_high] [mirror $drain_low]]
            set vias {via1 via2}
        }
        foreach {low high} $bands {
            rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
            foreach via $vias {
                rect $via [expr {$x - 0.1}] [expr {$low + 0.1}] [expr {$x + 0.1}] [expr {$high - 0.1}]
            }
        }
    }
}

# Draw the two drain straps on Metal3 and the east link on Metal3 to Metal5. Metal4 and
# Metal5 on the straps would face the gate drops and add more gate capacitance than the
# drain resistance they save is worth.
set east_link [expr {$row_length + 0.8}]
set east_end [expr {$east_link + $link}]
rect m3 1.1 $drain_low $east_end $drain_high
rect m3 1.1 [mirror $drain_high] $east_end [mirror $drain_low]
stack 3 5 $east_link $drain_low $east_end [mirror $drain_low]

# Drop the TopMetal1 gate bar onto the middle of each group's gate strap. Each via is
# 9 ohm, and a 2 um drop balances its vias against its capacitance: the bench loses
# about 0.05 ohm of negative resistance for each fF on ind_gate and 0.13 ohm for each
# ohm of gate feed.
for {set group 0} {$group < $m1_groups} {incr group} {
    set x1 [expr {[group_center $group] - $drop / 2.0}]
    set x2 [expr {[group_center $group] + $drop / 2.0}]
    rect m1 $x1 [expr {$heads - 0.11}] $x2 [expr {$heads + 0.11}]
    rect via1 [expr {$x1 + 0.05}] [expr {$heads - 0.1}] [expr {$x2 - 0.05}] [expr {$heads + 0.1}]
    rect m2 $x1 [expr {$heads - 0.15}] $x2 [expr {$heads + 0.15}]
    rect via2 [expr {$x1 + 0.05}] [expr {$heads - 0.1}] [expr {$x2 - 0.05}] [expr {$heads + 0.1}]
    stack 3 5 $x1 [expr {$heads - 0.38}] $x2 [expr {$heads + 0.38}]
    topvia $x1 [expr {$heads - 0.36}] $x2 [expr {$heads + 0.36}]
}
set bar_east [expr {[group_center [expr {$m1_groups - 1}]] + $drop / 2.0 + 0.4}]

# Place C1 west of the array, centred on the gate bar, and run the bar onto its top plate
set c1_plate [expr {$c1_side + 1.2}]
set c1_east -5.2
set c1_west [expr {$c1_east - $c1_plate}]
set c1_top [expr {$heads + $c1_plate / 2.0}]
device cap_cmim xc1 [expr {$c1_east - $c1_plate / 2.0}] $heads w $c1_side l $c1_side
rect m6 [expr {$c1_east - 1.6}] $bar_low $bar_east $bar_high

# Place the gate resistor between C1 and the array, its top head just below the gate bar
set rg_x -3.5
set rg_y [expr {$bar_low - 0.4 - $rg_l / 2.0 - 0.28}]
device rhigh xrg $rg_x $rg_y w $rg_w l $rg_l bar 0 vias 0
set rg_top [expr {$rg_y + $rg_l / 2.0 + 0.28}]
set rg_bottom [expr {$rg_y - $rg_l / 2.0 - 0.28}]
proc head {x y} {
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.25}] [expr {$x + 0.23}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
head $rg_x $rg_top
head $rg_x $rg_bottom

# Lift the gate resistor's top head to the gate bar
rect m2 [expr {$rg_x - 0.15}] [expr {$rg_top - 0.15}] [expr {$rg_x + 0.15}] $heads
stack 2 5 [expr {$rg_x - 0.36}] [expr {$heads - 0.36}] [expr {$rg_x + 0.36}] [expr {$heads + 0.36}]
rect via5 [expr {$rg_x - 0.31}] [expr {$heads - 0.31}] [expr {$rg_x + 0.31}] [expr {$heads + 0.31}]

# Place the two tail rows below the array and the vss strip south of the well, each row over
# its own tie rail. The rows keep 1 um of N+ from the nBuLay (NBL.e).
set south_strip_high [expr {$well_south - $ring_clear}]
set south_strip_low [expr {$south_strip_high - $tie}]
set mt_pitch [expr {$mt_l + 0.38}]
set mt_width [expr {$mt_row_fingers * $mt_pitch + 0.3}]
set mt_left 7.0
set mt_right [expr {$mt_left + $mt_width}]
set spine 3.5
set vtail_x [expr {$mt_right + 0.5}]
set rows {}
foreach {name row_top} {xmt_upper -3.7 xmt_lower -13.0} {
    set bottom [expr {$row_top - $mt_w}]
    device sg13_lv_nmos $name [expr {$mt_left + $mt_width / 2.0}] [expr {$row_top - $mt_w / 2.0 + 0.095}] \
        w $mt_w l $mt_l nf $mt_row_fingers topc 1 botc 0 {*}$fet_options
    tie $spine [expr {$bottom - $tie_gap - $tie}] [expr {$mt_right + 0.2}] [expr {$bottom - $tie_gap}]
    for {set index 0} {$index <= $mt_row_fingers} {incr index} {
        set x [expr {$mt_left + 0.15 + $index * $mt_pitch}]
        if {$index % 2 == 0} {
            rect m1 [expr {$x - 0.13}] [expr {$bottom - $tie_gap - 0.1}] [expr {$x + 0.13}] [expr {$bottom + 0.1}]
        } else {
            rect via1 [expr {$x - 0.1}] [expr {$bottom + 0.3}] [expr {$x + 0.1}] [expr {$row_top - 0.3}]
        }
    }
    rect m1 [expr {$mt_right - 0.2}] [expr {$row_top + 0.12}] [expr {$vtail_x + 0.3}] [expr {$row_top + 0.32}]
    rect m1 [expr {$vtail_x - 0.3}] [expr {$row_top + 0.02}] [expr {$vtail_x + 0.3}] [expr {$row_top + 0.32}]
    rect via1 [expr {$vtail_x - 0.1}] [expr {$row_top + 0.07}] [expr {$vtail_x + 0.1}] [expr {$row_top + 0.27}]
    lappend rows $row_top $bottom
}
set mt_bottom [lindex $rows end]
set tie_low [expr {$mt_bottom - $tie_gap - $tie}]

# Join the tail gates (vtail) on Metal2 at the east end
set vtail_low [expr {[lindex $rows 2] + 0.02}]
set vtail_high [expr {[lindex $rows 0] + 0.32}]
rect m2 [expr {$vtail_x - 0.2}] $vtail_low [expr {$vtail_x + 0.2}] $vtail_high

# Draw the vss spine west of the tail, from the strip south of the well to the lower tie rail
tie $spine [expr {$tie_low - 1.0}] [expr {$spine + 0.8}] $south_strip_high

# Draw the south source plate on Metal2 under the lower row and over both tail rows,
# 0.6 um short of the vtail link, and join it to C1's bottom plate in the west
set source_west -1.8
set link_west [expr {$c1_east + 0.3}]
rect m2 $source_west $tie_south $row_length $source_high
rect m2 $source_west [expr {$mt_bottom + 0.2}] [expr {$mt_right - 0.1}] -0.5
rect m2 $link_west -14.5 $source_west $source_high
stack 2 5 $link_west -14.5 $source_west 1.0
rect m5 [expr {$c1_east - 0.5}] -7.5 $link_west 1.0

# Join the array's south and north ties, which hold M1's body, to the source plates
foreach {low high} [list $tie_south -$tie_gap [expr {$top + $tie_gap}] $tie_north] {
    rect via1 0.06 [expr {$low + 0.08}] [expr {$row_length - 0.06}] [expr {$high - 0.08}]
}

# Draw the north source plate on Metal2 to Metal5 over the upper row's sources, and
# join it to C1's bottom plate
set plate_high [expr {$tie_north + 2.8}]
rect m2 $source_west [mirror $source_high] [expr {$east_link - 0.6}] $plate_high
stack 2 5 $source_west [expr {$tie_north + 0.2}] [expr {$east_link - 0.6}] $plate_high
stack 3 5 $source_west [mirror $source_high] [expr {$east_link - 0.6}] $plate_high
rect m5 [expr {$c1_east - 0.5}] [mirror $source_high] $source_west $plate_high

# Place C2 north of the array and lift the north plate onto its top plates
set c2_south [expr {$plate_high + 0.6}]
set c2_size [cap_array xc2 $c2_unit $c2_grid 0.0 $c2_south]
topvia 0.8 [expr {$plate_high - 1.3}] [expr {$c2_size - 0.8}] [expr {$plate_high - 0.2}]
rect m6 0.8 [expr {$plate_high - 1.67}] [expr {$c2_size - 0.8}] [expr {$c2_south + 1.8}]

# Tie C2's bottom plates to vss through a Metal1 column west of the well, which meets the
# gate resistor's guard ring and its strap to the spine
set column_x2 [expr {$well_west - $ring_clear}]
set column_x1 [expr {$column_x2 - 0.8}]
rect m1 $column_x1 [expr {$rg_y - 0.2}] $column_x2 [expr {$c2_south + 1.0}]
stack 1 5 $column_x1 [expr {$c2_south + 0.1}] $column_x2 [expr {$c2_south + 1.0}]
rect m5 $column_x1 [expr {$c2_south + 0.1}] 0.5 [expr {$c2_south + 1.0}]

# Place the drain resistor east of the array, turned so its ends run north to south,
# and feed both ends along their length on Metal3
set rd_x [expr {$east_end + 2.0}]
set rd_def [device rppd xrd 0 0 w $rd_w l $rd_l bar 0]
select cell xrd
delete
copy_of $rd_def xrd $rd_x $heads 90
set rd_half [expr {$rd_w / 2.0}]
set rd_low [expr {$heads - $rd_half + 0.1}]
set rd_high [expr {$heads + $rd_half - 0.1}]
foreach {x1 x2} [list [expr {$rd_x - 0.675}] [expr {$rd_x - 0.305}] [expr {$rd_x + 0.305}] [expr {$rd_x + 0.675}]] {
    rect m3 $x1 $rd_low $x2 $rd_high
    rect via2 [expr {$x1 + 0.08}] [expr {$rd_low + 0.1}] [expr {$x2 - 0.08}] [expr {$rd_high - 0.1}]
}
rect m3 $east_end $drain_low [expr {$rd_x - 0.305}] [mirror $drain_low]
set vdd_low [expr {$rd_low - 2.5}]
rect m3 [expr {$rd_x + 0.305}] $vdd_low [expr {$rd_x + 1.3}] $rd_low

# Draw the vss strip south of the well from the spine to the drain resistor's guard ring
tie $spine $south_strip_low [expr {$rd_x - 2.0}] $south_strip_high
rect m1 [expr {$rd_x - 2.0}] $south_strip_low [expr {$rd_x - 1.3}] $south_strip_high

# Feed the well's ring from vdd on Metal4, from its south-east corner to the drain resistor's vdd end
set ring_tap_low [expr {$tap_south}]
set ring_tap_high [expr {$tap_south + $tie}]
stack 1 4 [expr {$tap_east - 1.2}] $ring_tap_low $tap_east $ring_tap_high
rect m4 [expr {$tap_east - 1.2}] $ring_tap_low [expr {$rd_x + 0.675}] $ring_tap_high
rect via3 [expr {$rd_x + 0.385}] [expr {$ring_tap_low + 0.06}] [expr {$rd_x + 0.595}] [expr {$ring_tap_high - 0.06}]

# Place XCD east of everything and run the drain to it on a TopMetal1 bus from the east link
set cg_size [expr {$cg_grid * ($cg_unit + 1.2 + $cap_gap) - $cap_gap}]
set cg_top [expr {$mt_bottom - 2.5}]
set cg_bottom [expr {$cg_top - $cg_size}]
set xcd_west [expr {$rd_x + 4.0}]
set xcd_size [cap_array xcd $cd_unit $cd_grid $xcd_west $cg_bottom]
# The bus keeps 1.64 um from the gate bar's east end, so its vias start 0.72 um into the link.
topvia [expr {$east_link + 0.72}] [expr {$drain_low + 0.2}] [expr {$east_end - 0.1}] [expr {[mirror $drain_low] - 0.2}]
rect m6 [expr {$east_link + 0.35}] [expr {$heads - 6.0}] [expr {$xcd_west + 2.0}] [expr {$heads + 6.0}]

# Join XCD's bottom plates to C2's on Metal5 above the drain resistor
rect m5 [expr {$c2_size - 0.5}] [expr {$rd_high + 2.0}] [expr {$xcd_west + 0.5}] [expr {$c2_south + $c2_size - 2.0}]

# Place XCG south of the tail and join it to the gate resistor's lower head (vgate)
cap_array xcg $cg_unit $cg_grid $c1_west $cg_bottom
set pad_low [expr {$cg_top + 0.8}]
rect m2 [expr {$rg_x - 0.4}] $pad_low [expr {$rg_x + 0.4}] [expr {$rg_bottom + 0.15}]
stack 2 5 [expr {$rg_x - 0.4}] $pad_low [expr {$rg_x + 0.4}] [expr {$pad_low + 0.8}]
rect via5 [expr {$rg_x - 0.31}] [expr {$pad_low + 0.09}] [expr {$rg_x + 0.31}] [expr {$pad_low + 0.71}]
rect m6 [expr {$rg_x - 0.82}] [expr {$cg_top - 2.0}] [expr {$rg_x + 0.82}] [expr {$pad_low + 1.22}]

# Tie XCG's bottom plates to the vss spine, and the gate resistor's ring to the spine
tie $spine [expr {$tie_low - 1.0}] [expr {$spine + 0.8}] $tie_low
stack 1 5 $spine [expr {$tie_low - 1.0}] [expr {$spine + 0.8}] $tie_low
rect m5 $spine [expr {$cg_top - 0.5}] [expr {$spine + 0.8}] $tie_low
rect m1 [expr {$rg_x + 0.8}] [expr {$rg_y - 0.2}] [expr {$spine + 0.1}] [expr {$rg_y + 0.2}]

# Run ind_gate from C1's top plate to the block's west edge
set west [expr {$c1_west - 1.0}]
rect m6 $west $bar_low [expr {$c1_west + 1.6}] $bar_high

# Label the ports
pin ind_gate m6 $west $bar_low [expr {$west + 1.0}] $bar_high 1
pin vgate m2 [expr {$rg_x - 0.15}] [expr {$rg_bottom - 0.35}] [expr {$rg_x + 0.15}] [expr {$rg_bottom + 0.15}] 2
pin vtail m2 [expr {$vtail_x - 0.2}] $vtail_low [expr {$vtail_x + 0.2}] [expr {$vtail_low + 0.4}] 3
pin vdd m3 [expr {$rd_x + 0.305}] $vdd_low [expr {$rd_x + 1.3}] [expr {$vdd_low + 1.0}] 4
pin vss m1 $spine [expr {$tie_low - 1.0}] [expr {$spine + 0.8}] $tie_low 5
pin source m2 $source_west [expr {$source_high - 1.0}] [expr {$source_west + 1.0}] $source_high 6

# Write the cell views and the GDS
select top cell
puts "osc_core: cell bounds [box values] um"
save osc_core
writeall force
gds write osc_core
puts "osc_core: wrote osc_core.gds"
quit -noprompt
