# dubhe-tank clock divider layout

# Start from an empty top cell, because load would read the last run's divider.mag
drc off
if {[file exists divider.mag]} {file delete divider.mag}
load divider

# Set the stripe grid and the heights, in um. NMOS sit below four Metal2 tracks and
# PMOS above them. Gates reach the tracks on Metal1 and drains on Metal3. From the
# stop detector on, the PMOS row is raised to make room for a fifth track, the reset.
set pitch 0.51
set ntop 2.9
set track0 [expr {$ntop + 0.63}]
set pbot [expr {$track0 + 3 * 0.52 + 0.63}]
set front_pbot $pbot
set step [expr {35 * $pitch}]
set left [expr {-2 * $pitch - 0.5}]
set right [expr {76 * $pitch + 0.5}]
set mosopts {l 0.13 guard 0 viasrc 0 viadrn 0 viagate 0}

# Define the drawing helpers
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc slot {index} {return [expr {$index * $::pitch}]}

# Keep the reset track 0.3 um further from the q tracks than the grid, because its
# coupling loads every q.
proc track {index} {
    if {$index == 4} {return [expr {$::track0 + 0.52 * 4 + 0.3}]}
    return [expr {$::track0 + 0.52 * $index}]
}

# Paint a 0.2 um via for each layer in vias, centred on x y.
proc via {x y vias} {
    foreach layer $vias {rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
}

# Paint a pad of at least the minimum area of Metal2 to Metal5 around a via.
proc pad {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.26}] [expr {$x + 0.15}] [expr {$y + 0.26}]
}

proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - 0.13}] [expr {max($x1, $x2)}] [expr {$y + 0.13}]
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
}

# Place a MOS row device. nets names each source or drain stripe from the left
# ("-" for a shared inner diffusion), gates each gate, or one net for tied fingers.
proc mos {row name first w nets gates} {
    global pitch ntop pbot mosopts
    set fingers [expr {[llength $nets] - 1}]
    set tied [expr {[llength $gates] == 1 && $fingers > 1}]
    set x [expr {[slot $first] + $fingers * $pitch / 2.0}]
    if {$row eq "n"} {
        set y [expr {$ntop - $w / 2.0 + 0.095}]
        device sg13_lv_nmos $name $x $y w $w nf $fingers topc 1 botc 0 conn_gates $tied {*}$mosopts
    } else {
        set y [expr {$pbot + $w / 2.0 - 0.095}]
        device sg13_lv_pmos $name $x $y w $w nf $fingers topc 0 botc 1 conn_gates $tied {*}$mosopts
    }
    set index $first
    foreach net $nets {
        set xs [slot $index]
        if {$net in {vss vddd}} {
            tie $row $xs $w
        } elseif {$net ne "-"} {
            lappend ::drains($net) [list $row $xs $pbot]
        }
        incr index
    }
    set index $first
    foreach net $gates {
        if {$net ne "-"} {lappend ::gates($net) [list $row [expr {[slot $index] + $pitch / 2.0}] $pbot]}
        incr index
    }
}

# Run a source stripe to its rail on Metal1.
proc tie {row x w} {
    if {$row eq "n"} {
        vline m1 $x 0.25 [expr {$::ntop - $w + 0.08}]
    } else {
        vline m1 $x [expr {$::pbot + $w - 0.08}] [expr {$::pbot + 2.65}]
    }
}

# Lift a drain stripe to Metal3 and run it to the track at height y. pbot is the
# PMOS row's bottom where the stripe sits.
proc drain {row x y pbot} {
    global ntop
    if {$row eq "n"} {
        via $x [expr {$ntop - 0.22}] {via1 via2}
        vline m2 $x [expr {$ntop - 0.37}] [expr {$ntop + 0.2}]
        vline m3 $x [expr {$ntop - 0.37}] [expr {$y + 0.15}]
    } else {
        via $x [expr {$pbot + 0.22}] {via1 via2}
        vline m2 $x [expr {$pbot - 0.2}] [expr {$pbot + 0.37}]
        vline m3 $x [expr {$y - 0.15}] [expr {$pbot + 0.37}]
    }
    via $x $y via2
}

# Run a gate contact to the track at height y on Metal1.
proc gate {row x y pbot} {
    if {$row eq "n"} {
        vline m1 $x [expr {$::ntop + 0.14}] [expr {$y + 0.15}]
    } else {
        vline m1 $x [expr {$y - 0.15}] [expr {$pbot - 0.14}]
    }
    via $x $y via1
}

# Draw a net's track and join every pin of the net to it. extra lists more x to reach.
proc route {net index {extra {}}} {
    set y [track $index]
    set xs $extra
    if {[info exists ::drains($net)]} {
        foreach pin $::drains($net) {
            lassign $pin row x base
            drain $row $x $y $base
            lappend xs $x
        }
    }
    if {[info exists ::gates($net)]} {
        foreach pin $::gates($net) {
            lassign $pin row x base
            gate $row $x $y $base
            lappend xs $x
        }
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.16, $low + 0.6)}]
    hline m2 $y $low $high
}

proc pin {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# Draw the rails with their substrate and well ties, the vddd rail in two parts
# joined at the step
proc nrail {pbot x1 x2} {
    rect nwell $x1 [expr {$pbot - 0.45}] $x2 [expr {$pbot + 3.2}]
    rect m1 $x1 [expr {$pbot + 2.4}] $x2 [expr {$pbot + 2.9}]
    rect nsubdiff [expr {$x1 + 0.3}] [expr {$pbot + 2.5}] [expr {$x2 - 0.3}] [expr {$pbot + 2.8}]
    rect nsc [expr {$x1 + 0.37}] [expr {$pbot + 2.57}] [expr {$x2 - 0.37}] [expr {$pbot + 2.73}]
}

set raised [expr {$pbot + 0.52 + 0.3}]
rect m1 $left 0 $right 0.5
rect psubdiff [expr {$left + 0.1}] 0.1 [expr {$right - 0.1}] 0.4
rect psc [expr {$left + 0.17}] 0.17 [expr {$right - 0.17}] 0.33
nrail $pbot $left $step
nrail $raised $step $right
rect m1 [expr {$step - 0.3}] [expr {$pbot + 2.4}] [expr {$step + 0.3}] [expr {$raised + 2.9}]

# Place the input stage, boost, offset stage and the two gain inverters
mos n input_mn 0 2 {vss amplified vss} {input}
mos p input_mp 0 2 {vddd amplified vddd amplified vddd} {input}
mos n boost_mn 5 2 {vss boosted} {amplified}
mos p boost_mp 5 2 {vddd boosted vddd} {amplified}
mos n offset_mn 9 2 {vss shifted} {coupled}
mos p offset_mp 9 2 {vddd shifted vddd} {coupled}
mos n restore_mn 12 2 {vss restored} {shifted}
mos p restore_mp 12 2 {vddd restored vddd} {shifted}
mos n sharpen_mn 15 2 {vss sharpened} {restored}
mos p sharpen_mp 15 2 {vddd sharpened vddd} {restored}

# Place the enable gate and clock buffers
mos n MN4_MN5 18 2 {squared - vss} {sharpened en}
mos p MP4 18 2 {squared vddd} {sharpened}
mos p MP5 20 1 {vddd squared} {en}
mos n MN6 22 2 {vss clock} {squared}
mos p MP6 22 2 {vddd clock vddd} {squared}
mos n MN7 25 2 {vss clock_bar} {clock}
mos p MP7 25 2 {vddd clock_bar vddd} {clock}
mos n MN8 28 2 {vss clk_out vss clk_out} {clock_bar}
mos p MP8 28 2 {vddd clk_out vddd clk_out vddd clk_out vddd} {clock_bar}

# Place the clock stop detector and its reset driver, under the raised PMOS row
set pbot $raised
mos n MN40 35 1 {vss stopped} {clock}
mos n MN41 37 0.5 {vss running} {stopped}
mos p MP41 37 1 {vddd running} {stopped}
mos n MN42 39 0.5 {vss reset} {running}
mos p MP42 39 1 {vddd reset} {running}

# Place one TSPC stage from slot first. Its clock, data and output tracks alternate so
# that the output continues on the next stage's clock track. The reset NMOS is one
# more finger, beside the q drain for a stage that holds q and beside the output NMOS
# for one that holds b. A stage given a pull-up width draws that PMOS as two fingers.
proc tspc {stage first clock out held wide narrow nmos_out pmos_latch pmos_out {pullup 0}} {
    set q ${stage}_q
    set a ${stage}_a
    set b ${stage}_b
    mos p ${stage}_pa $first $wide [list vddd - $a] [list $q $clock]
    mos p ${stage}_pb [expr {$first + 3}] $pmos_latch [list vddd $b] [list $clock]
    if {$pullup > 0} {
        mos p ${stage}_pq [expr {$first + 5}] [expr {$pullup / 2.0}] [list vddd $q vddd] [list $b]
    } else {
        mos p ${stage}_pq [expr {$first + 5}] $wide [list vddd $q] [list $b]
    }

    # Keep the output PMOS gate off the column of a reset gate below it
    set outslot [expr {$held eq "q" ? $first + 8 : $first + 7}]
    mos p ${stage}_pout $outslot $pmos_out [list vddd $out] [list $q]
    mos n ${stage}_na $first $narrow [list vss $a] [list $q]
    mos n ${stage}_nb [expr {$first + 2}] $wide [list $b - vss] [list $a $clock]
    if {$held eq "q"} {
        mos n ${stage}_nq [expr {$first + 5}] $wide [list vss - $q vss] [list $b $clock reset]
        mos n ${stage}_nout [expr {$first + 9}] $nmos_out [list $out vss] [list $q]
    } else {
        mos n ${stage}_nq [expr {$first + 5}] $wide [list vss - $q] [list $b $clock]
        mos n ${stage}_nout [expr {$first + 8}] $nmos_out [list $out vss $b] [list $q reset]
    }
}

tspc first 41 clock first_out q 2 1 1 1.5 2 3
tspc second 52 first_out second_out b 1 0.5 0.5 1 1
tspc third 63 second_out third_out q 1 0.5 0.5 1 1

# Place the div8 driver
mos n MN36 74 2 {vss div8} {third_out}
mos p MP36 74 2 {vddd div8 vddd} {third_out}

# Route the channel tracks
route input 0 [list [slot -2]]
route coupled 0 [list [slot 8]]
route restored 0
route en 0
route clock 0
route first_out 0
route second_out 0
route third_out 0
route amplified 1
route shifted 1
route sharpened 1
route clock_bar 1
route first_b 1
route second_b 1
route third_b 1
route div8 1 [list [slot 76]]
route squared 2
route clk_out 2
route first_a 2
route second_a 2
route third_a 2
route boosted 3
route first_q 3
route second_q 3
route third_q 3
route running 2
route stopped 3
route reset 4

# Lift a resistor's top terminal at x to Metal4 and run it up to the vddd rail.
proc rail {x top} {
    set rail [expr {$::pbot + 2.65}]
    via $x $top {via2 via3}
    pad m2 $x $top
    pad m3 $x $top
    vline m4 $x [expr {$top - 0.15}] [expr {$rail + 0.15}]
    via $x $rail {via1 via2 via3}
    pad m2 $x $rail
    pad m3 $x $rail
}

# Place a feedback or bias resistor below the rails, its guard ring top at -0.6 and
# tied to vss. It returns the heights of its top and bottom terminals.
proc resistor {name x length} {
    set y [expr {-0.6 - $length / 2.0 - 1.14}]
    device rhigh $name $x $y w 0.5 l $length bar 0
    rect m1 [expr {$x - 0.3}] -0.8 [expr {$x + 0.3}] 0.1
    return [list [expr {$y + $length / 2.0 + 0.24}] [expr {$y - $length / 2.0 - 0.24}]]
}

# Place the input coupling capacitor beside the input stage, bottom plate to the input track
device cap_cmim XCC -6.62 4.6 w 8 l 8
set y [track 0]
rect m5 -2.12 [expr {$y - 0.3}] [expr {[slot -2] + 0.16}] [expr {$y + 0.3}]
via [slot -2] $y {via2 via3 via4}
pad m4 [slot -2] $y

# Join the input stage feedback resistor, input above and amplified below
set x [slot -2]
lassign [resistor input_rf $x 18] top bottom
via $x $top via2
pad m2 $x $top
vline m3 $x [expr {$top - 0.15}] [expr {[track 0] + 0.15}]
hline m2 $bottom $x [expr {[slot 1] + 0.15}]
via [slot 1] $bottom via2
vline m3 [slot 1] [expr {$bottom - 0.15}] [expr {$ntop - 0.3}]

# Place the second coupling capacitor, top plate through TopMetal1 to the boost drains
device cap_cmim XCC2 4.6 -4.9 w 6 l 6
set x [slot 6]
vline m3 $x [track 3] -0.84
via $x -0.69 {via3 via4}
pad m4 $x -0.69
rect via5 [expr {$x - 0.31}] -1.0 [expr {$x + 0.31}] -0.38
rect m6 [expr {$x - 0.82}] -2.3 [expr {$x + 0.82}] -0.06

# Join its bottom plate to the offset stage gate
set x [slot 8]
via $x [track 0] via2
vline m3 $x [expr {[track 0] + 0.15}] -1.75
via $x -1.6 {via3 via4}
pad m4 $x -1.6

# Join the offset stage feedback resistor, coupled above and shifted below
set x 9.56
lassign [resistor offset_rf $x 9] top bottom
rect m5 8.0 -1.8 [expr {$x + 0.3}] -1.3
via $x $top {via2 via3 via4}
pad m3 $x $top
pad m4 $x $top
set lane -0.9
vline m3 [slot 10] [track 1] [expr {$lane - 0.15}]
via [slot 10] $lane via3
hline m4 $lane [expr {[slot 10] - 0.16}] 8.61
via 8.45 $lane via3
vline m3 8.45 [expr {$lane + 0.15}] [expr {$bottom - 0.15}]
via 8.45 $bottom via2
hline m2 $bottom 8.3 $x

# Split the 108 um bias resistor into six 18 um segments in series, ends at the top.
set previous $x
for {set index 0} {$index < 6} {incr index} {
    set x [expr {11.85 + 2.22 * $index}]
    lassign [resistor offset_rb$index $x 18] top bottom
    set link [expr {$index % 2 ? $bottom : $top}]
    hline m2 $link $previous $x
    set previous $x
}
rail $x $top

# Split the 72 um detector resistor the same way, stopped at the first top and vddd
# at the last. Its stopped end reaches the detector drain on Metal3 below the rail.
set first_x [expr {$x + 2.22}]
for {set index 0} {$index < 4} {incr index} {
    set x [expr {$first_x + 2.22 * $index}]
    lassign [resistor stop_rs$index $x 18] top bottom
    if {$index > 0} {
        set link [expr {$index % 2 ? $bottom : $top}]
        hline m2 $link $previous $x
    }
    set previous $x
}
rail $x $top
set lane -0.8
via $first_x $top via2
pad m2 $first_x $top
vline m3 $first_x [expr {$top - 0.15}] [expr {$lane + 0.13}]
hline m3 $lane [slot 36] $first_x
vline m3 [slot 36] [expr {$lane - 0.13}] [expr {$ntop - 0.3}]

# Label the ports
rect m6 -7.62 3.6 -5.62 5.6
pin buf_out m6 -6.62 4.6 1
pin en m2 [slot 20] [track 0] 2
pin clk_out m2 [slot 31] [track 2] 3
pin div8 m2 [slot 75.5] [track 1] 4
pin vddd m1 [expr {$left + 0.5}] [expr {$front_pbot + 2.45}] 5
pin vss m1 [expr {$left + 0.5}] 0.45 6

# Write the cell views and the GDS
select top cell
save divider
writeall force
gds write divider
quit -noprompt
