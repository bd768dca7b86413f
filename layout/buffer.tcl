# dubhe-tank output buffer layout

# device sizes, as in cells/buffer.spice
set cc_w 14
set cc_l 14
set rb_w 0.5
set rb_l 36
set mf_w 40
set mf_l 0.13
set mf_nf 10
set mft_w 35
set mft_l 0.5
set mft_nf 7

# The bias resistor is drawn as this many equal segments in series, so that it fits beside
# the follower with both ends at the top. LVS merges them back into the schematic's one.
set rb_segments 6

# wiring sizes in um
set strap 0.4
set rail 0.5

# The segments are separate cells on a 1.25 um pitch. tools/gds_layers.py draws EXTBlock
# over each one's salicide block, 0.2 um beyond the poly, and EXTBlock needs 0.31 um of
# space (EXTB.b). The generator's own nx array is closer and fails.
set res_pitch 1.25

# paint one layer over a box in um
proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paint metals BOTTOM to TOP over a box, with a via between each pair
proc stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {
        paint_box metal$level $x1 $y1 $x2 $y2
    }
    for {set level $bottom} {$level < $top} {incr level} {
        paint_box via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] \
            [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# place a generated device with its lower left corner at a point, return its bounds
proc place {device name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set bounds [box values]
    select clear
    puts "buffer: placed $name ($device) at $bounds"
    return $bounds
}

# label a port on a metal box
proc port_label {name layer index x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# check the sizes that this floorplan can draw
if {$cc_w > 30 || $cc_l > 30} {
    error "cap_cmim sides over 30 um need an array, which this script does not draw"
}
if {$rb_segments % 2 != 0} {
    error "rb_segments must be even, so that both resistor ends come out at the top"
}

# start from an empty cell, since load would read a buffer.mag left in the folder
if {[file exists buffer.mag]} {file delete buffer.mag}
load buffer
units microns
snap internal

# Every transistor keeps the generator's geometry: source and drain stripe i is centred
# 0.15 + i * (l + 0.38) from the left edge, the diffusion starts 0.18 above the bottom,
# and the gate contacts lie 0.32 to 0.48 above the diffusion.
set mf_finger [expr {double($mf_w) / $mf_nf}]
set mft_finger [expr {double($mft_w) / $mft_nf}]
set mf_pitch [expr {$mf_l + 0.38}]
set mft_pitch [expr {$mft_l + 0.38}]
set fet_options {guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
proc stripe_x {left pitch index} {
    return [expr {$left + 0.15 + $index * $pitch}]
}

# place the coupling capacitor at the origin, top plate up
set bounds [place cap_cmim xcc 0 0 w $cc_w l $cc_l]
set cap_right [lindex $bounds 2]
set cap_top [lindex $bounds 3]

# place the tail, then the follower above it
set column [expr {$cap_right + 1.2}]
set tail_y 1.0
set bounds [place sg13_lv_nmos xmft $column $tail_y w $mft_finger l $mft_l nf $mft_nf {*}$fet_options]
set tail_right [lindex $bounds 2]
set tail_gate_y [expr {$tail_y + $mft_finger + 0.32}]
set vdd_y [expr {$tail_gate_y + $strap + 0.28}]
set follower_y [expr {$vdd_y + $rail + 0.15}]
set bounds [place sg13_lv_nmos xmf $column $follower_y w $mf_finger l $mf_l nf $mf_nf {*}$fet_options]
set follower_right [lindex $bounds 2]
set follower_gate_y [expr {$follower_y + $mf_finger + 0.32}]

# place the resistor segments beside the follower
# Their own via stacks are left out, because each Metal2 pad is under the minimum area.
set segment_l [expr {double($rb_l) / $rb_segments}]
set res_x [expr {$follower_right + 0.8}]
set res_y [expr {$vdd_y + $rail + 0.3}]
for {set i 0} {$i < $rb_segments} {incr i} {
    set x [expr {$res_x + $i * $res_pitch}]
    place rhigh xrb$i $x $res_y w $rb_w l $segment_l bar 0 guard 0 vias 0
}
set pad_top [expr {$res_y + $segment_l + 0.52}]
set pad_bottom [expr {$res_y + 0.04}]
proc segment_x {index} {
    global res_x rb_w res_pitch
    return [expr {$res_x + $rb_w / 2.0 + $index * $res_pitch}]
}
set last_x [segment_x [expr {$rb_segments - 1}]]
set right [expr {max($tail_right, $last_x + 0.8) + 0.5}]

# draw the substrate tie and vss rail under the tail
paint_box psd [expr {$column - 0.3}] 0 $right 0.6
paint_box psc [expr {$column - 0.23}] 0.07 [expr {$right - 0.07}] 0.53
paint_box metal1 [expr {$column - 0.3}] 0 $right 0.6

# join the tail sources to the rail and the drains to a Metal2 strap
set drain_top [expr {$tail_y + 0.18 + $mft_finger - 0.07}]
for {set i 0} {$i <= $mft_nf} {incr i} {
    set x [stripe_x $column $mft_pitch $i]
    if {$i % 2 == 0} {
        paint_box metal1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] [expr {$tail_y + 0.3}]
    } else {
        paint_box via1 [expr {$x - 0.1}] [expr {$drain_top - 1.0}] [expr {$x + 0.1}] [expr {$drain_top - 0.2}]
    }
}
set out_bottom [expr {$drain_top - 1.13}]
set out_top [expr {$drain_top - 0.08}]
paint_box metal2 [expr {[stripe_x $column $mft_pitch 1] - 0.15}] $out_bottom $right $out_top

# strap the tail gates (vbuf)
set x [expr {[stripe_x $column $mft_pitch 0] + $mft_pitch / 2.0 - 0.2}]
paint_box metal1 $x $tail_gate_y $right [expr {$tail_gate_y + $strap}]

# draw the vdd rail between tail and follower
paint_box metal1 $column $vdd_y $right [expr {$vdd_y + $rail}]

# join the follower drains to the vdd rail and its sources to the tail drains
# The Metal2 plate is the follower's source strap, as wide as the follower and about 3 um long.
set bottom [expr {$follower_y + 0.25}]
for {set i 0} {$i <= $mf_nf} {incr i} {
    set x [stripe_x $column $mf_pitch $i]
    if {$i % 2 == 1} {
        paint_box metal1 [expr {$x - 0.13}] [expr {$vdd_y + 0.1}] [expr {$x + 0.13}] [expr {$bottom + 0.1}]
    } else {
        paint_box via1 [expr {$x - 0.1}] [expr {$bottom + 0.05}] [expr {$x + 0.1}] [expr {$bottom + 0.75}]
    }
}
paint_box metal2 $column $out_bottom $follower_right [expr {$bottom + 0.8}]

# strap the follower gates (bg) to the capacitor's bottom plate
# Via4 must stay 0.81 um from the MIM (MIM.i), so the stack sits on a Metal5 tab.
set bg_bottom $follower_gate_y
set bg_top [expr {$follower_gate_y + $strap}]
set stack_x [expr {$cap_right + 0.2}]
set jog_x [expr {$follower_right + 0.3}]
paint_box metal1 $stack_x $bg_bottom [expr {$jog_x + 0.4}] $bg_top
stack 1 5 $stack_x [expr {$bg_bottom - 0.15}] [expr {$stack_x + 0.7}] [expr {$bg_top + 0.15}]
paint_box metal5 [expr {$cap_right - 0.2}] [expr {$bg_bottom - 0.15}] [expr {$stack_x + 0.7}] [expr {$bg_top + 0.15}]

# run bg up beside the resistor to its first segment
paint_box metal1 $jog_x $bg_bottom [expr {$jog_x + 0.4}] [expr {$pad_top + 0.3}]
paint_box metal1 $jog_x $pad_top [expr {[segment_x 0] + 0.23}] [expr {$pad_top + 0.3}]

# join the resistor segments in series
for {set i 0} {$i < $rb_segments - 1} {incr i} {
    set y [expr {$i % 2 == 0 ? $pad_bottom : $pad_top}]
    paint_box metal1 [expr {[segment_x $i] - 0.23}] $y [expr {[segment_x [expr {$i + 1}]] + 0.23}] [expr {$y + 0.3}]
}

# take the last segment down to the vdd rail
set vdd_x [expr {$last_x + 0.6}]
paint_box metal1 [expr {$last_x - 0.23}] $pad_top [expr {$vdd_x + 0.4}] [expr {$pad_top + 0.3}]
paint_box metal1 $vdd_x $vdd_y [expr {$vdd_x + 0.4}] [expr {$pad_top + 0.3}]

# label the ports, ind_gate on the top plate and the rest at the right edge
set middle [expr {$cap_top / 2.0}]
port_label ind_gate metal6 1 1.0 [expr {$middle - 0.5}] 2.0 [expr {$middle + 0.5}]
port_label vbuf metal1 2 [expr {$right - 0.4}] $tail_gate_y $right [expr {$tail_gate_y + $strap}]
port_label buf_out metal2 3 [expr {$right - 0.4}] $out_bottom $right $out_top
port_label vdd metal1 4 [expr {$right - 0.4}] $vdd_y $right [expr {$vdd_y + $rail}]
port_label vss metal1 5 [expr {$right - 0.4}] 0 $right 0.6

# check with Magic's rules and write the GDS
select top cell
puts "buffer: cell bounds [box values] um"
drc check
drc catchup
set errors [drc list count total]
puts "buffer: $errors Magic DRC errors"
if {$errors > 0} {
    puts [drc listall why]
}
gds write buffer
puts "buffer: wrote buffer.gds"
quit -noprompt
