source ../../layout/procs.tcl

# HELPERS
# A block with its lower-left corner at (x, y)
proc block {cell name x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    identify $name
}

proc hline {layer x0 x1 y {half 0.3}} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc vline {layer x y0 y1 {half 0.19}} {
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# A met2 port stub at the block edge xe, carried out by 0.7 um to a via2 and on met3 to the
# track at xt, where it drops to met2 again.
proc jog {xe y xt} {
    set xv [expr {$xe + 0.7}]
    hline metal2 $xe $xv $y 0.2
    up3 $xv $y
    hline metal3 $xv $xt $y
    up3 $xt $y
}

# A met2 track at x from y0 to y1, with a via1 onto the met1 line at y1
proc track {x y0 y1} {
    vline metal2 $x $y0 $y1
    via $x $y1
}

# Every metal from met1 to met4 over a rectangle, joined by via1 to via3
proc tap {x0 y0 x1 y1} {
    foreach layer {metal1 metal2 metal3 metal4} {rect $layer $x0 $y0 $x1 $y1}
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    }
}

# met4 to met5 over a rectangle
proc tap5 {x0 y0 x1 y1} {
    rect metal4 $x0 $y0 $x1 $y1
    rect metal5 $x0 $y0 $x1 $y1
    rect via4 [expr {$x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$x1 - 0.4}] [expr {$y1 - 0.4}]
}

# met2 down from met5 over a rectangle
proc drop5 {x0 y0 x1 y1} {
    foreach layer {metal2 metal3 metal4 metal5} {rect $layer $x0 $y0 $x1 $y1}
    rect via2 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect via3 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect via4 [expr {$x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$x1 - 0.4}] [expr {$y1 - 0.4}]
}

# FLOORPLAN
# Comparator row at the bottom, one tile under each cell of the core. To the left, the bias
# tree and replica stack above a band of met1 lines that carries the core's buses out to the
# blocks, y_boost and the mode buffer below it, and the two supply spines on met4 beside the core.
set pitch 60.0
set row 15.2                    ;# comparator tile height
set core_x 372.0
set core_y $row
set upper_y 44.0                ;# bias tree; the replica sits 2 um higher, so their VDD bars align
set bias_x 0.0
set replica_x 212.0
set mode_x 0.0
set boost_x 270.8
set vss_spine {357.0 361.0}
set vdd_spine {363.0 367.0}
set top [expr {$core_y + 92.2}]
set right [expr {$core_x + 600.0}]

# Band lines, bottom edges: the core's buses at its left edge, and CLRL above them
foreach {net y} {X 18.3 Y 19.3 VMCG 20.3 VBN 21.3 VBP 22.3 VPARK 23.3 VSNK 24.3 LTAH 25.3 WTAH 26.3 CLRL 27.3} {
    dict set band $net [expr {$core_y + $y + 0.3}]
}

drc off
cellname create wta_macro
load wta_macro

# BLOCKS
block wta_core core $core_x $core_y
for {set i 0} {$i < 9} {incr i} {
    block comparator comparator$i [expr {$core_x + ($i + 1) * $pitch}] 0
}
block bias_tree bias $bias_x $upper_y
block replica_stack replica $replica_x [expr {$upper_y + 2.0}]
block mode_buffer mode $mode_x 0
block y_boost boost $boost_x 0

# Z DOWN TO THE COMPARATORS
# Each cell's z reaches met4 over its CZ, 2.4 to 3.6 um into its tile, from 11.5 um up.
for {set i 0} {$i < 9} {incr i} {
    set x [expr {$core_x + ($i + 1) * $pitch + 3.0}]
    vline metal4 $x 11.4 [expr {$core_y + 12.0}] 0.6
}

# PORT TRACKS
# Each port leaves its block on met3 to a met2 track of its own, which runs to its band line.
set bias_edge [expr {$bias_x + 198.0}]
set replica_edge [expr {$replica_x + 134.5}]
set mode_edge [expr {$mode_x + 10.4}]
set boost_edge [expr {$boost_x + 59.2}]
set replica_y [expr {$upper_y + 2.0}]

# Bias tree: IBIAS rises to the top edge, VCASN to the core's mirror row and IFLOOR drops to
# met5, which carries it to the floor cell's comparator.
set x [expr {$bias_edge + 1.9}]
foreach {net y} {IBIAS 13.25 VBN 18.05 IFLOOR 20.45 VSNK 22.85 LTAH 25.25 WTAH 27.65 VCASN 30.05 VBP 37.25} {
    set x [expr {$x + 1.2}]
    set y [expr {$upper_y + $y}]
    jog $bias_edge $y $x
    dict set at $net $x
    if {[dict exists $band $net]} {
        track $x $y [dict get $band $net]
        dict lappend reach $net $x
    }
}
vline metal2 [dict get $at IBIAS] [expr {$upper_y + 13.25}] $top
set vcasn_y [expr {$core_y + 87.1}]
track [dict get $at VCASN] [expr {$upper_y + 30.05}] $vcasn_y
hline metal1 [dict get $at VCASN] $core_x $vcasn_y 0.4
set ifloor_y 13.3
vline metal2 [dict get $at IFLOOR] [expr {$upper_y + 20.45}] $ifloor_y
set x [dict get $at IFLOOR]
drop5 [expr {$x - 1.0}] [expr {$ifloor_y - 1.0}] [expr {$x + 1.0}] [expr {$ifloor_y + 1.0}]

# Replica stack: VTH drops under the band and runs to the comparators' INN bus.
set x [expr {$replica_edge + 1.9}]
foreach {net y} {VMCG 10.25 VTH 15.05 VBN 17.45 VPARK 19.85 VBP 24.65} {
    set x [expr {$x + 1.2}]
    set y [expr {$replica_y + $y}]
    jog $replica_edge $y $x
    dict set at VTH_$net $x
    if {[dict exists $band $net]} {
        track $x $y [dict get $band $net]
        dict lappend reach $net $x
    }
}
set vth_y 12.0
track [dict get $at VTH_VTH] [expr {$replica_y + 15.05}] $vth_y
hline metal1 [dict get $at VTH_VTH] [expr {$core_x + 50.0}] $vth_y
via [expr {$core_x + 50.0}] $vth_y
track [expr {$core_x + 50.0}] $vth_y 0.8
hline metal1 [expr {$core_x + 50.0}] [expr {$core_x + $pitch + 0.5}] 0.8

# Mode buffer and y_boost
foreach {edge ports} [list $mode_edge {WTAH 10.0 LTAH 12.8 CLRL 15.6} \
        $boost_edge {X 9.9 VMCG 12.5 VBN 15.1 WTAH 17.7 Y 20.3 CLRL 22.9}] {
    set x [expr {$edge + 0.7}]
    foreach {net y} $ports {
        set x [expr {$x + 1.2}]
        jog $edge $y $x
        track $x $y [dict get $band $net]
        dict lappend reach $net $x
    }
}

# BAND
# Each line runs from its leftmost track to the core, CLRL only between its two tracks.
dict for {net y} $band {
    set xs [dict get $reach $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x1 [expr {$net eq "CLRL" ? [tcl::mathfunc::max {*}$xs] + 0.3 : $core_x}]
    rect metal1 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
}

# The comparators' VBN leaves the band beside the core and runs under the dummy column.
set x [expr {$core_x - 3.0}]
track $x 13.0 [dict get $band VBN]
via $x 13.0
hline metal1 $x [expr {$core_x + 52.0}] 13.0
via [expr {$core_x + 52.0}] 13.0
track [expr {$core_x + 52.0}] 13.0 1.8
hline metal1 [expr {$core_x + 52.0}] [expr {$core_x + $pitch + 0.5}] 1.8

# IFLOOR on met5 to the floor cell's comparator input, under the comparators' VSS
set x8 [expr {$core_x + 9 * $pitch + 3.0}]
rect metal5 [dict get $at IFLOOR] [expr {$ifloor_y - 0.8}] [expr {$x8 + 1.0}] [expr {$ifloor_y + 0.8}]
tap5 [expr {$x8 - 1.0}] [expr {$ifloor_y - 1.0}] [expr {$x8 + 1.0}] [expr {$ifloor_y + 1.0}]

# SUPPLIES
# Two met4 spines over the full height. The blocks' bars, the core's straps at its left end
# and the comparators' VDD bus reach them on met1.
lassign $vss_spine s0 s1
lassign $vdd_spine d0 d1
rect metal4 $s0 0 $s1 $top
rect metal4 $d0 0 $d1 $top

# VSS: the lower row's bars, the core's strap and the upper row's bars
rect metal1 $mode_edge 0 $boost_x 3.0
rect metal1 $boost_edge 0 $s1 3.0
tap $s0 0 $s1 3.0
rect metal1 $s0 $core_y $core_x [expr {$core_y + 10.0}]
tap $s0 $core_y $s1 [expr {$core_y + 10.0}]
rect metal1 $bias_edge $upper_y $replica_x [expr {$upper_y + 6.0}]
rect metal1 $replica_edge [expr {$upper_y + 2.0}] $s1 [expr {$upper_y + 6.0}]
tap $s0 [expr {$upper_y + 2.0}] $s1 [expr {$upper_y + 6.0}]

# VDD: the lower row's bars, the comparators' bus, the core's straps and the upper row's bars
rect metal1 $mode_edge 22.4 [expr {$mode_edge + 6.0}] 32.6
rect metal1 $mode_edge 29.6 $boost_x 32.6
rect metal1 $boost_edge 29.6 $d1 32.6
tap $d0 29.6 $d1 32.6
rect metal1 $d0 2.6 [expr {$core_x + $pitch + 0.5}] 4.0
tap $d0 2.6 $d1 4.0
rect metal1 $d0 [expr {$core_y + 37.4}] $core_x [expr {$core_y + 53.9}]
tap $d0 [expr {$core_y + 37.4}] $d1 [expr {$core_y + 53.9}]
rect metal1 $bias_edge [expr {$upper_y + 48.0}] $replica_x [expr {$upper_y + 52.0}]
rect metal1 $replica_edge [expr {$upper_y + 48.0}] $d1 [expr {$upper_y + 52.0}]
tap $d0 [expr {$upper_y + 48.0}] $d1 [expr {$upper_y + 52.0}]

# met5 straps over the core tie its right end to the spines, so both ends of its VDD and VSS
# straps are held whichever side of the macro is fed.
# VSS has one strap over the core's own and one over the comparator row, joined at the right end.
set xr $right
foreach {y0 y1} [list 1.0 10.6 [expr {$core_y + 0.8}] [expr {$core_y + 5.2}]] {
    rect metal5 $s0 $y0 $xr $y1
    tap5 $s0 $y0 $s1 $y1
}
rect metal5 [expr {$xr - 2.0}] 10.6 $xr [expr {$core_y + 0.8}]
drop5 [expr {$xr - 2.0}] 12.4 $xr 15.0
drop5 [expr {$xr - 2.0}] [expr {$core_y + 1.2}] $xr [expr {$core_y + 4.8}]
rect metal5 $d0 [expr {$core_y + 37.5}] $xr [expr {$core_y + 53.5}]
tap5 $d0 [expr {$core_y + 37.5}] $d1 [expr {$core_y + 53.5}]
drop5 [expr {$xr - 2.0}] [expr {$core_y + 40.0}] $xr [expr {$core_y + 48.0}]

# PINS
# Every pin is labelled in this cell on metal that reaches the macro's edge.
proc pin {name layer x0 y0 x1 y1} {
    global number index
    rect $layer $x0 $y0 $x1 $y1
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    if {[dict exists $number $name]} {
        port make [dict get $number $name]
    } else {
        port make $index
        dict set number $name $index
        incr index
    }
}
set number {}
set index 1
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$core_x + ($i + 1) * $pitch + 57.0}]
    pin IIN$i metal2 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] $top
}
set x [dict get $at IBIAS]
pin IBIAS metal2 [expr {$x - 0.19}] [expr {$top - 0.6}] [expr {$x + 0.19}] $top
pin MODE metal2 $mode_x 11.2 [expr {$mode_x + 0.6}] 11.6
pin CLEAR metal2 $mode_x 14.0 [expr {$mode_x + 0.6}] 14.4
for {set i 0} {$i < 9} {incr i} {
    set x [expr {$core_x + ($i + 1) * $pitch + 59.5}]
    pin [expr {$i < 8 ? "WIN$i" : "WIN_FLOOR"}] metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
}
pin VDD metal4 $d0 [expr {$top - 1.0}] $d1 $top
pin VSS metal4 $s0 [expr {$top - 1.0}] $s1 $top
pin VDD metal4 $d0 0 $d1 1.0
pin VSS metal4 $s0 0 $s1 1.0
pin VDD metal2 [expr {$right - 0.6}] [expr {$core_y + 37.4}] $right [expr {$core_y + 50.4}]
pin VSS metal2 [expr {$right - 0.6}] $core_y $right [expr {$core_y + 10.0}]

save wta_macro
gds write wta_macro.gds

# LEF ABSTRACT
# Each pin on its own metal, everything else under obstruction
property LEFclass BLOCK
lef write wta_macro.lef -hide
quit -noprompt
