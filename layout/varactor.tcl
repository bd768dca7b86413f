# dubhe-tank tuning varactor layout

# varactor units, as in cells/varactor.spice
set units 172
set rows 3
set unit_w 4
set unit_l 0.35

# finger rows in um
set tap_height 0.3
set tap_space 0.35
set head_clearance 1.2
set stub_width 0.16
set gate_pad 0.3
set gate_strap 0.5
set spine 0.6
set spine_space 0.3

# kit rules that set the finger geometry in um
set contact 0.16
set via 0.2
set contact_to_gate 0.11
set contact_enclosure 0.07
set metal_enclosure 0.05
set poly_endcap 0.18
set poly_contact_space 0.14

# DC block as an array of equal cap_cmim units
set cap_columns 4
set cap_rows 3
set cap_side 28.85

# tuning feed and tank hold resistors
set rt_w 1
set rt_l 12
set rh_w 1
set rh_l 20

# wiring sizes in um
set ring 0.8
set plate_bar 1.0
set top_bar 2.0

# Start from an empty top cell, because load would read the last run's varactor.mag
drc off
if {[file exists varactor.mag]} {file delete varactor.mag}
load varactor

# Define the drawing helpers
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint metals bottom to top over a box, with a via between each pair.
proc stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# Paint a substrate or well tie strip with its Metal1, contact inset by 0.07 um.
proc tie {diffusion contact x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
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
    puts "varactor: placed $name ($type) at $x $y"
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Share the units among the rows, the first rows taking one more
set fingers {}
for {set row 0} {$row < $rows} {incr row} {
    lappend fingers [expr {$units / $rows + ($row < $units % $rows)}]
}
set widest [tcl::mathfunc::max {*}$fingers]

# Set the floorplan. A row holds a dummy gate at each end. Tap k lies below row k
# and above row k - 1, so both ends of every finger have a tap.
set stripe_edge [expr {$contact_enclosure + $contact / 2.0}]
set pitch [expr {$unit_l + $contact + 2 * $contact_to_gate}]
set gate_offset [expr {$contact_enclosure + $contact + $contact_to_gate}]
set head [expr {$poly_contact_space + $contact + $contact_enclosure}]
set stub_top [expr {$contact_enclosure + $contact + $metal_enclosure}]
set strap_offset [expr {$poly_contact_space + ($contact - $gate_pad) / 2.0}]
set row_pitch [expr {$tap_height + $tap_space + $unit_w + $head_clearance}]
set resistor_x [expr {$ring + 1.9}]
set bar_left [expr {$resistor_x + 1.7}]
set well_left [expr {$bar_left + 0.9}]
set left_spine [expr {$well_left + 0.2}]
set first [expr {$left_spine + $spine + $spine_space}]
set last [expr {$first + 2 * $stripe_edge + ($widest + 2) * $pitch}]
set right_spine [expr {$last + $spine_space}]
set well_right [expr {$right_spine + $spine + 0.2}]
set bar_right [expr {$well_right + 0.9}]
set well_bottom [expr {$ring + 0.4}]
set tap_bottom [expr {$well_bottom + 0.3}]
set well_top [expr {$tap_bottom + $rows * $row_pitch + $tap_height + 0.3}]
set vss_bar_y [expr {$well_top + 0.4}]
set plate_bar_y [expr {$vss_bar_y + 0.95}]
set cap_pitch [expr {$cap_side + 1.8}]
set cap_left $bar_left
set cap_bottom [expr {$plate_bar_y + $plate_bar + 0.6}]
set cap_width [expr {$cap_columns * $cap_pitch - 0.6}]
set cap_height [expr {$cap_rows * $cap_pitch - 0.6}]
set cap_top [expr {$cap_bottom + $cap_height}]
set plate_top [expr {$cap_top - 0.8}]
set top_bar_y [expr {$plate_top + 1.65}]
set width [expr {$cap_left + $cap_width + 1.0 + $ring}]
set height [expr {$top_bar_y + $top_bar + 0.7 + $ring}]
set rt_y [expr {$ring + 1.1 + $rt_l / 2.0 + 0.61}]
set rt_top [expr {$rt_y + $rt_l / 2.0 + 0.24}]
set rt_bottom [expr {$rt_y - $rt_l / 2.0 - 0.24}]
set rh_top [expr {$top_bar_y + $top_bar / 2.0}]
set rh_y [expr {$rh_top - $rh_l / 2.0 - 0.24}]
set rh_bottom [expr {$rh_y - $rh_l / 2.0 - 0.24}]

# Draw the vss ring with its substrate tie
tie psd psc 0 0 $width $ring
tie psd psc 0 [expr {$height - $ring}] $width $height
tie psd psc 0 0 $ring $height
tie psd psc [expr {$width - $ring}] 0 $width $height

# Draw the n-well and the substrate ties on both sides of the finger rows and above them
rect nwell $well_left $well_bottom $well_right $well_top
tie psd psc $bar_left 0 [expr {$bar_left + 0.5}] [expr {$vss_bar_y + 0.5}]
tie psd psc [expr {$bar_right - 0.5}] 0 $bar_right [expr {$vss_bar_y + 0.5}]
tie psd psc $bar_left $vss_bar_y $bar_right [expr {$vss_bar_y + 0.5}]

# Draw the n-well taps, each on a Metal1 rail out to the substrate tie bars
for {set tap 0} {$tap <= $rows} {incr tap} {
    set y [expr {$tap_bottom + $tap * $row_pitch}]
    rect metal1 $bar_left $y $bar_right [expr {$y + $tap_height}]
    rect nsd $first $y $last [expr {$y + $tap_height}]
    rect nsc [expr {$first + $contact_enclosure}] [expr {$y + $contact_enclosure}] \
        [expr {$last - $contact_enclosure}] [expr {$y + $tap_height - $contact_enclosure}]
}

# Draw the finger rows by hand, so that no source or drain metal runs beside a gate.
# Each stripe has one contact at its tap end, because in accumulation the charge
# reaches the gates through the well and not through the p+ stripes.
for {set row 0} {$row < $rows} {incr row} {
    set count [expr {[lindex $fingers $row] + 2}]
    set rail_top [expr {$tap_bottom + $row * $row_pitch + $tap_height}]
    set bottom [expr {$rail_top + $tap_space}]
    set top [expr {$bottom + $unit_w}]
    set next_rail [expr {$top + $head_clearance}]
    set right [expr {$first + 2 * $stripe_edge + $count * $pitch}]
    rect pdiff $first $bottom $right $top

    # Draw the gates, each with its poly contact and Metal1 pad above the diffusion
    set half [expr {$unit_l / 2.0}]
    set contact_y [expr {$top + $poly_contact_space + $contact / 2.0}]
    for {set gate 0} {$gate < $count} {incr gate} {
        set x [expr {$first + $gate_offset + $gate * $pitch + $half}]
        rect pfet [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        rect poly [expr {$x - $half}] [expr {$bottom - $poly_endcap}] [expr {$x + $half}] $bottom
        rect poly [expr {$x - $half}] $top [expr {$x + $half}] [expr {$top + $head}]
        rect metal1 [expr {$x - $gate_pad / 2.0}] [expr {$contact_y - $gate_pad / 2.0}] \
            [expr {$x + $gate_pad / 2.0}] [expr {$contact_y + $gate_pad / 2.0}]
        rect pc [expr {$x - $contact / 2.0}] [expr {$contact_y - $contact / 2.0}] \
            [expr {$x + $contact / 2.0}] [expr {$contact_y + $contact / 2.0}]

        # Tie the dummy gates at the row ends up to the next tap rail
        if {$gate == 0 || $gate == $count - 1} {
            rect metal1 [expr {$x - $gate_pad / 2.0}] $contact_y [expr {$x + $gate_pad / 2.0}] \
                [expr {$next_rail + 0.1}]
        } else {
            rect via1 [expr {$x - $via / 2.0}] [expr {$contact_y - $via / 2.0}] \
                [expr {$x + $via / 2.0}] [expr {$contact_y + $via / 2.0}]
        }
    }

    # Join every stripe to the tap rail below through a stub
    for {set stripe 0} {$stripe <= $count} {incr stripe} {
        set x [expr {$first + $stripe_edge + $stripe * $pitch}]
        rect metal1 [expr {$x - $stub_width / 2.0}] [expr {$rail_top - 0.1}] [expr {$x + $stub_width / 2.0}] \
            [expr {$bottom + $stub_top}]
        rect pdc [expr {$x - $contact / 2.0}] [expr {$bottom + $contact_enclosure}] \
            [expr {$x + $contact / 2.0}] [expr {$bottom + $contact_enclosure + $contact}]
    }

    # Strap the inner gates on Metal2 between the spines
    set strap_bottom [expr {$top + $strap_offset}]
    if {$row == 0} {set spine_bottom $strap_bottom}
    rect metal2 $left_spine $strap_bottom [expr {$right_spine + $spine}] [expr {$strap_bottom + $gate_strap}]
}

# Run the gate spines up both ends of the rows to the bottom plate bar
set left_top [expr {max($rt_top + 0.25, $plate_bar_y + $plate_bar)}]
rect metal2 $left_spine $spine_bottom [expr {$left_spine + $spine}] $left_top
rect metal2 $right_spine $spine_bottom [expr {$right_spine + $spine}] [expr {$plate_bar_y + $plate_bar}]
foreach x [list $left_spine $right_spine] {
    stack 2 5 $x [expr {$plate_bar_y + 0.1}] [expr {$x + $spine}] [expr {$plate_bar_y + $plate_bar - 0.1}]
}

# Place the DC block, its top plates on ind_tune and its bottom plates on gates
set cap_x [expr {$cap_left + $cap_width / 2.0}]
set cap_y [expr {$cap_bottom + $cap_height / 2.0}]
device cap_cmim XCB $cap_x $cap_y w $cap_side l $cap_side nx $cap_columns ny $cap_rows

# Join the bottom plates in one Metal5 sheet that reaches down over the plate bar, and the
# top plate columns along the top. The generator joins each column's units with tabs at
# the column's centre. Filling the 0.6 um gaps between the bottom plates takes their edge
# fringe off the substrate.
rect metal5 $cap_left $plate_bar_y [expr {$cap_left + $cap_width}] $cap_top
rect metal6 [expr {$resistor_x - 0.82}] $top_bar_y [expr {$cap_left + $cap_width}] [expr {$top_bar_y + $top_bar}]
for {set column 0} {$column < $cap_columns} {incr column} {
    set x [expr {$cap_left - 0.3 + ($column + 0.5) * $cap_pitch}]
    rect metal6 [expr {$x - 0.82}] [expr {$plate_top - 0.1}] [expr {$x + 0.82}] [expr {$top_bar_y + 0.5}]
}

# Place the tuning feed resistor beside the rows, its gates end joined to the left spine
device rppd XRT $resistor_x $rt_y w $rt_w l $rt_l bar 0 guard 0
rect metal2 [expr {$resistor_x - 0.43}] [expr {$rt_top - 0.25}] [expr {$left_spine + $spine}] [expr {$rt_top + 0.25}]
rect metal2 0 [expr {$rt_bottom - 0.25}] [expr {$resistor_x + 0.43}] [expr {$rt_bottom + 0.25}]

# Place the hold resistor beside the top plates, its ind_tune end under the top plate bar
device rppd XRH $resistor_x $rh_y w $rh_w l $rh_l bar 0 guard 0
stack 2 5 [expr {$resistor_x - 0.4}] [expr {$rh_top - 0.4}] [expr {$resistor_x + 0.4}] [expr {$rh_top + 0.4}]
rect via5 [expr {$resistor_x - 0.31}] [expr {$rh_top - 0.31}] [expr {$resistor_x + 0.31}] [expr {$rh_top + 0.31}]
rect metal2 0 [expr {$rh_bottom - 0.25}] [expr {$resistor_x + 0.43}] [expr {$rh_bottom + 0.25}]

# Label the ports
set middle [expr {$cap_left + $cap_width / 2.0}]
pin ind_tune metal6 [expr {$middle - 1.0}] $top_bar_y [expr {$middle + 1.0}] [expr {$top_bar_y + $top_bar}] 1
pin vtune metal2 0 [expr {$rt_bottom - 0.25}] $ring [expr {$rt_bottom + 0.25}] 2
pin vhold metal2 0 [expr {$rh_bottom - 0.25}] $ring [expr {$rh_bottom + 0.25}] 3
pin vss metal1 [expr {$width / 2.0 - 1.0}] 0 [expr {$width / 2.0 + 1.0}] $ring 4

# Check with Magic's rules and write the GDS
select top cell
puts "varactor: cell bounds [box values] um"
drc on
drc check
drc catchup
set errors [drc list count total]
puts "varactor: $errors Magic DRC errors"
if {$errors > 0} {
    puts [drc listall why]
}
gds write varactor
puts "varactor: wrote varactor.gds"
quit -noprompt
