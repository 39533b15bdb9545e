# Every script works on the 5 nm grid from the start. A session that reaches it only part way
# through writes cells that it loaded on the 10 nm grid, which rounds off the generators'
# half-grid contacts.
scalegrid 1 2

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc place {name x y turn device args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    if {$turn ne ""} {eval $turn}
}

# Places a generated device with the centre of its diffusion at (x, y). The generators
# centre the device on the cell's origin only when it has gate contacts at both ends.
proc put {name x y device args} {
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
    select cell $name
    set unit 200.0      ;# internal units per um
    set dx [expr {([lindex $diff 0] + [lindex $diff 2]) / 2.0 - [lindex $cell 0]}]
    set dy [expr {([lindex $diff 1] + [lindex $diff 3]) / 2.0 - [lindex $cell 1]}]
    move to [format %.3fum [expr {$x - $dx / $unit}]] [format %.3fum [expr {$y - $dy / $unit}]]
    select clear
}

# A met1 pad with a via1 at (x, y).
proc via {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A via1 on a diffusion contact column at (x, y), narrow enough for columns 0.44 um apart.
proc cvia {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# A met2 jumper at x from y0 to y1, with a via to met1 at each end.
proc jump {x y0 y1} {
    via $x $y0
    via $x $y1
    rect metal2 [expr {$x - 0.19}] [expr {min($y0, $y1) - 0.16}] [expr {$x + 0.19}] [expr {max($y0, $y1) + 0.16}]
}

# A met2 riser from a device terminal at (x, y) up or down to its bus in the cell tile.
proc riser {net x y} {
    jump $x $y [expr {[dict get $::buses $net] + 0.3}]
}

# A stack of via1 and via2 from met1 to met3 at (x, y).
proc stack {x y} {
    via $x $y
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# A via2 from a met2 track to met3 at (x, y).
proc up3 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# mcon and met1 along the li strip of a diffusion contact centred at x.
proc strip {x y0 y1} {
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.1}] [expr {$x + 0.085}] [expr {$y1 - 0.1}]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# A tap ring 0.41 um wide, outer edges x0 y0 x1 y1, of nsd and nsc (n-tap) or psd and psc (p-tap).
proc ring {tap contact x0 y0 x1 y1} {
    foreach {layer inset} [list $tap 0 locali 0 $contact 0.12] {
        set a [expr {0.41 - $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $a}]
        rect $layer [expr {$x0 + $inset}] [expr {$y1 - $a}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $a}] [expr {$y1 - $inset}]
        rect $layer [expr {$x1 - $a}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# Gate contacts of a multi-finger device with short fingers, which the generator puts at both
# ends in turn: a met1 strip joins each row of pads, and a met1 column at xj joins the rows.
# pad is how far the pads start from the diffusion (0.16 um on an nfet, 0.205 um on a pfet).
proc gates {xj x1 yb yt pad} {
    rect metal1 $xj [expr {$yb - 0.7}] $x1 [expr {$yb - $pad}]
    rect metal1 $xj [expr {$yt + $pad}] $x1 [expr {$yt + $pad + 0.23}]
    rect metal1 $xj [expr {$yb - 0.7}] [expr {$xj + 0.23}] [expr {$yt + $pad + 0.23}]
}

# The bottom gate pad of a single finger widened down, so that a via fits below the diffusion.
proc gate_pad {x yb} {
    rect metal1 [expr {$x - 0.19}] [expr {$yb - 0.7}] [expr {$x + 0.19}] [expr {$yb - 0.16}]
}

# Labels a block's ports in the schematic's order: each signal port on a met2 stub at the left or
# right edge at its track, VDD and VSS on met2 at both ends of their bars.
proc edge_ports {order left width height bar} {
    set index 1
    foreach name $order {
        if {$name in {VDD VSS}} {
            set y0 [expr {$name eq "VDD" ? $height - $bar : 0}]
            set y1 [expr {$y0 + $bar}]
            set spots [list 0 $y0 0.5 $y1 [expr {$width - 0.5}] $y0 $width $y1]
        } else {
            set y [track $name]
            set x0 [expr {$name in $left ? 0 : $width - 0.89}]
            set spots [list $x0 [expr {$y - 0.25}] [expr {$x0 + 0.89}] [expr {$y + 0.25}]]
        }
        foreach {x0 y0 x1 y1} $spots {
            box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
            label $name c metal2
            port make $index
        }
        incr index
    }
}

# VSS and VDD bars of met1 and met2, joined by via1, along the bottom and top of a block
proc supply_bars {width height bar} {
    foreach {y0 y1} [list 0 $bar [expr {$height - $bar}] $height] {
        rect metal1 0 $y0 $width $y1
        rect metal2 0 $y0 $width $y1
        rect via1 0.3 [expr {$y0 + 0.3}] [expr {$width - 0.3}] [expr {$y1 - 0.3}]
    }
}
