source ../../layout/procs.tcl
source ../../layout/bias_procs.tcl

# BLOCK
set width 134.5
set height 50.0
set bar 4.0             ;# VSS and VDD bar depth
set buses {VMCG 10.0 x_replica 12.4 VTH 14.8 VBN 17.2 VPARK 19.6 pmos_gate 22.0 VBP 24.4}

drc off
cellname create replica_stack
load replica_stack

bars $width $height $bar
buses 0.5 [expr {$width - 1.0}]

# MCG COPIES
# Sixteen 2/2 units drawn as the core's MCG (gate contact on top, own p-tap ring), rings shared,
# a dummy at each end. Drain and gate rise straight into the VMCG bus on met1, and a met2 strap
# over the row takes the sources to x_replica.
set mcg_x0 63.8
set mcg_y 5.5

proc mcg_x {index} {expr {$::mcg_x0 + $index * 3.43}}

for {set index 0} {$index < 18} {incr index} {
    set x [mcg_x $index]
    set y $mcg_y
    set dummy [expr {$index == 0 || $index == 17}]
    unit [expr {$dummy ? "DM$index" : "M17_$index"}] $x $y {} nfet_01v8 w 2 l 2 botc 0 viagb 100
    # drain (right column) to the gate contact
    rect metal1 [expr {$x + 0.75}] [expr {$y + 0.9}] [expr {$x + 1.26}] [expr {$y + 1.39}]
    if {$dummy} {
        foreach column {-1.145 1.145} {
            rect metal1 [expr {$x + $column - 0.115}] [expr {$y - 1.5}] [expr {$x + $column + 0.115}] [expr {$y - 0.9}]
        }
    } else {
        rect metal1 [expr {$x + 0.25}] [expr {$y + 1.3}] [expr {$x + 0.55}] [expr {[dict get $buses VMCG] + 0.1}]
        pin x_replica [expr {$x - 1.145}] [expr {$y - 0.4}]
    }
}
# ring met1 joined under the row, and the source strap
rect metal1 [expr {[mcg_x 0] - 1.69}] [expr {$mcg_y - 1.59}] [expr {[mcg_x 17] + 1.69}] [expr {$mcg_y - 1.36}]
set strap_end [expr {[mcg_x 17] + 2.5}]
m2 x_replica [expr {[mcg_x 1] - 1.305}] [expr {$mcg_y - 0.56}] $strap_end [expr {$mcg_y - 0.24}]
lift x_replica [expr {$strap_end - 0.16}] [expr {$mcg_y - 0.4}]

# VTH REPLICA
# M37 drawn as the core's M2 (turned, gate contact to the left, own ring): source (bottom row)
# on x_replica, drain (top row) and gate on VTH.
set x 59.62
set y 5.25
unit M37 $x $y {rotate 90} nfet_01v8 w 2.5 l 1 topc 0 viagr 100
lift x_replica [expr {$x - 0.3}] [expr {$y - 0.645}]
rect metal1 [expr {$x - 1.64}] [expr {$y + 0.3}] [expr {$x - 1.0}] [expr {$y + 0.76}]
lift VTH [expr {$x + 0.8}] [expr {$y + 0.645}]

# M33 AND ITS DUMMIES
# One 8/2 unit on VBN drawn as the bias tree's reference units, between two dummies
tail_dummy DT0 33.56 5.7
tail_unit M33 42.82 5.7 pmos_gate VBN
tail_dummy DT2 52.08 5.7
tail_strip 33.56 52.08 5.7

# PARKING SINK AND X_REPLICA RESISTOR
small_n M39 17.3 1 20 VSS VPARK VBN
# R1 from x_replica to the VSS bar. Its contact heads lie inside the generator's segment
# length, so the segments are set from extraction to land within 1% of the schematic.
lassign [snake R1 1.2 5.0 6 14.92] left right
rect metal1 [expr {$left - 0.19}] 3.5 [expr {$left + 0.19}] 6.9
lift x_replica $right 6.4

# P-CHANNEL DEVICES
# M40 drawn like a finger of the core's M1P (W along y), then the 8/4 row under the VDD bar,
# rings shared: dummy, M34, M36, M38, M34, dummy.
upper_p M40 2.5 18 1 VPARK VPARK
set row_x0 7.8
set row_pitch 5.43
set index 0
foreach {role drain} {dummy VDD M34 pmos_gate M36 VTH M38 x_replica M34 pmos_gate dummy VDD} {
    set x [expr {$row_x0 + $index * $row_pitch}]
    upper_p ${role}_$index $x 8 4 $drain [expr {$drain eq "VDD" ? "VDD" : "pmos_gate"}]
    incr index
}
# The rings' met1 stops 0.05 um short of its neighbour's, so one strip joins them under the bar.
set y [expr {$height - $bar}]
rect metal1 [expr {$row_x0 - 2.69}] [expr {$y - 0.04}] [expr {$row_x0 + 5 * $row_pitch + 2.69}] [expr {$y + 0.2}]

# MICG COPIES
# Sixteen 0.42/8 units drawn as the core's MICG, in two rows of eight between dummies, rings
# shared. Gates and drains leave on met2 tracks down each column to VBP and VMCG.
set array_x0 43.3
set array_y0 42.67

proc array_x {column} {expr {$::array_x0 + $column * 9.43}}

for {set row 0} {$row < 2} {incr row} {
    set y [expr {$array_y0 + $row * 1.73}]
    for {set column 0} {$column < 10} {incr column} {
        if {$column == 0 || $column == 9} {
            micg_unit DA${row}_$column [array_x $column] $y VDD VDD
        } else {
            micg_unit M1_${row}_$column [array_x $column] $y VMCG VBP
        }
    }
}
micg_lines [expr {[array_x 0] - 4.8}] [expr {[array_x 9] + 4.8}] $array_y0 2
set y [expr {$array_y0 + 1.73}]
for {set column 1} {$column < 9} {incr column} {
    lift VBP [expr {[array_x $column] - 2.0}] [expr {$y + 0.53}]
    lift VMCG [expr {[array_x $column] + 4.145}] $y
}

# one n-well under M40, the 8/4 row and the array
rect nwell 0.7 26.3 4.4 [expr {$height - 0.5}]
rect nwell 4.4 36.3 [expr {[array_x 9] + 5.2}] [expr {$height - 0.5}]

# DECOUPLING
# Capacitors to VSS stand on the VSS bar, those to VDD hang from the VDD bar.
mim C3 60.0 0.5 22 VSS VTH 64.0 top
mim C1 96.0 0.5 22 VSS VMCG [expr {[array_x 6] + 4.145}] top
mim C2 21.0 [expr {$height - 30.9}] 30 VDD pmos_gate 24.09 bottom
mim C4 1.0 [expr {$height - 15.9}] 15 VDD VPARK 2.5 bottom

# PORTS
ports {VMCG VTH VPARK VBN VBP VDD VSS} $width $height $bar
# x_replica is no port, but it is labelled, because the bench reads it
set y [expr {[dict get $buses x_replica] + 0.25}]
rect metal1 0.6 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
label x_replica c metal1

writeall force
gds write replica_stack.gds
quit -noprompt
