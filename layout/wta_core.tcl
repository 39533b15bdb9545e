source ../../layout/procs.tcl

# CELL ROW
# Buses on met1 over the device row, bottom edges. VDD has no bus: the M2 drain and MICG
# source rise to the n-tap ring of the M1P well, which is part of the VDD strap.
set buses {X 18.3 Y 19.3 VMCG 20.3 VBN 21.3 VBP 22.3 VPARK 23.3 VSNK 24.3 LTAH 25.3 WTAH 26.3}
set cell_height 50.4
set vdd_strap 37.4      ;# bottom of the VDD strap, which runs to the top of the cell row

# M1P: 18 fingers of 20/1 between a dummy finger at each end, in one n-well with MG1P and MPD.
# Its sources rise into the VDD strap, which covers the upper 11.6 um of the fingers.
set m1p {x0 32.21 y0 29.0 pitch 1.29 fingers 20}
set well {x0 22.38 y0 27.3 x1 59.32 y1 50.01}

# VSS strap of met1 and met2 at the bottom, the buses, and the VDD strap of met1 and met2
# at the top, shared by the cell and dummy tiles
proc cell_row_buses {} {
    rect metal1 0 0 60 10
    rect metal2 0 0 60 10
    rect via1 0.5 0.5 59.5 9.5
    foreach y [dict values $::buses] {
        rect metal1 0 $y 60 [expr {$y + 0.6}]
    }
    rect metal1 0 $::vdd_strap 60 $::cell_height
    rect metal2 0 $::vdd_strap 60 $::cell_height
    rect via1 0.5 [expr {$::vdd_strap + 0.5}] 59.5 [expr {$::cell_height - 0.5}]
}

# The M1P well: the device, its n-tap ring and n-well. The ring's top and bottom sides carry
# met1, the top one under the VDD strap. Returns the x of each diffusion contact column.
proc m1p_well {} {
    set fingers [dict get $::m1p fingers]
    set pitch [dict get $::m1p pitch]
    set width [expr {$fingers * $pitch + 0.29}]
    put M1P [expr {$::m1p_x0 + $width / 2.0}] [expr {[dict get $::m1p y0] + 10.0}] \
        pfet_01v8 w 20 l 1 nf $fingers guard 0 topc 0 botc 1 viadrn 0
    dict with ::well {}
    ring nsd nsc $x0 $y0 $x1 $y1
    foreach y [list $y0 [expr {$y1 - 0.41}]] {
        rect mcon [expr {$x0 + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y + 0.29}]
        rect metal1 $x0 $y $x1 [expr {$y + 0.41}]
    }
    rect nwell [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$::m1p_x0 + 0.145 + $k * $pitch}]
    }
    return $columns
}
set m1p_x0 [dict get $m1p x0]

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
    ring nsd nsc $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y0 + 0.29}]
    rect nwell [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]

    # CASCODE MN0
    # The generated cell's fixed box starts 1.215 um left of the gate centre and 20.475 um below
    # the diffusion top, which is placed 1.1 um above the row.
    set x [format %.3fum [expr {$gate - 1.215}]]
    set y [format %.3fum [expr {$top - 19.375}]]
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 cascode w 20 l 1 nf 1 guard 1 topc 1 botc 0

    # node C, MN0's drain, and VCASN
    rect metal1 51.0 [expr {$top + 0.6}] [expr {$gate - 0.53}] [expr {$top + 0.9}]
    rect metal1 51.0 [expr {$top + 0.6}] 51.4 [expr {$top + 2.1}]
    rect metal1 4.0 [expr {$top + 1.5}] 51.4 [expr {$top + 2.1}]
    rect metal1 [expr {$gate - 0.1}] [expr {$top + 1.2}] [expr {$gate + 0.1}] [expr {$top + 2.6}]

    # p-tap over VCASN to VSS
    rect mcon [expr {$gate - 1.1}] [expr {$top + 1.8}] [expr {$gate - 0.93}] [expr {$top + 1.97}]
    rect metal1 [expr {$gate - 1.16}] [expr {$top + 1.74}] [expr {$gate - 0.84}] [expr {$top + 2.3}]
    rect via1 [expr {$gate - 1.13}] [expr {$top + 2.0}] [expr {$gate - 0.87}] [expr {$top + 2.26}]
    rect metal2 [expr {$gate - 1.2}] [expr {$top + 1.97}] [expr {$gate - 0.8}] [expr {$top + 4.8}]
    rect via1 [expr {$gate - 1.13}] [expr {$top + 4.2}] [expr {$gate - 0.87}] [expr {$top + 4.6}]

    # MODE SWITCHES
    # MSW (WTA) joins C to the diode node D, MSL (LTA) joins C to z. Both stand in the free
    # column left of the finger row, each in its own p-tap ring, gates up to their buses.
    set ys 27.0         ;# diffusion centre, 10 um fingers
    put MSL 2.0 $ys nfet_01v8 w 10 l 0.15 nf 1 guard 1 topc 1 botc 0
    put MSW 6.5 $ys nfet_01v8 w 10 l 0.15 nf 1 guard 1 topc 1 botc 0
    set yt [expr {$ys + 5.0}]
    set vss [expr {$top + 4.4}]
    foreach {x bus} [list 2.0 [expr {$top + 5.8}] 6.5 [expr {$top + 7.0}]] {
        # gate up to LTAH or WTAH, ring top to VSS
        rect metal1 [expr {$x - 0.19}] [expr {$yt + 0.16}] [expr {$x + 0.19}] [expr {$yt + 0.71}]
        jump $x [expr {$yt + 0.55}] $bus
        set tap [expr {$x - 0.715}]
        rect mcon [expr {$tap - 0.085}] [expr {$yt + 0.7}] [expr {$tap + 0.085}] [expr {$yt + 0.87}]
        jump $tap [expr {$yt + 0.79}] $vss
    }
    # z to MSL's left contact
    rect metal1 0.5 23.0 1.895 23.4
    via 0.7 23.2
    rect metal2 0.5 3.9 0.9 23.4
    # C between the two switches and up to MN0's drain
    rect metal1 2.105 24.0 6.395 24.4
    jump 4.2 24.2 [expr {$top + 1.8}]
    # D from the gate strip to MSW's right contact
    rect metal1 6.605 25.0 8.25 25.4
    via 8.05 25.2
    rect metal2 7.85 25.0 8.25 [expr {$top + 0.71}]
    rect metal2 7.85 [expr {$top + 0.39}] 13.6 [expr {$top + 0.71}]
    rect via1 13.27 [expr {$top + 0.39}] 13.53 [expr {$top + 0.71}]

    # BUSES
    # VDD runs down to the tile's edge, where it meets the cell row's VDD strap.
    set height [expr {$top + 8.0}]
    rect metal1 0 0 60 3.5                                   ;# VDD
    rect metal1 0 [expr {$top + 2.5}] 60 [expr {$top + 3.3}] ;# VCASN
    rect metal1 0 [expr {$top + 3.9}] 60 [expr {$top + 4.9}] ;# VSS
    rect metal1 0 [expr {$top + 5.5}] 60 [expr {$top + 6.1}] ;# LTAH
    rect metal1 0 [expr {$top + 6.7}] 60 [expr {$top + 7.3}] ;# WTAH

    # Z AND IIN TRACKS
    # z comes up from the cell row on met3 over the VDD strap.
    rect metal3 2.4 0 3.6 1.3
    rect via2 2.8 0.5 3.2 1.1
    rect metal2 2.7 0.3 3.3 4.96
    rect metal2 0.5 3.9 [expr {$zlast + 0.16}] 4.96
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
    place CXY 21.3 9.0 {} cap_mim_m3_1 w 7.45 l 7.45                             ;# 0.11 pF from y to x

    # SOURCES ON VSS
    # Each finger stays under 3 um wide, because a wider one makes the whole
    # source strip wide metal and breaks met1.3b at the gate contact.
    foreach {x0 x1} {2.75 4.95  5.45 7.65  8.15 10.2  10.7 12.385  14.275 16.6  17.1 19.4  19.9 22.1} {
        rect metal1 $x0 10.0 $x1 10.3
    }

    # RISERS TO BUSES
    riser X 18.3 12.705       ;# MTAIL drain
    riser VBN 22.55 11.56
    riser X 30.3 10.47        ;# M2 source
    riser X 37.37 10.7        ;# MCG source
    riser VMCG 38.515 12.65
    riser Y 39.66 10.7        ;# MCG drain
    riser VBP 46.0 11.815
    riser Y 50.16 11.285      ;# MICG drain
    # M2 drain and MICG source to the M1P well's ring
    set ring [expr {[dict get $::well y0] + 0.205}]
    jump 26.0 11.76 $ring
    jump 41.87 11.285 $ring

    # MICG WELL TIE
    rect locali 41.3 11.15 41.8 11.42

    # Z NET
    # z leaves the row on met3, which runs up through the VDD strap to the mirror.
    rect metal2 2.7 11.0 3.3 16.0
    rect metal1 2.7 15.545 3.3 15.865
    rect via1 2.84 15.545 3.16 15.865
    rect metal1 12.3 15.59 24.15 15.82
    rect metal1 23.8 10.3 24.15 15.82
    rect metal1 24.15 10.8 25.1 11.4
    rect metal3 2.4 11.2 3.6 $::cell_height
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
    rect metal2 32.5 19.3 33.1 19.9
    rect via1 32.64 19.44 32.96 19.76
    rect via2 32.6 19.4 33.0 19.8

    # CXY PLATES
    # The bottom plate's met4 strip joins CC's, which is y. The top plate rises on met4 past the
    # bottom plate and drops to the x bus.
    rect metal4 30.11 12.0 32.2 13.0
    rect metal4 28.0 16.2 28.9 19.2
    rect metal3 26.6 18.05 28.9 19.2
    rect via3 28.1 18.35 28.7 18.95
    rect via2 27.4 18.2 27.8 18.6
    rect metal2 26.7 18.1 27.9 18.9
    via 27.0 18.6

    # LOSER-TAKE-ALL ROW
    # Between the buses and the VDD strap: the n-channel switches and the sink in a p-tap ring
    # on the left, and an n-well on the right with MG1P, MPD and M1P. The short devices' fingers
    # span yb to yt, and met2 tracks run across them, one for each net, with a via wherever a
    # track meets a contact column of its net.
    set yb 31.0
    set yt 36.0
    set ym [expr {($yb + $yt) / 2.0}]
    set t {G1 31.4 G1P 32.1 Y 32.8 Z 33.5 VSS 34.2 DP 34.9 VPARK 35.6}

    # p-tap ring to VSS, which rises from the VSS strap at the tile's left edge
    ring psd psc 0.3 27.3 18.6 38.0
    rect mcon 0.42 27.5 0.59 36.8
    rect metal1 0.3 27.4 0.71 36.9
    jump 0.45 9.5 30.0
    rect metal2 0.26 9.5 0.64 [expr {[dict get $t VSS] + 0.16}]

    # MSNK, 1 uA sink: Z on the left, VSS on the right
    put MSNK 6.19 33.0 nfet_01v8 w 8 l 4 nf 1 guard 0 topc 0 botc 1
    gate_pad 6.19 29.0
    riser VSNK 6.19 28.46
    cvia 4.045 [dict get $t Z]
    cvia 8.335 [dict get $t VSS]

    # MG1OFF: VSS on the left, G1 on the right
    put MG1OFF 9.465 31.5 nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
    gate_pad 9.465 $yb
    riser LTAH 9.465 [expr {$yb - 0.54}]
    rect metal1 9.13 $yb 9.36 [expr {[dict get $t VSS] + 0.16}]
    cvia 9.245 [dict get $t VSS]
    cvia 9.685 [dict get $t G1]

    # MG1N and MPG: four 5 um fingers each, outer and centre columns A, the other two B
    foreach {name x a b bus} {MG1N 11.605 G1 Y WTAH  MPG 14.605 G1P Y LTAH} {
        put $name $x $ym nfet_01v8 w 5 l 0.15 nf 4 guard 0
        gates [expr {$x - 1.505}] [expr {$x + 1.105}] $yb $yt 0.16
        riser $bus $x [expr {$yb - 0.54}]
        foreach k {-2 0 2} {cvia [expr {$x + 0.48 * $k}] [dict get $t $a]}
        foreach k {-1 1} {cvia [expr {$x + 0.48 * $k}] [dict get $t $b]}
    }

    # MPK: G1P on the left, VPARK on the right
    put MPK 16.865 32.0 nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
    gate_pad 16.865 $yb
    riser WTAH 16.865 [expr {$yb - 0.54}]
    cvia 16.645 [dict get $t G1P]
    rect metal1 16.97 33.0 17.2 [expr {[dict get $t VPARK] + 0.16}]
    cvia 17.085 [dict get $t VPARK]

    # M1P WELL
    set columns [m1p_well]
    set fingers [dict get $::m1p fingers]
    set y0 [dict get $::m1p y0]
    set y1 [expr {$y0 + 20.0}]
    set pad0 [expr {$y0 - 0.435}]
    set pad1 [expr {$y0 - 0.205}]
    set gx0 [expr {$::m1p_x0 + 0.31}]           ;# first gate pad, pads one pitch apart
    set gx1 [expr {$gx0 + 0.96}]

    # MG1P: G1 on columns A, Y on columns B
    set x 24.495
    put MG1P $x $ym pfet_01v8 w 5 l 0.15 nf 4 guard 0
    gates [expr {$x - 1.545}] [expr {$x + 1.105}] $yb $yt 0.205
    riser LTAH $x [expr {$yb - 0.54}]
    foreach k {-2 0 2} {cvia [expr {$x + 0.48 * $k}] [dict get $t G1]}
    foreach k {-1 1} {cvia [expr {$x + 0.48 * $k}] [dict get $t Y]}

    # MPD, drain switch: eight 5 um fingers, Z on even columns, DP on odd
    set x 28.905
    put MPD $x $ym pfet_01v8 w 5 l 0.25 nf 8 guard 0
    gates [expr {$x - 2.705}] [expr {$x + 2.305}] $yb $yt 0.205
    riser WTAH $x [expr {$yb - 0.54}]
    for {set k 0} {$k <= 8} {incr k} {
        cvia [expr {$x + 0.54 * ($k - 4)}] [dict get $t [expr {$k % 2 ? "DP" : "Z"}]]
    }

    # M1P: odd columns are sources, with met1 from the generator, even columns get met1 here:
    # the two outer ones to VDD over their full length, the drains (DP) below the strap.
    # The end fingers are dummies, gate tied to their outer column.
    for {set k 0} {$k <= $fingers} {incr k 2} {
        set x [lindex $columns $k]
        if {$k == 0 || $k == $fingers} {
            strip $x $y0 $y1
            rect metal1 [expr {$x - 0.115}] $pad0 [expr {$x + 0.115}] $y0
        } else {
            strip $x $y0 [expr {$::vdd_strap - 0.4}]
            cvia $x [dict get $t DP]
        }
    }
    set xl [lindex $columns 0]
    set xr [lindex $columns end]
    rect metal1 [expr {$xl - 0.115}] $pad0 $gx1 $pad1
    rect metal1 [expr {$gx0 + ($fingers - 1) * 1.29}] $pad0 [expr {$xr + 0.115}] $pad1
    # G1P joins the other pads below the row and rises left of it to its track
    set g0 [expr {$gx0 + 1.29}]
    set g1 [expr {$gx1 + ($fingers - 2) * 1.29}]
    rect metal1 $g0 27.95 $g1 $pad1
    rect metal1 31.5 27.95 $g0 28.4
    via 31.7 28.175
    rect metal2 31.51 28.015 31.89 [expr {[dict get $t G1P] + 0.16}]

    # TRACKS
    foreach {net x0 x1} [list \
            G1 2.12 25.645  G1P 13.455 31.89  Y 10.935 25.165  Z 2.7 31.255 \
            VSS 0.26 9.435  DP 27.095 [expr {[lindex $columns end-2] + 0.19}]  VPARK 16.895 18.4] {
        set y [dict get $t $net]
        rect metal2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
    }
    # G1 rises from the M1 gate, left of z's met3
    via 2.31 15.0
    rect metal2 2.12 14.84 2.5 [expr {[dict get $t G1] + 0.16}]
    # z's met3 meets the Z track; Y and VPARK drop to their buses on met3
    up3 3.0 [dict get $t Z]
    up3 20.0 [dict get $t Y]
    stack 20.0 [expr {[dict get $::buses Y] + 0.3}]
    rect metal3 19.7 [expr {[dict get $::buses Y] + 0.3}] 20.3 [dict get $t Y]
    up3 18.1 [dict get $t VPARK]
    stack 18.1 [expr {[dict get $::buses VPARK] + 0.3}]
    rect metal3 17.8 [expr {[dict get $::buses VPARK] + 0.3}] 18.4 [dict get $t VPARK]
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

    # DUMMY M1P
    # The cell's M1P well with every terminal on VDD: all contact columns rise into the
    # strap and all gate pads join the ring.
    set columns [m1p_well]
    set y0 [dict get $::m1p y0]
    for {set k 0} {$k <= [dict get $::m1p fingers]} {incr k 2} {
        strip [lindex $columns $k] $y0 [expr {$y0 + 20.0}]
    }
    set gx0 [expr {$::m1p_x0 + 0.31}]
    rect metal1 $gx0 [dict get $::well y0] \
        [expr {$gx0 + ([dict get $::m1p fingers] - 1) * 1.29 + 0.96}] [expr {$y0 - 0.205}]
}

# TILES
drc off
mirror_tile
cell_tile
dummy_tile

# CORE
# Cell row: dummy M1, cells 0 to 7, floor cell. Each mirror sits on its cell, so z runs straight up.
set pitch 60.0
set rise $cell_height   ;# cell tile height
set top [expr {$rise + 41.8}]   ;# mirror tile top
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

# mirror row buses over the end columns: VDD, VCASN, VSS, LTAH, WTAH
foreach {y0 y1} {0 3.5  36.3 37.1  37.7 38.7  39.3 39.9  40.5 41.1} {
    rect metal1 0 [expr {$rise + $y0}] $pitch [expr {$rise + $y1}]
    rect metal1 [expr {9 * $pitch}] [expr {$rise + $y0}] [expr {10 * $pitch}] [expr {$rise + $y1}]
}

# VSS joined at both ends, and LTAH and WTAH at the left, on met3 across the VDD strap
foreach {x y0 y1} [list 14.0 8.0 [expr {$rise + 38.2}]  597.0 8.0 [expr {$rise + 38.2}] \
        16.0 [expr {[dict get $buses LTAH] + 0.3}] [expr {$rise + 39.6}] \
        18.0 [expr {[dict get $buses WTAH] + 0.3}] [expr {$rise + 40.8}]] {
    if {$y0 == 8.0} {up3 $x $y0} else {stack $x $y0}
    stack $x $y1
    rect metal3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1
}

# PORTS
set ports {}
for {set i 0} {$i < 8} {incr i} {
    lappend ports IIN$i metal2 [expr {($i + 1) * $pitch + 57.0}] [expr {$top - 0.3}]
}
for {set i 0} {$i < 8} {incr i} {
    lappend ports Z$i metal3 [expr {($i + 1) * $pitch + 3.0}] [expr {$rise - 0.3}]
}
foreach net {X Y VMCG VBN VBP} {
    lappend ports $net metal1 0.3 [expr {[dict get $buses $net] + 0.3}]
}
lappend ports VCASN metal1 0.3 [expr {$rise + 36.7}] IFLOOR metal3 [expr {9 * $pitch + 3.0}] [expr {$rise - 0.3}]
foreach net {VPARK VSNK LTAH WTAH} {
    lappend ports $net metal1 0.3 [expr {[dict get $buses $net] + 0.3}]
}
set vdd_y [expr {($vdd_strap + $rise) / 2.0}]
lappend ports VDD metal1 0.3 $vdd_y VSS metal1 0.3 5.0
set index 1
foreach {name layer x y} $ports {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $name c $layer
    port make $index
    dict set number $name $index
    incr index
}

# VDD and VSS are fed from both ends, so they are ports at the far end too.
foreach {name y} [list VDD $vdd_y VSS 5.0] {
    rect metal1 599.55 [expr {$y - 0.15}] 599.85 [expr {$y + 0.15}]
    label $name c metal1
    port make [dict get $number $name]
}

writeall force
gds write wta_core.gds
quit -noprompt
