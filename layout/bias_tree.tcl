source ../../layout/procs.tcl
source ../../layout/bias_procs.tcl

# BLOCK
set width 198.0
set height 52.0
set bar 4.0             ;# VSS and VDD bar depth
set buses {IBIAS 13.0 ref_drain 15.4 VBN 17.8 IFLOOR 20.2 VSNK 22.6 LTAH 25.0 WTAH 27.4
    VCASN 29.8 floor_gate 32.2 pmos_gate 34.6 VBP 37.0}

drc off
cellname create bias_tree
load bias_tree

bars $width $height $bar
buses 0.5 [expr {$width - 1.0}]

# TAIL ROW
# Eighteen 8/2 units drawn as the core's MTAIL (turned, gate contact to the right, own p-tap
# ring), rings shared between neighbours. The reference units sit in the middle, the ceiling
# units on both sides, a dummy at each end.
set tail_y 5.7
set tail_x0 33.56
set tail_pitch 9.26
set tail_roles {dummy ceiling ceiling ceiling ceiling ceiling M38 M1_1 M3 M4 M1_0
    ceiling ceiling ceiling ceiling ceiling ceiling dummy}

proc tail_x {index} {expr {$::tail_x0 + $index * $::tail_pitch}}

set index 0
foreach role $tail_roles {
    set x [tail_x $index]
    switch $role {
        dummy {tail_dummy DT$index $x $tail_y}
        ceiling {tail_unit M49_$index $x $tail_y IFLOOR VSNK}
        M38 {tail_unit M38 $x $tail_y pmos_gate VBN}
        M1_0 - M1_1 - M3 {tail_unit $role $x $tail_y ref_drain IBIAS [expr {$role eq "M3" ? "" : "VSS"}]}
        M4 {tail_unit M4 $x $tail_y "" IBIAS}
    }
    incr index
}
tail_strip [tail_x 0] [tail_x 17] $tail_y

# The stacked pair: M3's source (bottom row) to M4's drain (top row), under M3's gate via
set x3 [tail_x [lsearch $tail_roles M3]]
set x4 [tail_x [lsearch $tail_roles M4]]
jog ref_stack [expr {$x3 + 2.0}] [expr {$tail_y - 1.145}] [expr {$x4 - 3.0}] [expr {$tail_y + 1.25}]

# SMALL N-CHANNEL DEVICES
small_n M44 8.1 4 1 "" VCASN VCASN        ;# A to R3 in met1
small_n M45 11.0 1 0.15 pmos_gate floor_gate WTAH
small_n M47 13.7 2 0.15 VBN VSNK LTAH
small_n M48 16.4 1 0.15 VSS VSNK WTAH
small_n M62 19.1 1 0.15 VBP ibcg_wta WTAH
small_n M61 22.5 6 2 VSS ibcg_wta VBN
small_n M5 26.6 2 2 VBP VSS VBN
jog ibcg_wta [expr {19.1 + 0.9}] 5.0 [expr {22.5 + 1.145}] 7.5

# RESISTORS
# High-resistance poly snakes under the buses. Their contact heads lie inside the generator's
# segment length, so the segments are set from extraction to land within 1% of the schematic.

# R3 from VCASN's foot (M44's A column) to the VSS bar
lassign [snake R3 1.2 5.0 6 20.08] left right
rect metal1 [expr {$left - 0.19}] 3.5 [expr {$left + 0.19}] 6.9
rect metal1 [expr {$right - 0.19}] 6.0 [expr {8.1 - 0.53}] 6.4

# R1 and R2 in the gaps of tail units 4 and 5
lassign [snake R1 [expr {[tail_x 4] - 1.0}] 8.5 4 19.44] left right
lift IBIAS $left 9.9
lift ref_drain $right 9.9
lassign [snake R2 [expr {[tail_x 5] - 1.0}] 8.5 4 13.44] left right
lift IBIAS $left 9.9
lift VBN $right 9.9

# P-CHANNEL 8/4 ROW
# Seven units under the VDD bar, rings shared: dummy, M42, M39, M41, M39, M42, dummy.
set row_x0 32.8
set row_pitch 5.43
set index 0
foreach role {dummy M42 M39 M41 M39 M42 dummy} {
    set x [expr {$row_x0 + $index * $row_pitch}]
    switch $role {
        dummy {upper_p DP$index $x 8 4 VDD VDD}
        M39 {upper_p M39_$index $x 8 4 pmos_gate pmos_gate}
        M41 {upper_p M41 $x 8 4 IFLOOR floor_gate}
        M42 {upper_p M42_$index $x 8 4 VCASN pmos_gate}
    }
    incr index
}
# The rings' met1 stops 0.05 um short of its neighbour's, so one strip joins them under the bar.
set y [expr {$height - $bar}]
rect metal1 [expr {$row_x0 - 2.69}] [expr {$y - 0.04}] [expr {$row_x0 + 6 * $row_pitch + 2.69}] [expr {$y + 0.2}]

# VBP DIODE ARRAY
# Thirty-two 0.42/8 units drawn as the core's MICG, in four rows of eight between dummies, rings
# shared. Each unit's drain joins its gate contact, and a met2 track down each column of the
# array takes them to the VBP bus.
set array_x0 74.8
set array_y0 41.21

proc array_x {column} {expr {$::array_x0 + $column * 9.43}}

for {set row 0} {$row < 4} {incr row} {
    set y [expr {$array_y0 + $row * 1.73}]
    for {set column 0} {$column < 10} {incr column} {
        if {$column == 0 || $column == 9} {
            micg_unit DA${row}_$column [array_x $column] $y VDD VDD
        } else {
            micg_unit M6_${row}_$column [array_x $column] $y VBP VBP
        }
    }
}
micg_lines [expr {[array_x 0] - 4.8}] [expr {[array_x 9] + 4.8}] $array_y0 4
for {set column 1} {$column < 9} {incr column} {
    lift VBP [expr {[array_x $column] + 4.0}] [expr {$array_y0 + 3 * 1.73 + 0.3}]
}

# FLOOR SOURCE SWITCH
# M46 in its own n-well at the left end
upper_p M46 3.0 1 0.15 floor_gate WTAH

# one n-well under the 8/4 row and the array
rect nwell 29.6 38.3 [expr {[array_x 9] + 5.2}] [expr {$height - 0.5}]

# DECOUPLING
# Capacitors to VSS stand on the VSS bar, those to VDD hang from the VDD bar.
mim C6 1.0 0.5 22 VSS VSNK 5.5 top
mim C1 62.0 0.5 30 VSS VBN 66.8 top
mim C2 131.5 0.5 30 VSS VBN 141.0 top
mim C5 165.0 0.5 30 VSS VCASN 178.0 top
mim C4 28.5 [expr {$height - 30.9}] 30 VDD pmos_gate 35.5 bottom
mim C3 98.0 [expr {$height - 30.9}] 30 VDD VBP [expr {[array_x 3] + 4.0}] bottom

# PORTS
ports {IBIAS VBN VBP VCASN IFLOOR VSNK LTAH WTAH VDD VSS} $width $height $bar

writeall force
gds write bias_tree.gds
quit -noprompt
