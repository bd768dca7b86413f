# dubhe-tank tuning varactor layout

# varactor units, as in cells/varactor.spice
set units 320
set rows 3
set unit_w 2
set unit_l 0.35

# DC block as an array of equal cap_cmim units
set cap_columns 4
set cap_rows 3
set cap_side 28.85

# tuning feed and tank hold resistors
set rt_w 1
set rt_l 16
set rh_w 1
set rh_l 12

# wiring sizes in um
set ring 0.8
set row_pitch 3.4
set spine 0.6
set gate_strap 0.55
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

# Share the units among the rows, the first rows taking one more, and add a dummy at each end
set fingers {}
for {set row 0} {$row < $rows} {incr row} {
    lappend fingers [expr {$units / $rows + ($row < $units % $rows) + 2}]
}
set widest [tcl::mathfunc::max {*}$fingers]

# Set the floorplan. Every finger row keeps the generator's geometry: stripe i lies
# i * (l + 0.38) from the first, the diffusion spans -1.095 to 0.905 about the
# origin, and the gate contacts lie at 1.045 to 1.205.
set pitch [expr {$unit_l + 0.38}]
set resistor_x [expr {$ring + 1.9}]
set bar_left [expr {$resistor_x + 1.7}]
set well_left [expr {$bar_left + 0.9}]
set first [expr {$well_left + 0.5}]
set last [expr {$first + $widest * $pitch}]
set well_right [expr {$last + 0.5}]
set bar_right [expr {$well_right + 0.9}]
set row_y [expr {$ring + 2.45}]
set top_row_y [expr {$row_y + ($rows - 1) * $row_pitch}]
set well_bottom [expr {$row_y - 2.05}]
set well_top [expr {$top_row_y + 1.6}]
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

# Place the finger rows, each above its own n-well tap and vss rail
set mosopts {guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0}
for {set row 0} {$row < $rows} {incr row} {
    set count [lindex $fingers $row]
    set y [expr {$row_y + $row * $row_pitch}]
    set end [expr {$first + $count * $pitch}]
    device sg13_lv_pmos varactor_row$row [expr {($first + $end) / 2.0}] $y \
        w $unit_w l $unit_l nf $count {*}$mosopts

    # Draw the tap, whose rail also joins every source and drain stripe to vss
    rect metal1 $bar_left [expr {$y - 1.8}] $bar_right [expr {$y - 1.0}]
    rect nsd [expr {$first - 0.15}] [expr {$y - 1.745}] [expr {$last + 0.15}] [expr {$y - 1.445}]
    rect nsc [expr {$first - 0.08}] [expr {$y - 1.675}] [expr {$last + 0.08}] [expr {$y - 1.515}]

    # Tie each dummy gate to the outer stripe beside it
    foreach {stripe side} [list $first 1 $end -1] {
        set inner [expr {$stripe + $side * 0.52}]
        rect metal1 [expr {min($stripe - $side * 0.13, $inner)}] [expr {$y + 1.045}] \
            [expr {max($stripe - $side * 0.13, $inner)}] [expr {$y + 1.205}]
        rect metal1 [expr {$stripe - 0.13}] [expr {$y + 0.8}] [expr {$stripe + 0.13}] [expr {$y + 1.205}]
    }

    # Strap the inner gates on Metal1 and Metal2, with a via over each contact
    set gate_first [expr {$first + 1.5 * $pitch}]
    set gate_last [expr {$end - 1.5 * $pitch}]
    rect metal1 [expr {$gate_first - 0.155}] [expr {$y + 1.045}] [expr {$gate_last + 0.155}] [expr {$y + 1.345}]
    for {set gate 1} {$gate < $count - 1} {incr gate} {
        set x [expr {$first + ($gate + 0.5) * $pitch}]
        rect via1 [expr {$x - 0.1}] [expr {$y + 1.095}] [expr {$x + 0.1}] [expr {$y + 1.295}]
    }
    rect metal2 [expr {$first - 0.1 - $spine}] [expr {$y + 1.0}] [expr {$last + 0.1 + $spine}] \
        [expr {$y + 1.0 + $gate_strap}]
}

# Run the gate spines up both ends of the rows to the bottom plate bar
set spine_bottom [expr {$row_y + 1.0}]
set left_spine [expr {$first - 0.1 - $spine}]
set right_spine [expr {$last + 0.1}]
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

# Join the bottom plate columns along the bottom and the top plate columns along the top
# The generator joins each column's units with tabs at the column's centre.
rect metal5 $cap_left $plate_bar_y [expr {$cap_left + $cap_width}] [expr {$plate_bar_y + $plate_bar}]
rect metal6 [expr {$resistor_x - 0.82}] $top_bar_y [expr {$cap_left + $cap_width}] [expr {$top_bar_y + $top_bar}]
for {set column 0} {$column < $cap_columns} {incr column} {
    set x [expr {$cap_left - 0.3 + ($column + 0.5) * $cap_pitch}]
    rect metal5 [expr {$x - 0.5}] [expr {$plate_bar_y + 0.5}] [expr {$x + 0.5}] [expr {$cap_bottom + 0.1}]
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
