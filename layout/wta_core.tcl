# HELPERS
proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc place {name x y turn device args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    if {$turn ne ""} {eval $turn}
}

# A met2 riser from a device terminal at (x, y) up to its bus in the cell tile.
proc riser {net x y} {
    set top [expr {[dict get $::buses $net] + 0.3}]
    foreach v [list $y $top] {
        rect metal1 [expr {$x - 0.19}] [expr {$v - 0.16}] [expr {$x + 0.19}] [expr {$v + 0.16}]
        rect via1 [expr {$x - 0.16}] [expr {$v - 0.16}] [expr {$x + 0.16}] [expr {$v + 0.16}]
    }
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$top + 0.16}]
}

# cell row buses on met1, bottom edges
set buses {VDD 18.3 X 19.3 Y 20.3 VMCG 21.3 VBN 22.3 VBP 23.3}

# VSS strap of met1 and met2, and the buses, shared by the cell and dummy tiles
proc cell_row_buses {} {
    rect metal1 0 0 60 10
    rect metal2 0 0 60 10
    rect via1 0.5 0.5 59.5 9.5
    foreach y [dict values $::buses] {
        rect metal1 0 $y 60 [expr {$y + 0.6}]
    }
}

# MIRROR TILE
proc mirror_tile {} {
    set width 30.0      ;# finger width, um
    set length 2.0
    set fingers 8       ;# per device, even

    set pitch [expr {$length + 0.29}]
    set count [expr {2 * $fingers + 2}]
    set span [expr {($fingers + 1) * $pitch + 0.29}]
    set split 1.01      ;# centre tap column
    set right 53.3      ;# diffusion edge next to MN0
    set left [expr {$right - 2 * $span - $split}]
    set bottom 3.8
    set top [expr {$bottom + $width}]
    set gate 56.355     ;# MN0, source strip under the IIN track

    cellname create mirror_tile
    load mirror_tile

    # FINGER ROW
    # The generated finger's diffusion sits 0.18 um inside its cell box in x and 0.31 um in y,
    # and fingers one gate plus 0.29 um apart share a contact diffusion. An n-tap column splits
    # the row, because the middle of a 30 um finger is out of the ring's reach under LU.3.
    # A butted tap there would break poly.6 (0.3 um to the gate).
    set y [format %.3fum [expr {$bottom - 0.31}]]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$left - 0.18 + $i * $pitch}]
        if {$i > $fingers} {set x [expr {$x + $split + 0.29}]}
        set x [format %.3fum $x]
        box $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 finger$i \
            w $width l $length nf 1 guard 0 topc 1 botc 0
    }

    # centre tap
    set x [expr {$left + $span}]
    rect nsd [expr {$x + 0.3}] $bottom [expr {$x + 0.71}] $top
    rect locali [expr {$x + 0.42}] [expr {$bottom + 0.04}] [expr {$x + 0.59}] [expr {$top - 0.04}]
    rect nsc [expr {$x + 0.42}] [expr {$bottom + 0.12}] [expr {$x + 0.59}] [expr {$top - 0.12}]

    # SOURCES, DRAINS
    # Drains are counted from each end, so they run A B B A, with A on the diode node and B on z.
    set zlast 0
    foreach {edge dir} [list $left 1 $right -1] {
        for {set k 0} {$k <= $fingers + 1} {incr k} {
            set x [expr {$edge + $dir * (0.145 + $k * $pitch)}]
            if {$k % 2 || $k == 0} {
                rect metal1 [expr {$x - 0.115}] 3.4 [expr {$x + 0.115}] [expr {$bottom + 0.1}]
            } elseif {($k / 2 - 1) % 4 in {0 3}} {
                rect metal1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] [expr {$top + 0.3}]
            } else {
                rect metal1 [expr {$x - 0.16}] 4.0 [expr {$x + 0.16}] 4.86
                rect via1 [expr {$x - 0.13}] 4.03 [expr {$x + 0.13}] 4.83
                set zlast [expr {max($zlast, $x)}]
            }
        }
    }

    # GATES
    set pad [expr {$top + 0.205}]
    rect metal1 [expr {$left + $pitch + 0.31}] $pad [expr {$right - $pitch - 0.31}] [expr {$top + 0.9}]

    # dummies to VDD
    rect metal1 [expr {$left + 0.03}] [expr {$top - 0.1}] [expr {$left + 0.26}] [expr {$top + 0.435}]
    rect metal1 [expr {$left + 0.03}] $pad [expr {$left + 0.27 + $length}] [expr {$top + 0.435}]
    rect metal1 [expr {$right - 0.26}] [expr {$top - 0.1}] [expr {$right - 0.03}] [expr {$top + 0.435}]
    rect metal1 [expr {$right - 0.27 - $length}] $pad [expr {$right - 0.03}] [expr {$top + 0.435}]

    # N-TAP RING
    set x0 [expr {$left - 1.01}]
    set x1 [expr {$right + 1.01}]
    set y0 2.295
    set y1 [expr {$top + 1.41}]
    foreach {layer inset} {nsd 0 locali 0 nsc 0.12} {
        set a [expr {0.41 - $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $a}]
        rect $layer [expr {$x0 + $inset}] [expr {$y1 - $a}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $a}] [expr {$y1 - $inset}]
        rect $layer [expr {$x1 - $a}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y0 + 0.29}]
    rect nwell [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]

    # CASCODE MN0
    # The generated cell's fixed box starts 1.215 um left of the gate centre and 20.475 um below
    # the diffusion top, which is placed 1.1 um above the row.
    set x [format %.3fum [expr {$gate - 1.215}]]
    set y [format %.3fum [expr {$top - 19.375}]]
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 cascode w 20 l 1 nf 1 guard 1 topc 1 botc 0

    # diode node and VCASN
    rect metal1 [expr {$right - $pitch - 0.5}] [expr {$top + 0.6}] [expr {$gate - 0.53}] [expr {$top + 0.9}]
    rect metal1 [expr {$gate - 0.1}] [expr {$top + 1.2}] [expr {$gate + 0.1}] [expr {$top + 2.6}]

    # p-tap over VCASN to VSS
    rect mcon [expr {$gate - 1.1}] [expr {$top + 1.8}] [expr {$gate - 0.93}] [expr {$top + 1.97}]
    rect metal1 [expr {$gate - 1.16}] [expr {$top + 1.74}] [expr {$gate - 0.84}] [expr {$top + 2.3}]
    rect via1 [expr {$gate - 1.13}] [expr {$top + 2.0}] [expr {$gate - 0.87}] [expr {$top + 2.26}]
    rect metal2 [expr {$gate - 1.2}] [expr {$top + 1.97}] [expr {$gate - 0.8}] [expr {$top + 4.8}]
    rect via1 [expr {$gate - 1.13}] [expr {$top + 4.2}] [expr {$gate - 0.87}] [expr {$top + 4.6}]

    # BUSES
    set height [expr {$top + 6.4}]
    rect metal1 0 1.5 60 3.5                                 ;# VDD
    rect metal1 0 [expr {$top + 2.5}] 60 [expr {$top + 3.3}] ;# VCASN
    rect metal1 0 [expr {$top + 3.9}] 60 [expr {$top + 4.9}] ;# VSS

    # Z AND IIN TRACKS
    rect metal2 2.7 0 3.3 4.96
    rect metal2 2.7 3.9 [expr {$zlast + 0.16}] 4.96
    rect metal1 56.84 [expr {$top + 0.1}] 57.16 [expr {$top + 0.96}]
    rect via1 56.87 [expr {$top + 0.13}] 57.13 [expr {$top + 0.93}]
    rect metal2 56.7 [expr {$top + 0.1}] 57.3 $height
}

# CELL AND DUMMY TILES
proc cell_tile {} {
    # Create the cell in memory first. A plain load would read a stale .mag from
    # an earlier run, and gencell would then turn its devices a second time.
    cellname create cell_tile
    load cell_tile

    cell_row_buses

    # DEVICES
    place M1 1.8 9.845 {rotate 90} nfet_01v8 w 9.8 l 5 topc 0 viagr 100          ;# 49 um2 to match, L sets R_z
    place MTAIL 13.8 9.845 {rotate 90} nfet_01v8 w 8 l 2 botc 0 viagr 100
    place M2 24.6 9.9 {rotate 90} nfet_01v8 w 10 l 1 topc 0 viagr 100
    place MCG 36.8 9.9 {} nfet_01v8 w 2 l 2 botc 0 viagb 100
    place MICG 41.3 10.6 {} pfet_01v8 w 0.42 l 8 botc 0
    # RC has no guard ring, so that its li ends can leave from under the strap,
    # Z at the tile's left edge beside M1 and ZC to the right of MICG.
    # Segments are 6.19 um rather than 6.25, because Magic counts about 0.13 um for each
    # of the 63 bends, and 64 segments of 6.25 um extract as 404 um.
    place RC 1.08 2.06 {upsidedown} res_high_po_0p35 l 6.19 nx 64 snake 1 guard 0 ;# 400 kohm, zero near crossover
    place CZ 5.3 6.2 {} cap_mim_m3_1 w 11.3 l 11.3                               ;# 0.25 pF against supply edges
    place CC 31.7 7.9 {sideways} cap_mim_m3_1 w 15.6 l 15.6                      ;# 0.5 pF, least for loop margin

    # SOURCES ON VSS
    # Each finger stays under 3 um wide, because a wider one makes the whole
    # source strip wide metal and breaks met1.3b at the gate contact.
    foreach {x0 x1} {2.75 4.95  5.45 7.65  8.15 10.2  10.7 12.385  14.275 16.6  17.1 19.4  19.9 22.1} {
        rect metal1 $x0 10.0 $x1 10.3
    }

    # RISERS TO BUSES
    riser Y 2.31 15.0         ;# M1 gate
    riser X 18.3 12.705       ;# MTAIL drain
    riser VBN 22.55 11.56
    riser X 30.3 10.47        ;# M2 source
    riser VDD 32.8 11.76
    riser X 37.37 10.7        ;# MCG source
    riser VMCG 38.515 12.65
    riser Y 39.66 10.7        ;# MCG drain
    riser VDD 41.87 11.285    ;# MICG source
    riser VBP 46.0 11.815
    riser Y 50.16 11.285      ;# MICG drain

    # MICG WELL TIE
    rect locali 41.3 11.15 41.8 11.42

    # Z NET
    rect metal2 2.7 11.0 3.3 25.4
    rect metal1 2.7 15.545 3.3 15.865
    rect via1 2.84 15.545 3.16 15.865
    rect metal1 12.3 15.59 24.15 15.82
    rect metal1 23.8 10.3 24.15 15.82
    rect metal1 24.15 10.8 25.1 11.4
    rect metal3 2.4 11.2 3.6 17.4
    rect via2 2.8 11.4 3.2 14.0
    rect via3 2.6 14.6 3.4 17.0
    rect metal4 2.4 11.5 5.8 17.2

    # RC end, left of M1
    rect locali 1.08 8.25 1.43 10.9
    rect metal1 1.01 10.3 1.51 11.3
    rect viali 1.17 10.45 1.34 10.62
    rect via1 1.1 10.85 1.42 11.17
    rect metal2 1.01 10.8 3.3 11.3

    # ZC NET
    rect locali 53.37 8.25 53.72 10.9
    rect metal1 53.3 10.3 53.8 11.3
    rect viali 53.46 10.45 53.63 10.62
    rect via1 53.39 10.85 53.71 11.17
    rect metal2 53.3 10.8 53.8 12.2
    rect via2 53.35 11.7 53.75 12.1
    rect metal3 53.1 11.5 54.0 13.5
    rect via3 53.25 12.6 53.85 13.3
    rect metal4 48.5 12.4 54.1 13.5

    # MIM PLATES TO Y AND VSS
    # Via2 stays in each plate's contact margin, because capm.8 keeps it out from under the MIM.
    rect via2 17.0 6.6 17.4 9.7
    rect metal2 32.5 20.3 33.1 20.9
    rect via1 32.64 20.44 32.96 20.76
    rect via2 32.6 20.4 33.0 20.8
}

proc dummy_tile {} {
    cellname create dummy_tile
    load dummy_tile

    cell_row_buses

    # DUMMY M1
    # Drawn at the cell's M1 size, so that every input M1 has a like neighbour.
    box 1.8um 9.845um 1.8um 9.845um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 M1 w 9.8 l 5 topc 0 viagr 100
    rotate 90
    rect metal1 2.195 10.0 12.385 10.6
    rect metal1 2.195 15.3 2.7 15.82
}

# TILES
drc off
mirror_tile
cell_tile
dummy_tile

# CORE
# Cell row: dummy M1, cells 0 to 7, floor cell. Each mirror sits on its cell, so z runs straight up.
set pitch 60.0
set rise 25.4       ;# cell tile height
set top 65.6        ;# mirror tile top
cellname create wta_core
load wta_core
box 0 0 0 0
getcell dummy_tile
for {set i 0} {$i < 9} {incr i} {
    set x [expr {($i + 1) * $pitch}]
    box ${x}um 0 ${x}um 0
    getcell cell_tile
    if {$i < 8} {
        box ${x}um ${rise}um ${x}um ${rise}um
        getcell mirror_tile
    }
}

# mirror row buses over the end columns
foreach {y0 y1} {26.9 28.9  61.7 62.5  63.1 64.1} {
    rect metal1 0 $y0 $pitch $y1
    rect metal1 [expr {9 * $pitch}] $y0 [expr {10 * $pitch}] $y1
}

# supplies joined at both ends
foreach {vss vdd} {20.0 40.0  595.0 597.0} {
    rect metal2 $vss 5.0 [expr {$vss + 1.0}] 64.1
    rect via1 [expr {$vss + 0.1}] 63.3 [expr {$vss + 0.9}] 63.9
    rect metal2 $vdd 18.3 [expr {$vdd + 1.0}] 28.9
    rect via1 [expr {$vdd + 0.1}] 18.44 [expr {$vdd + 0.9}] 18.76
    rect via1 [expr {$vdd + 0.1}] 27.1 [expr {$vdd + 0.9}] 28.7
}

# PORTS
set ports {}
for {set i 0} {$i < 8} {incr i} {
    lappend ports IIN$i metal2 [expr {($i + 1) * $pitch + 57.0}] [expr {$top - 0.3}]
}
for {set i 0} {$i < 8} {incr i} {
    lappend ports Z$i metal2 [expr {($i + 1) * $pitch + 3.0}] [expr {$rise - 0.3}]
}
foreach net {X Y VMCG VBN VBP} {
    lappend ports $net metal1 0.3 [expr {[dict get $buses $net] + 0.3}]
}
lappend ports VCASN metal1 0.3 62.1 IFLOOR metal2 [expr {9 * $pitch + 3.0}] [expr {$rise - 0.3}]
lappend ports VDD metal1 0.3 18.6 VSS metal1 0.3 5.0
set index 1
foreach {name layer x y} $ports {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $name c $layer
    port make $index
    incr index
}

# VSS is fed from both ends, so it is a port at the far end too.
rect metal1 599.55 4.85 599.85 5.15
label VSS c metal1
port make [expr {$index - 1}]

writeall force
gds write wta_core.gds
quit -noprompt
