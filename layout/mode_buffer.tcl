source ../../layout/procs.tcl

# FLOORPLAN
# VSS bar, n-channel row, five tracks, p-channel row, VDD bar. Each inverter is one column,
# with its gate line and its drain line running straight up on met2 from one device to the
# other and taking a via where they cross their own track.
set width 10.4
set height 25.4
set bar 3.0
set n_bottom 3.5        ;# n-channel diffusion bottom
set p_bottom 17.8       ;# p-channel diffusion bottom
set tracks {WTAH 10.0 MODE 11.4 LTAH 12.8 CLEAR 14.2 CLRL 15.6}

# drain line x, n-channel W, p-channel W and L, input, output
set inverters {
    2.6 MN1 4 MP1 2 0.5 MODE WTAH
    5.6 MN2 2 MP2 4 0.15 WTAH LTAH
    8.6 MN3 4 MP3 2 0.5 CLEAR CLRL
}

proc track {net} {
    return [dict get $::tracks $net]
}

# gate pad at height y, carried left over the source side to a via at xg
proc gate_tab {xg x1 y} {
    rect metal1 [expr {$xg - 0.19}] [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
    via $xg $y
}

cellname create mode_buffer
load mode_buffer
drc off

# SUPPLY BARS
supply_bars $width $height $bar

# N-CHANNEL RING
ring psd psc 0.4 1.0 [expr {$width - 0.4}] 9.0
rect mcon 0.52 1.12 [expr {$width - 0.52}] 1.29
rect metal1 0.4 1.0 [expr {$width - 0.4}] 1.41

# P-CHANNEL RING AND WELL
set ring_top [expr {$height - 2.8}]
ring nsd nsc 0.4 16.4 [expr {$width - 0.4}] $ring_top
rect mcon 0.52 [expr {$ring_top - 0.29}] [expr {$width - 0.52}] [expr {$ring_top - 0.12}]
rect metal1 0.4 [expr {$ring_top - 0.41}] [expr {$width - 0.4}] $ring_top
rect nwell 0.22 16.22 [expr {$width - 0.22}] [expr {$ring_top + 0.18}]

# INVERTERS
set lines {}
foreach {xd nname nw pname pw pl input output} $inverters {
    set xg [expr {$xd - 1.1}]

    set nx [expr {$xd - 0.22}]
    set ny [expr {$n_bottom + $nw / 2.0}]
    put $nname $nx $ny nfet_01v8 w $nw l 0.15 nf 1 guard 0 topc 1 botc 0
    set ntop [expr {$n_bottom + $nw}]
    rect metal1 [expr {$nx - 0.335}] [expr {$bar - 0.1}] [expr {$nx - 0.105}] $n_bottom
    gate_tab $xg [expr {$nx + 0.145}] [expr {$ntop + 0.32}]
    cvia $xd $ny

    set px [expr {$xd - $pl / 2.0 - 0.145}]
    set py [expr {$p_bottom + $pw / 2.0}]
    put $pname $px $py pfet_01v8 w $pw l $pl nf 1 guard 0 topc 0 botc 1
    set ptop [expr {$p_bottom + $pw}]
    set source [expr {$px - $pl / 2.0 - 0.145}]
    rect metal1 [expr {$source - 0.115}] $ptop [expr {$source + 0.115}] [expr {$height - $bar + 0.1}]
    gate_tab $xg [expr {$px + max($pl / 2.0 - 0.02, 0.145)}] [expr {$p_bottom - 0.365}]
    cvia $xd $py

    # gate and drain lines, with a via onto each track
    rect metal2 [expr {$xg - 0.19}] [expr {$ntop + 0.16}] [expr {$xg + 0.19}] [expr {$p_bottom - 0.205}]
    rect metal2 [expr {$xd - 0.19}] [expr {$ny - 0.2}] [expr {$xd + 0.19}] [expr {$py + 0.2}]
    via $xg [track $input]
    via $xd [track $output]
    foreach {net x} [list $input [expr {$xg - 0.19}] $output [expr {$xd - 0.19}]] {
        if {![dict exists $lines $net] || $x < [dict get $lines $net]} {dict set lines $net $x}
    }
}

# TRACKS AND EDGE STUBS
foreach {net y} $tracks {
    if {$net in {MODE CLEAR}} {
        set x0 0.5
        set x1 [expr {[dict get $lines $net] + 0.38}]
        via 0.7 $y
        rect metal2 0 [expr {$y - 0.25}] 0.89 [expr {$y + 0.25}]
    } else {
        set x0 [dict get $lines $net]
        set x1 [expr {$width - 0.5}]
        via [expr {$width - 0.7}] $y
        rect metal2 [expr {$width - 0.89}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }
    rect metal1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

# PORTS
edge_ports {MODE LTAH WTAH CLEAR CLRL VDD VSS} {MODE CLEAR} $width $height $bar

select top cell
drc on
drc check
drc catchup
puts "mode_buffer DRC errors: [drc list count total]"

writeall force
gds write mode_buffer.gds
quit -noprompt
