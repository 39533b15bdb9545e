source ../../layout/procs.tcl

# TILE
# Buses on met1, bottom and top edges. VSS (met1 and met2) runs along the top edge, where the
# row meets the core's VSS strap.
set width 60.0
set height 15.2
set buses {INN {0.5 1.1} VBN {1.5 2.1} VDD {2.6 4.0} VSS {12.2 15.2}}

# Device row: every diffusion starts at the same bottom edge, and met2 tracks run across it.
set bottom 6.0
set tracks {outb 6.6 tail 7.4 mirror 8.3 ota 9.2 INP 11.7}
set inp_x 3.0           ;# INP stack and met4 track

# Diffusion width of a generated device.
proc span {length fingers} {
    expr {$fingers * $length + ($fingers + 1) * 0.29}
}

# Diffusion left edges. The input pair is two diffusions of one M1 and one M2 finger each,
# mirrored, between two dummies, all with the same gap.
set gap 0.6
set nmos_ring {5.0 4.4 27.57 12.61}
set pmos_ring {31.5 4.4 49.19 12.61}
set dummy_left 6.21
set pair_left [expr {$dummy_left + [span 1 1] + $gap}]
set pair_right [expr {$pair_left + [span 1 2] + $gap}]
set dummy_right [expr {$pair_right + [span 1 2] + $gap}]
set tail_left [expr {$dummy_right + [span 1 1] + 1.0}]
set inverter_n_left [expr {$tail_left + [span 2 2] + 1.0}]
set load_left 32.71
set inverter_p_left [expr {$load_left + [span 1 10] + 1.0}]

# Column centres of a generated device whose diffusion starts at left.
proc columns {left length fingers} {
    set xs {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend xs [expr {$left + 0.145 + $k * ($length + 0.29)}]
    }
    return $xs
}

# Gate centre of finger k.
proc gate {left length k} {
    expr {$left + 0.29 + $length / 2.0 + $k * ($length + 0.29)}
}

proc track {net} {
    dict get $::tracks $net
}

# Lower edge and middle of a bus.
proc bus {net} {
    lindex [dict get $::buses $net] 0
}

proc middle {net} {
    lassign [dict get $::buses $net] y0 y1
    expr {($y0 + $y1) / 2.0}
}

# A met2 track from x0 to x1.
proc run {net x0 x1} {
    set y [track $net]
    rect metal2 [expr {$x0 - 0.2}] [expr {$y - 0.16}] [expr {$x1 + 0.2}] [expr {$y + 0.16}]
}

# A gate pad extended up or down from the pad row to a via at y.
proc gate_via {x pad y} {
    rect metal1 [expr {$x - 0.19}] [expr {min($pad, $y - 0.16)}] [expr {$x + 0.19}] [expr {max($pad, $y + 0.16)}]
    via $x $y
}

# A column strip stretched from its diffusion to y.
proc stretch {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}

cellname create comparator
load comparator
drc off

# BUSES
foreach {net edges} $buses {
    rect metal1 0 [lindex $edges 0] $width [lindex $edges 1]
}
lassign [dict get $buses VSS] y0 y1
rect metal2 0 $y0 $width $y1
rect via1 0.5 [expr {$y0 + 0.5}] [expr {$width - 0.5}] [expr {$y1 - 0.5}]

# NMOS RING
# p-tap ring to VSS: its top side lies under the VSS bus, and its bottom side carries met1
# for the inverter's source.
lassign $nmos_ring x0 y0 x1 y1
ring psd psc $x0 $y0 $x1 $y1
foreach y [list $y0 [expr {$y1 - 0.41}]] {
    rect mcon [expr {$x0 + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y + 0.29}]
}
rect metal1 $x0 $y0 $x1 [expr {$y0 + 0.41}]
rect metal1 $x0 [expr {$y1 - 0.41}] $x1 $y1

# INPUT PAIR
# Each diffusion holds the source in the middle and a drain at each end, so both devices see
# the same diffusion edges. The fingers run M1 M2 M2 M1 across the row, a common centroid.
set top [expr {$bottom + 5.0}]
set middle [expr {$bottom + 2.5}]
foreach {name left} [list PAIR0 $pair_left PAIR1 $pair_right] {
    put $name [expr {$left + [span 1 2] / 2.0}] $middle nfet_01v8 w 5 l 1 nf 2 guard 0
}
lassign [columns $pair_left 1 2] mirror0 tail0 ota0
lassign [columns $pair_right 1 2] ota1 tail1 mirror1
set inp0 [gate $pair_left 1 0]
set inn0 [gate $pair_left 1 1]
set inn1 [gate $pair_right 1 0]
set inp1 [gate $pair_right 1 1]

# INP's fingers drain into the diode side, so the output node's swing reaches the quiet VTH
# through the inner gates and not z. M1 gates from their top pads onto the INP track, M2 gates
# joined under the row.
foreach x [list $inp0 $inp1] {
    gate_via $x [expr {$top + 0.16}] [track INP]
}
set pad [expr {$bottom - 0.16}]
rect metal1 [expr {$inn0 - 0.48}] [expr {$bottom - 0.39}] [expr {$inn1 + 0.48}] $pad
set x [expr {($ota0 + $ota1) / 2.0}]
rect metal1 [expr {$x - 0.19}] [expr {$bottom - 0.7}] [expr {$x + 0.19}] $pad
jump $x [expr {$bottom - 0.54}] [expr {[bus INN] + 0.3}]

foreach {x net} [list $ota0 ota $tail0 tail $mirror0 mirror $mirror1 mirror $tail1 tail $ota1 ota] {
    cvia $x [track $net]
}

# Dummies: one finger each, gate and both columns to the VSS bus
foreach {name left} [list DUMMY0 $dummy_left DUMMY1 $dummy_right] {
    put $name [expr {$left + [span 1 1] / 2.0}] $middle nfet_01v8 w 5 l 1 nf 1 guard 0 topc 1 botc 0
    rect metal1 [expr {$left + 0.03}] [expr {$top - 0.1}] [expr {$left + [span 1 1] - 0.03}] [expr {[bus VSS] + 0.3}]
}

# TAIL M5
# Two 4/2 fingers: tail in the middle column, VSS at both ends up to the bus.
put M5 [expr {$tail_left + [span 2 2] / 2.0}] [expr {$bottom + 2.0}] nfet_01v8 w 4 l 2 nf 2 guard 0 topc 0 botc 1
lassign [columns $tail_left 2 2] vss0 tail2 vss1
foreach x [list $vss0 $vss1] {
    stretch $x [expr {$bottom + 3.9}] [expr {[bus VSS] + 0.3}]
}
cvia $tail2 [track tail]
set g0 [gate $tail_left 2 0]
set g1 [gate $tail_left 2 1]
rect metal1 [expr {$g0 - 0.98}] [expr {$bottom - 0.39}] [expr {$g1 + 0.98}] $pad
rect metal1 [expr {$tail2 - 0.19}] [expr {$bottom - 0.7}] [expr {$tail2 + 0.19}] $pad
jump $tail2 [expr {$bottom - 0.54}] [expr {[bus VBN] + 0.3}]

# INVERTER M7
# Source down to the ring, drain onto outb, gate up to ota.
set y [track outb]
put M7 [expr {$inverter_n_left + [span 2 1] / 2.0}] $y nfet_01v8 w 0.42 l 2 nf 1 guard 0 topc 1 botc 0
lassign [columns $inverter_n_left 2 1] source drain
stretch $source [expr {$y + 0.1}] [expr {[lindex $nmos_ring 1] + 0.2}]
cvia $drain $y
gate_via [gate $inverter_n_left 2 0] [expr {$y + 0.21 + 0.16}] [track ota]

# PMOS WELL
# n-tap ring to VDD in its own n-well. Only the bottom side carries met1, because the top
# side lies under the VSS bus.
lassign $pmos_ring x0 y0 x1 y1
ring nsd nsc $x0 $y0 $x1 $y1
rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y0 + 0.29}]
rect metal1 $x0 $y0 $x1 [expr {$y0 + 0.41}]
rect nwell [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]
set vdd_top [lindex [dict get $buses VDD] 1]

# LOAD M3, M4
# Ten 5/1 fingers in one diffusion, sources shared, a dummy at each end. Drains run
# M3 M4 M4 M3, two fingers each. Every active gate is on mirror, tied to the M3 drains at the top.
put LOAD [expr {$load_left + [span 1 10] / 2.0}] $middle pfet_01v8 w 5 l 1 nf 10 guard 0 topc 1 botc 0
set load [columns $load_left 1 10]
foreach k {0 1 3 5 7 9 10} {
    stretch [lindex $load $k] [expr {$bottom + 0.1}] [expr {$vdd_top - 0.1}]
}
foreach {k net} {2 mirror 4 ota 6 ota 8 mirror} {
    cvia [lindex $load $k] [track $net]
}
set pad0 [expr {$top + 0.205}]
set pad1 [expr {$top + 0.435}]
rect metal1 [expr {[gate $load_left 1 1] - 0.48}] $pad0 [expr {[gate $load_left 1 8] + 0.48}] [expr {$pad1 + 0.2}]
foreach k {2 8} {
    stretch [lindex $load $k] [expr {$top - 0.1}] $pad0
}
# dummy gates to their outer columns
foreach {k finger} {0 0 10 9} {
    set x [lindex $load $k]
    set g [gate $load_left 1 $finger]
    stretch $x [expr {$top - 0.1}] $pad1
    rect metal1 [expr {min($x - 0.115, $g - 0.48)}] $pad0 [expr {max($x + 0.115, $g + 0.48)}] $pad1
}

# INVERTER M6
put M6 [expr {$inverter_p_left + [span 0.5 1] / 2.0}] [expr {$bottom + 1.0}] pfet_01v8 w 2 l 0.5 nf 1 guard 0 topc 1 botc 0
lassign [columns $inverter_p_left 0.5 1] source drain
stretch $source [expr {$bottom + 0.1}] [expr {$vdd_top - 0.1}]
cvia $drain [track outb]
gate_via [gate $inverter_p_left 0.5 0] [expr {$bottom + 2.205}] [track ota]
set m6_drain $drain

# TRACKS
run tail $tail0 $tail2
run mirror $mirror0 [lindex $load 8]
run ota $ota0 [gate $inverter_p_left 0.5 0]

# OUTPUT INVERTER M8, M9
# Minimum devices in rings of their own right of the load's well. M8's gate is contacted at the
# top and M9's at the bottom, so that each source runs straight to its bus.
set out_x 59.5
set m8_ring {50.9 4.4 55.1 12.61}
set m9_ring {55.9 4.4 59.2 12.61}
lassign $m8_ring x0 y0 x1 y1
ring nsd nsc $x0 $y0 $x1 $y1
rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y0 + 0.29}]
rect metal1 $x0 $y0 $x1 [expr {$y0 + 0.41}]
rect nwell [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]
lassign $m9_ring x0 y0 x1 y1
ring psd psc $x0 $y0 $x1 $y1
foreach y [list $y0 [expr {$y1 - 0.41}]] {
    rect mcon [expr {$x0 + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y + 0.29}]
}
rect metal1 $x0 $y0 $x1 [expr {$y0 + 0.41}]
rect metal1 $x0 [expr {$y1 - 0.41}] $x1 $y1

set m8_x 53.0
set m8_y 9.0
put M8 $m8_x $m8_y pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
set left [expr {$m8_x - [span 0.15 1] / 2.0}]
lassign [columns $left 0.15 1] source drain
stretch $source [expr {$m8_y - 0.4}] [expr {$vdd_top - 0.1}]
stretch $drain [expr {$m8_y - 0.4}] [track tail]
cvia $drain [track tail]
set outb_high 11.5
gate_via [gate $left 0.15 0] [expr {$m8_y + 0.5 + 0.205}] $outb_high
set out_high 11.0

set m9_x 57.6
set m9_y 8.8
put M9 $m9_x $m9_y nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
set left [expr {$m9_x - [span 0.15 1] / 2.0}]
lassign [columns $left 0.15 1] source drain
stretch $source [expr {$m9_y + 0.1}] [expr {[bus VSS] + 0.3}]
stretch $drain [expr {$m9_y + 0.1}] $out_high
cvia $drain $out_high
gate_via [gate $left 0.15 0] [expr {$m9_y - 0.21 - 0.16}] [track outb]

# outb from M7 and M6 to M9's gate, and up beside the well to M8's gate
run outb [lindex [columns $inverter_n_left 2 1] 1] [gate $left 0.15 0]
set joint 50.2
rect metal2 [expr {$joint - 0.19}] [track outb] [expr {$joint + 0.19}] $outb_high
rect metal2 [expr {$joint - 0.19}] [expr {$outb_high - 0.16}] [expr {[gate [expr {$m8_x - [span 0.15 1] / 2.0}] 0.15 0] + 0.19}] [expr {$outb_high + 0.16}]

# OUT: M8's drain on the tail track's row, M9's drain above, down to the pad at the bottom edge
rect metal2 [expr {$m8_x - 0.2}] [expr {[track tail] - 0.16}] [expr {$out_x + 0.3}] [expr {[track tail] + 0.16}]
rect metal2 [expr {$m9_x - 0.2}] [expr {$out_high - 0.16}] [expr {$out_x + 0.3}] [expr {$out_high + 0.16}]
rect metal2 [expr {$out_x - 0.3}] 0 [expr {$out_x + 0.3}] [expr {$out_high + 0.16}]
rect metal2 [expr {$out_x - 0.45}] 0 [expr {$out_x + 0.45}] 1.0

# INP STACK
# met4 from the top edge down past the VSS bus, via3 to met3, via2 to the INP track on met2.
set y [track INP]
rect metal2 [expr {$inp_x - 0.3}] 10.7 [expr {$inp_x + 0.3}] [expr {$y + 0.16}]
rect metal2 [expr {$inp_x - 0.3}] [expr {$y - 0.16}] [expr {$inp1 + 0.19}] [expr {$y + 0.16}]
rect via2 [expr {$inp_x - 0.2}] 10.8 [expr {$inp_x + 0.2}] 11.2
rect metal3 [expr {$inp_x - 0.5}] 10.7 [expr {$inp_x + 0.5}] 12.2
rect via3 [expr {$inp_x - 0.2}] 11.6 [expr {$inp_x + 0.2}] 12.0
rect metal4 [expr {$inp_x - 0.6}] 11.4 [expr {$inp_x + 0.6}] $height

# PORTS
# In the schematic's order
set ports [list INP metal4 $inp_x [expr {$height - 0.3}] \
    INN metal1 0.3 [middle INN] VBN metal1 0.3 [middle VBN] OUT metal2 $out_x 0.3 \
    VDD metal1 0.3 [middle VDD] VSS metal1 0.3 [middle VSS]]
set index 1
foreach {name layer x y} $ports {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $name c $layer
    port make $index
    incr index
}

writeall force
gds write comparator.gds
quit -noprompt
