# A generated device turned (rotate 90 is clockwise) and moved so that the centre of its
# diffusion sits at (x, y).
proc unit {name x y turn device args} {
    set here [cellname list self]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    load [instance list celldef $name]
    select top cell
    set cell [box values]
    select area ndiff,pdiff,ndiffc,pdiffc,nfet,pfet
    set diff [select bbox]
    select clear
    load $here
    set rx [expr {([lindex $diff 0] + [lindex $diff 2] - [lindex $cell 0] - [lindex $cell 2]) / 2.0}]
    set ry [expr {([lindex $diff 1] + [lindex $diff 3] - [lindex $cell 1] - [lindex $cell 3]) / 2.0}]
    set matrix [dict get {"" {1 0 0 1} "rotate 90" {0 1 -1 0} "upsidedown" {1 0 0 -1} "sideways" {-1 0 0 1}} $turn]
    lassign $matrix a b c d
    select cell $name
    if {$turn ne ""} {eval $turn}
    set box [box values]
    set cx [expr {([lindex $box 0] + [lindex $box 2]) / 2.0 + $a * $rx + $b * $ry}]
    set cy [expr {([lindex $box 1] + [lindex $box 3]) / 2.0 + $c * $rx + $d * $ry}]
    set unit 200.0      ;# internal units per um
    move [format %.3fum [expr {$x - $cx / $unit}]] [format %.3fum [expr {$y - $cy / $unit}]]
    select clear
}

# MET2 TRACKS
# Every met2 shape is recorded with its net, and the script stops where two nets come closer
# than the spacing rule, so that a crossing is found here and not as a short in LVS.
set met2_shapes {}

proc m2 {net x0 y0 x1 y1} {
    set gap 0.14
    foreach {other a0 b0 a1 b1} $::met2_shapes {
        if {$other ne $net && $x0 < $a1 + $gap && $a0 < $x1 + $gap && $y0 < $b1 + $gap && $b0 < $y1 + $gap} {
            error "met2 of $net at ($x0 $y0 $x1 $y1) meets $other at ($a0 $b0 $a1 $b1)"
        }
    }
    lappend ::met2_shapes $net $x0 $y0 $x1 $y1
    rect metal2 $x0 $y0 $x1 $y1
}

# A via1 at (x, y) with its met2 pad recorded
proc pin {net x y} {
    via $x $y
    m2 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A met2 track at x from a via at (x, y) to a via on the bus of the net
proc lift {net x y} {
    set bus [expr {[dict get $::buses $net] + 0.25}]
    pin $net $x $y
    pin $net $x $bus
    m2 $net [expr {$x - 0.16}] [expr {min($y, $bus)}] [expr {$x + 0.16}] [expr {max($y, $bus)}]
}

# A met2 jog between two vias
proc jog {net x0 y0 x1 y1} {
    pin $net $x0 $y0
    pin $net $x1 $y1
    m2 $net [expr {min($x0, $x1) - 0.16}] [expr {$y0 - 0.16}] [expr {max($x0, $x1) + 0.16}] [expr {$y0 + 0.16}]
    m2 $net [expr {$x1 - 0.16}] [expr {min($y0, $y1) - 0.16}] [expr {$x1 + 0.16}] [expr {max($y0, $y1) + 0.16}]
}

# BUSES, BARS, PORTS
# Buses are met1, 0.5 um wide, bottom edges in ::buses. Those that are ports end in a met2 stub
# on the right edge.
proc buses {x0 x1} {
    dict for {net y} $::buses {
        rect metal1 $x0 $y $x1 [expr {$y + 0.5}]
    }
}

# VSS along the bottom and VDD along the top, met1 and met2 joined by a via1 array
proc bars {width height depth} {
    foreach {y0 y1} [list 0 $depth [expr {$height - $depth}] $height] {
        rect metal1 0 $y0 $width $y1
        rect metal2 0 $y0 $width $y1
        rect via1 0.3 [expr {$y0 + 0.3}] [expr {$width - 0.3}] [expr {$y1 - 0.3}]
    }
    lappend ::met2_shapes VSS 0 0 $width $depth VDD 0 [expr {$height - $depth}] $width $height
}

proc ports {names width height depth} {
    set index 1
    foreach net $names {
        if {$net in {VDD VSS}} {
            set y [expr {$net eq "VSS" ? $depth / 2.0 : $height - $depth / 2.0}]
            foreach {x0 x1} [list 0 0.4 [expr {$width - 0.4}] $width] {
                foreach layer {metal1 metal2} {
                    rect $layer $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
                    label $net c $layer
                    port make $index
                }
            }
        } else {
            set y [expr {[dict get $::buses $net] + 0.25}]
            set x [expr {$width - 1.0}]
            rect metal1 [expr {$x - 0.5}] [expr {$y - 0.25}] $x [expr {$y + 0.25}]
            pin $net $x $y
            m2 $net $x [expr {$y - 0.2}] $width [expr {$y + 0.2}]
            rect metal2 [expr {$width - 0.4}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
            label $net c metal2
            port make $index
        }
        incr index
    }
}

# MIM CAPACITORS
# The lower-left corner of the generated cell (its met3 plate) sits at (x, y). The bottom plate
# is met3 and reaches the bar under it through via2 in its right margin, because capm.8 keeps
# via2 out from under the capacitor. The top plate leaves on a met4 tab over its top or bottom
# edge to a met3 island, and drops on met2 at tab_x to its bus.
proc mim {name x y size supply net tab_x side} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    set x1 [expr {$x + $size + 1.86}]       ;# right edge of the met3 plate
    set y1 [expr {$y + $size + 0.4}]
    set margin [expr {$x + $size + 0.5}]    ;# via2 column, 0.3 um clear of the capacitor
    if {$supply eq "VSS"} {
        rect via2 $margin [expr {$y + 0.3}] [expr {$margin + 0.4}] 3.7
    } else {
        rect via2 $margin [expr {$::height - 3.7}] [expr {$margin + 0.4}] [expr {$y1 - 0.3}]
    }
    # The island keeps 1.3 um from the plate (capm.2b, capm.11).
    if {$side eq "top"} {
        set island [expr {$y1 + 1.3}]
        rect metal4 [expr {$tab_x - 0.5}] [expr {$y1 - 1.0}] [expr {$tab_x + 0.5}] [expr {$island + 1.0}]
    } else {
        set island [expr {$y - 2.3}]
        rect metal4 [expr {$tab_x - 0.5}] $island [expr {$tab_x + 0.5}] [expr {$y + 1.0}]
    }
    rect metal3 [expr {$tab_x - 0.5}] $island [expr {$tab_x + 0.5}] [expr {$island + 1.0}]
    rect via3 [expr {$tab_x - 0.25}] [expr {$island + 0.25}] [expr {$tab_x + 0.25}] [expr {$island + 0.75}]
    set y_island [expr {$island + 0.5}]
    rect via2 [expr {$tab_x - 0.2}] [expr {$y_island - 0.2}] [expr {$tab_x + 0.2}] [expr {$y_island + 0.2}]
    m2 $net [expr {$tab_x - 0.3}] [expr {$y_island - 0.3}] [expr {$tab_x + 0.3}] [expr {$y_island + 0.3}]
    set bus [expr {[dict get $::buses $net] + 0.25}]
    pin $net $tab_x $bus
    m2 $net [expr {$tab_x - 0.16}] [expr {min($y_island, $bus)}] [expr {$tab_x + 0.16}] [expr {max($y_island, $bus)}]
}

# UNIT DEVICES
# Each unit is the kit's device with its own guard ring, placed so that neighbours share a ring
# strip. Terminals leave on met2 tracks to the buses; a net of "" is left to the caller.

# An 8/2 n-channel unit drawn as the core's MTAIL: turned, gate contact to the right, ring met1
# at the bottom on the VSS bar. The source is the bottom contact row.
proc tail_unit {name x y drain gate {source VSS}} {
    unit $name $x $y {rotate 90} nfet_01v8 w 8 l 2 botc 0 viagr 100
    # The join to the ring is split in fingers under 3 um, because a solid one makes the row
    # wide metal and breaks met1.3a at the gate contact.
    if {$source eq "VSS"} {
        foreach {x0 x1} {-3.9 -1.6  -1.1 1.2  1.7 3.9} {
            rect metal1 [expr {$x + $x0}] [expr {$y - 1.7}] [expr {$x + $x1}] [expr {$y - 1.03}]
        }
    }
    if {$drain ne ""} {lift $drain [expr {$x - 2.0}] [expr {$y + 1.25}]}
    if {$gate ne ""} {lift $gate [expr {$x + 4.275}] $y}
}

# A tail unit with every terminal on VSS: gate and top row to the ring's top side
proc tail_dummy {name x y} {
    tail_unit $name $x $y "" ""
    rect metal1 [expr {$x - 4.0}] [expr {$y + 1.03}] [expr {$x + 4.39}] [expr {$y + 1.85}]
    rect metal1 [expr {$x + 4.16}] $y [expr {$x + 4.39}] [expr {$y + 1.85}]
    rect viali [expr {$x - 3.9}] [expr {$y + 1.63}] [expr {$x + 4.2}] [expr {$y + 1.8}]
}

# The tail rings' met1 stops 0.05 um short of its neighbour's, so one strip joins them.
proc tail_strip {x0 x1 y} {
    rect metal1 [expr {$x0 - 4.45}] [expr {$y - 1.83}] [expr {$x1 + 4.76}] [expr {$y - 1.6}]
}

# A small n-channel device in its own ring on the VSS bar, gate contact on top. A and B are the
# left and right diffusion columns. Columns of 0.15 um devices leave through met1 ears to vias
# 0.9 um out.
proc small_n {name x w l a b gate} {
    set y [expr {$w / 2.0 + 4.5}]
    unit $name $x $y {} nfet_01v8 w $w l $l botc 0 viagb 100
    set column [expr {$l / 2.0 + 0.145}]
    foreach net [list $a $b] side {-1 1} {
        set xc [expr {$x + $side * $column}]
        if {$net eq "VSS"} {
            rect metal1 [expr {$xc - 0.115}] [expr {$y - $w / 2.0 - 0.5}] [expr {$xc + 0.115}] [expr {$y - $w / 2.0 + 0.1}]
        } elseif {$net ne ""} {
            if {$l < 1} {
                set xe [expr {$x + $side * 0.9}]
                rect metal1 [expr {min($xc, $xe)}] [expr {$y - 0.16}] [expr {max($xc, $xe)}] [expr {$y + 0.16}]
                set xc $xe
            }
            if {[dict exists $::buses $net]} {lift $net $xc $y} else {pin $net $xc $y}
        }
    }
    set top [expr {$y + $w / 2.0}]
    rect metal1 [expr {$x - 0.16}] [expr {$top + 0.16}] [expr {$x + 0.16}] [expr {$top + 1.3}]
    lift $gate $x [expr {$top + 1.14}]
}

# A p-channel device of w/l under the VDD bar, gate contact at the bottom, ring met1 on the bar.
# The source (left column) rises into the ring. A drain that is also the gate joins the gate
# contact; a dummy ties everything to the ring.
proc upper_p {name x w l drain gate} {
    set y [expr {$::height - $::bar - $w / 2.0 - 0.4}]
    unit $name $x $y {} pfet_01v8 w $w l $l topc 0 viagt 100
    set column [expr {$l / 2.0 + 0.145}]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    set pad [expr {$bottom - 0.435}]
    rect metal1 [expr {$x - $column - 0.115}] $y [expr {$x - $column + 0.115}] [expr {$top + 0.5}]
    if {$drain eq "VDD"} {
        set half [expr {max($l / 2.0 - 0.1, 0.14)}]
        rect metal1 [expr {$x + $column - 0.115}] $y [expr {$x + $column + 0.115}] [expr {$top + 0.5}]
        rect metal1 [expr {$x - $half}] [expr {$bottom - 0.95}] [expr {$x + $half}] [expr {$pad + 0.2}]
        rect viali [expr {$x - $half + 0.1}] [expr {$bottom - 0.92}] [expr {$x + $half - 0.1}] [expr {$bottom - 0.75}]
        return
    }
    if {$drain eq $gate} {
        rect metal1 [expr {$x + $column - 0.45}] $pad [expr {$x + $column + 0.115}] [expr {$bottom + 0.1}]
    } elseif {$l < 1} {
        rect metal1 [expr {$x + $column}] [expr {$y - 0.16}] [expr {$x + 0.9}] [expr {$y + 0.16}]
        lift $drain [expr {$x + 0.9}] $y
    } else {
        lift $drain [expr {$x + $column}] [expr {$bottom + 0.4}]
    }
    rect metal1 [expr {$x - 0.16}] [expr {$pad - 0.8}] [expr {$x + 0.16}] $pad
    lift $gate $x [expr {$pad - 0.6}]
}

# A 0.42/8 p-channel unit drawn as the core's MICG, gate contact on top, in an array whose rows
# share ring strips. The source goes down to the VDD line on the strip below. A drain that is
# also the gate joins the gate contact and leaves on the gate's track.
proc micg_unit {name x y drain gate} {
    unit $name $x $y {} pfet_01v8 w 0.42 l 8 botc 0
    rect metal1 [expr {$x - 4.26}] [expr {$y - 0.6}] [expr {$x - 4.03}] $y
    if {$drain eq "VDD"} {
        rect metal1 [expr {$x + 4.03}] [expr {$y - 0.6}] [expr {$x + 4.26}] $y
        rect metal1 [expr {$x - 1.0}] [expr {$y + 0.415}] [expr {$x + 1.0}] [expr {$y + 0.95}]
    } elseif {$drain eq $gate} {
        rect metal1 [expr {$x + 3.75}] [expr {$y - 0.21}] [expr {$x + 4.26}] [expr {$y + 0.645}]
        pin $gate [expr {$x + 4.0}] [expr {$y + 0.3}]
    } else {
        pin $gate [expr {$x - 2.0}] [expr {$y + 0.53}]
        rect metal1 [expr {$x + 4.015}] [expr {$y - 0.19}] [expr {$x + 4.275}] [expr {$y + 0.19}]
        rect via1 [expr {$x + 4.015}] [expr {$y - 0.16}] [expr {$x + 4.275}] [expr {$y + 0.16}]
        m2 $drain [expr {$x + 3.985}] [expr {$y - 0.16}] [expr {$x + 4.305}] [expr {$y + 0.16}]
    }
}

# VDD lines of met1 over the ring strips of an array of rows, rows 0 to count - 1 at y0 and
# pitch 1.73, joined by a met1 column at the left end that rises to the VDD bar. The top line
# stays clear of the bar, which is wide metal.
proc micg_lines {x0 x1 y0 count} {
    for {set row 0} {$row <= $count} {incr row} {
        set y [expr {$y0 + $row * 1.73 - 0.685}]
        rect metal1 $x0 [expr {$y - 0.175}] $x1 [expr {$y + 0.175}]
        rect viali [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    }
    rect metal1 [expr {$x0 - 0.1}] [expr {$y0 - 0.86}] [expr {$x0 + 0.35}] [expr {$::height - $::bar + 0.1}]
}

# High-resistance poly snake, both contacts at the bottom. Returns the x of each contact.
proc snake {name x y segments length} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length nx $segments snake 1 guard 0
    set right [expr {$x + ($segments - 1) * 0.83}]
    foreach contact [list $x $right] {
        rect locali $contact [expr {$y + 0.3}] [expr {$contact + 0.35}] [expr {$y + 1.9}]
        rect viali [expr {$contact + 0.09}] [expr {$y + 1.0}] [expr {$contact + 0.26}] [expr {$y + 1.8}]
        rect metal1 [expr {$contact - 0.015}] [expr {$y + 0.95}] [expr {$contact + 0.365}] [expr {$y + 1.85}]
    }
    return [list [expr {$x + 0.175}] [expr {$right + 0.175}]]
}
