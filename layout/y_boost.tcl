source ../../layout/procs.tcl

# FLOORPLAN
# VSS bar, n-channel row, eight tracks, p-channel row, VDD bar. Terminals reach their tracks
# on met2, and the nets that stay inside a row (gate lines, ref_wta, out_wta and the MCOPY
# drains) run on met1 straps beside it.
set width 59.2
set height 32.6
set bar 3.0
set n_bottom 3.9        ;# n-channel diffusion bottom, MSENSE apart
set p_bottom 25.3       ;# p-channel diffusion bottom

# Port tracks are 2.6 um apart, so that their stubs at the right edge are 2 um apart.
set tracks {X 9.9 sense 11.2 VMCG 12.5 drive 13.8 VBN 15.1 WTAH 17.7 Y 20.3 CLRL 22.9}
set ports {X Y VMCG VBN WTAH CLRL}

proc track {net} {
    return [dict get $::tracks $net]
}

# met2 pads on a diffusion contact column and on a via1
proc column_via {x y} {
    cvia $x $y
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]
}

proc pad_via {x y} {
    via $x $y
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# met2 line at x from a column or a via at y0 to a via at y1
proc drop {x y0 y1 {start column}} {
    if {$start eq "column"} {column_via $x $y0} else {pad_via $x $y0}
    rect metal2 [expr {$x - 0.16}] [expr {min($y0, $y1)}] [expr {$x + 0.16}] [expr {max($y0, $y1)}]
    pad_via $x $y1
}

# drop onto a track
proc rise {net x y {start column}} {
    drop $x $y [track $net] $start
    lappend ::reach($net) $x
}

# gate pad at height y, carried left over the source side to xg
proc gate_tab {xg x1 y} {
    rect metal1 [expr {$xg - 0.19}] [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
}

# drain column carried on met1 under the device to x
proc drain_jog {column x} {
    rect metal1 [expr {$column - 0.115}] 3.2 [expr {$column + 0.115}] $::n_bottom
    rect metal1 [expr {$column - 0.115}] 3.2 [expr {$x + 0.19}] 3.6
}

# A row of single-finger units at a fixed pitch, diffusion bottom at y, returning the units'
# centres. The end units are dummies with every terminal on the row's supply, so that LVS
# drops them.
proc unit_row {row device w l x0 pitch count y} {
    set centres {}
    set column [expr {$l / 2.0 + 0.145}]
    set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
    set top [expr {$y + $w}]
    if {$device eq "nfet_01v8"} {
        set options {topc 1 botc 0}
        set rail_y [expr {$::bar - 0.1}]
        set rail_from $y
        set pad_y0 [expr {$top + 0.16}]
        set pad_y1 [expr {$top + 0.39}]
    } else {
        set options {topc 0 botc 1}
        set rail_y [expr {$::height - $::bar + 0.1}]
        set rail_from $top
        set pad_y0 [expr {$y - 0.435}]
        set pad_y1 [expr {$y - 0.205}]
    }
    for {set k 0} {$k < $count} {incr k} {
        set cx [expr {$x0 + $k * $pitch}]
        lappend centres $cx
        put ${row}$k $cx [expr {$y + $w / 2.0}] \
            $device w $w l $l nf 1 guard 0 {*}$options
        set columns [list [expr {$cx - $column}]]
        if {$k == 0 || $k == $count - 1} {
            lappend columns [expr {$cx + $column}]
            # dummy gate to its outer column
            set outer [expr {$k == 0 ? $cx - $column : $cx + $column}]
            set edge [expr {$k == 0 ? $cx - $pad : $cx + $pad}]
            rect metal1 [expr {$outer - 0.115}] [expr {min($pad_y0, $y)}] [expr {$outer + 0.115}] \
                [expr {max($pad_y1, $top)}]
            rect metal1 [expr {min($outer, $edge) - 0.115}] $pad_y0 [expr {max($outer, $edge) + 0.115}] $pad_y1
        }
        foreach x $columns {
            rect metal1 [expr {$x - 0.115}] [expr {min($rail_y, $rail_from)}] [expr {$x + 0.115}] \
                [expr {max($rail_y, $rail_from)}]
        }
    }
    return $centres
}

cellname create y_boost
load y_boost
drc off

# SUPPLY BARS
supply_bars $width $height $bar

# MSENSE
# Eight fingers of the cell's MCG (2/2), generated as the cell tile generates MCG, with gate
# pads on top and its own p-tap ring. Odd columns are drains (sense), even ones sources (X).
set sense_x 10.315
set sense_y 4.275
put MSENSE $sense_x $sense_y nfet_01v8 w 2 l 2 nf 8 botc 0 viagb 100
set pads [expr {$sense_y + 1.275}]
rect metal1 1.7 [expr {$pads - 0.115}] 18.93 [expr {$pads + 0.115}]
rise VMCG 2.2 $pads pad
for {set k 0} {$k <= 8} {incr k} {
    rise [expr {$k % 2 ? "sense" : "X"}] [expr {1.155 + 2.29 * $k}] $sense_y
}

# N-CHANNEL RING
set right [expr {$width - 0.4}]
ring psd psc 20.5 1.0 $right 9.01
rect mcon 20.62 1.12 [expr {$right - 0.12}] 1.29
rect metal1 20.5 1.0 $right 1.41

# MREF AND MREFB
# Four 2/4 units in the order MREFB MREF MREFB MREFB, gate strip VBN, drain strap ref_wta
set ntop [expr {$n_bottom + 2.0}]
set ndrain [expr {$n_bottom + 1.0}]
set ref_strap [expr {$ntop + 0.85}]
set centres [unit_row MREF nfet_01v8 2 4 23.7 5.0 6 $n_bottom]
rect metal1 [expr {[lindex $centres 1] - 1.98}] [expr {$ntop + 0.16}] \
    [expr {[lindex $centres 4] + 1.98}] [expr {$ntop + 0.39}]
rect metal1 [expr {[lindex $centres 1] + 1.955}] [expr {$ref_strap - 0.15}] 52.97 [expr {$ref_strap + 0.15}]
rise VBN [lindex $centres 3] [expr {$ntop + 0.275}] pad
foreach k {1 2 3 4} {
    set x [expr {[lindex $centres $k] + 2.145}]
    if {$k == 2} {
        rise drive $x $ndrain
    } else {
        drop $x $ndrain $ref_strap
    }
}

# MSWR
put MSWR 53.0 $ndrain nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 1 botc 0
gate_tab 51.9 53.145 [expr {$ntop + 0.32}]
rise WTAH 51.9 [expr {$ntop + 0.32}] pad
drop 52.78 $ndrain $ref_strap
drain_jog 53.22 54.2
rise drive 54.2 3.4 pad

# MSWB
set swb_top [expr {$n_bottom + 4.0}]
put MSWB 56.5 [expr {$n_bottom + 2.0}] nfet_01v8 w 4 l 0.15 nf 1 guard 0 topc 1 botc 0
gate_tab 55.4 56.645 [expr {$swb_top + 0.32}]
rise WTAH 55.4 [expr {$swb_top + 0.32}] pad
rise Y 56.28 [expr {$n_bottom + 2.0}]
drain_jog 56.72 57.6

# P-CHANNEL RING AND WELL
set ring_top [expr {$height - 2.39}]
ring nsd nsc 0.4 23.5 $right $ring_top
rect mcon 0.52 [expr {$ring_top - 0.29}] [expr {$right - 0.12}] [expr {$ring_top - 0.12}]
rect metal1 0.4 [expr {$ring_top - 0.41}] $right $ring_top
rect nwell 0.22 23.32 [expr {$width - 0.22}] [expr {$ring_top + 0.18}]

set pdrain [expr {$p_bottom + 1.0}]
set strip0 [expr {$p_bottom - 0.435}]
set strip1 [expr {$p_bottom - 0.205}]
set strip [expr {$p_bottom - 0.32}]
set strap [expr {$p_bottom - 0.95}]

# MLOAD AND MCOPY
# Seventeen 2/0.5 units with MLOAD in the middle, gate strip sense, drain strap drive
set centres [unit_row MLOAD pfet_01v8 2 0.5 1.95 1.6 19 $p_bottom]
rect metal1 [expr {[lindex $centres 1] - 0.23}] $strip0 [expr {[lindex $centres 17] + 0.23}] $strip1
rect metal1 2.71 [expr {$strap - 0.15}] [expr {[lindex $centres 17] + 0.585}] [expr {$strap + 0.15}]
for {set k 1} {$k <= 17} {incr k} {
    set x [expr {[lindex $centres $k] + 0.395}]
    drop $x $pdrain [expr {$k == 9 ? $strip : $strap}]
}
rise drive 2.9 $strap pad
rise sense 15.95 $strip pad

# MDIODE, MOUT AND MOUTB
# Five 2/1 units in the order MOUTB MDIODE MOUTB MOUT MOUTB, so that MDIODE and MOUT sit
# symmetric about the middle of the three MOUTB units. The out_wta strap runs on to MSWB.
set centres [unit_row MOUT pfet_01v8 2 1 33.09 2.0 7 $p_bottom]
rect metal1 [expr {[lindex $centres 1] - 0.48}] $strip0 [expr {[lindex $centres 5] + 0.48}] $strip1
rect metal1 [expr {[lindex $centres 1] + 0.415}] [expr {$strap - 0.15}] 57.79 [expr {$strap + 0.15}]
foreach {k role} {1 out_wta 2 drive 3 out_wta 4 Y 5 out_wta} {
    set x [expr {[lindex $centres $k] + 0.645}]
    switch $role {
        out_wta {drop $x $pdrain $strap}
        drive {drop $x $pdrain $strip}
        Y {rise Y $x $pdrain}
    }
}
rise drive 36.7 $strip pad
drop 57.6 3.4 $strap pad

# MCLR
put MCLR 48.5 [expr {$p_bottom + 2.0}] pfet_01v8 w 4 l 0.5 nf 1 guard 0 topc 0 botc 1
rect metal1 47.99 [expr {$p_bottom + 4.0}] 48.22 [expr {$height - $bar + 0.1}]
gate_tab 47.4 48.73 [expr {$p_bottom - 0.365}]
rise CLRL 47.4 [expr {$p_bottom - 0.365}] pad
rise Y 48.895 [expr {$p_bottom + 2.0}]

# TRACKS AND EDGE STUBS
foreach {net y} $tracks {
    set x0 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}]
    if {$net in $ports} {
        set x1 [expr {$width - 0.5}]
        pad_via [expr {$width - 0.7}] $y
        rect metal2 [expr {$width - 0.89}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    } else {
        set x1 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}]
    }
    rect metal1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

# PORTS
edge_ports {X Y VMCG VBN WTAH CLRL VDD VSS} {} $width $height $bar

select top cell
drc on
drc check
drc catchup
puts "y_boost DRC errors: [drc list count total]"

writeall force
gds write y_boost.gds
quit -noprompt
