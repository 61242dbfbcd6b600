# What every cell script uses: kit devices, rectangles, wires, via stacks, taps, pins and the strip's rows.
# Coordinates are in microns. Magic's internal unit here is 5 nm.

# STRIP
# Every cell is 100 um tall and is placed in one row of the channel strip. The vss strap runs along
# the bottom edge and the vdd strap along the top edge, on metal1 and metal2. Each band between a
# strap and the devices is kept empty for the channel's own tracks on metal3: the quiet band for the
# bias currents and the preamplifier output, the digital band for the controls. A cell brings a band
# net to a metal2 pin on the band's edge.
set strip(height) 100.0
set strip(vss) {0.0 2.5}
set strip(quiet) {2.5 9.5}
set strip(devices) {9.5 86.5}
set strip(digital) {86.5 97.5}
set strip(vdd) {97.5 100.0}

proc i {um} { return "[expr {int(round($um * 200.0))}]i" }

# A centre on the 5 nm grid, so that a cut drawn around it keeps its exact size.
proc on_grid {um} { return [expr {round($um * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# Straight segments of one width through the points given, squared off half a width past each end.
proc wire {layer width args} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} { break }
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# VIA STACKS
# One cut and its landing pads at each step between two layers, centred on x y. A pad is given as
# width and height; the via1 pads are the minimum, 0.085 um past the cut above and below, so that a
# via fits on a diffusion strip of a 0.15 um device beside its neighbour.
set via_step(li)     {mcon  0.17 li     {0.33 0.33} metal1 {0.29 0.40}}
set via_step(metal1) {via1  0.26 metal1 {0.26 0.32} metal2 {0.26 0.32}}
set via_step(metal2) {via2  0.28 metal2 {0.40 0.46} metal3 {0.40 0.40}}
set via_step(metal3) {via3  0.32 metal3 {0.56 0.56} metal4 {0.56 0.56}}
set via_step(metal4) {via4  1.18 metal4 {1.40 1.40} metal5 {1.70 1.70}}
set layer_order {li metal1 metal2 metal3 metal4 metal5}

proc via {from to x y} {
    global via_step layer_order
    set x [on_grid $x]
    set y [on_grid $y]
    set a [lsearch $layer_order $from]
    set b [lsearch $layer_order $to]
    if {$a < 0 || $b < 0} { error "via: unknown layer $from or $to" }
    for {set k [expr {min($a, $b)}]} {$k < max($a, $b)} {incr k} {
        lassign $via_step([lindex $layer_order $k]) cut size lower lower_pad upper upper_pad
        foreach {layer pad} [list $lower $lower_pad $upper $upper_pad $cut [list $size $size]] {
            lassign $pad w h
            set w [expr {$w / 2.0}]
            set h [expr {$h / 2.0}]
            rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
        }
    }
}

# A row of vias along a wire, for straps and wide joins.
proc via_row {from to x1 y1 x2 y2 pitch} {
    set n [expr {max(1, int(floor(hypot($x2 - $x1, $y2 - $y1) / $pitch)) + 1)}]
    for {set k 0} {$k < $n} {incr k} {
        set f [expr {$n > 1 ? double($k) / ($n - 1) : 0.5}]
        via $from $to [expr {$x1 + $f * ($x2 - $x1)}] [expr {$y1 + $f * ($y2 - $y1)}]
    }
}

# A via1 whose pads stretch along one axis only, for the narrow strips of the kit devices
proc via_narrow {x y {axis y}} {
    lassign [expr {$axis eq "y" ? {0.13 0.16} : {0.16 0.13}}] hx hy
    rect metal1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect metal2 [expr {$x - $hy}] [expr {$y - $hx}] [expr {$x + $hy}] [expr {$y + $hx}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A substrate (p) or well (n) tap strip with its contacts up to metal1
proc tap {kind x1 y1 x2 y2} {
    rect [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}] $x1 $y1 $x2 $y2
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect li [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect metal1 [expr {$x1 + 0.14}] [expr {$yc - 0.145}] [expr {$x2 - 0.14}] [expr {$yc + 0.145}]
    } else {
        rect $cont [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        rect li [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$y2 - 0.04}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect metal1 [expr {$xc - 0.145}] [expr {$y1 + 0.14}] [expr {$xc + 0.145}] [expr {$y2 - 0.14}]
    }
}

# A contacted substrate ring on vss whose 0.5 um diffusion runs along the rectangle x1 y1 x2 y2,
# with local interconnect and metal1 over it and contacts along each side short of the corners.
proc substrate_ring {x1 y1 x2 y2} {
    foreach {ax ay bx by} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        wire psubdiff 0.5 $ax $ay $bx $by
        wire li 0.33 $ax $ay $bx $by
        wire metal1 0.4 $ax $ay $bx $by
    }
    foreach {ax ay bx by} [list $x1 [expr {$y1 + 0.4}] $x1 [expr {$y2 - 0.4}]  $x2 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}] \
                               [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] $y1  [expr {$x1 + 0.4}] $y2 [expr {$x2 - 0.4}] $y2] {
        wire psubdiffcont 0.17 $ax $ay $bx $by
        wire mcon 0.17 $ax $ay $bx $by
    }
}

# KIT DEVICES
# A kit device from its generator, named as in the schematic, with the centre of its bounding box at
# x y, so the terminals of a given size and set of options stand at fixed offsets from that centre. A
# device with gate contacts on one side only is not symmetric: its channel sits below the centre. The
# orientation is one of N, S (upside down), E (sideways), W (both), or R and L (a quarter turn
# clockwise or anticlockwise, for long devices that must lie across the strip).
proc device {name kit x y params {orient N}} {
    box 0 0 0 0
    magic::gencell sky130::$kit $name {*}$params
    select cell $name
    switch $orient {
        N {}
        S { upsidedown }
        E { sideways }
        W { upsidedown; sideways }
        R { clockwise 90 }
        L { clockwise 270 }
        default { error "device $name: orientation $orient" }
    }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[string trimright [i $x] i] - ($x1 + $x2) / 2}]
    set dy [expr {[string trimright [i $y] i] - ($y1 + $y2) / 2}]
    move e ${dx}i
    move n ${dy}i
    select clear
}

# PINS
# A port label on a pin shape. Ports are numbered in the order the script first names them, and a
# net pinned twice keeps its number.
proc pin {net layer x1 y1 x2 y2} {
    global pin_index
    rect $layer $x1 $y1 $x2 $y2
    box [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    label $net c $layer
    if {![info exists pin_index($net)]} { set pin_index($net) [expr {[array size pin_index] + 1}] }
    port make $pin_index($net)
    port use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
}

# The two straps from x1 to x2, on metal1 and metal2, pinned on metal2, with vias between them every
# micron unless the vias are left to the cells below (the channel's straps over its cells).
proc straps {x2 {vias 1} {x1 0}} {
    global strip
    foreach net {vss vdd} {
        lassign $strip($net) y1 y2
        rect metal1 $x1 $y1 $x2 $y2
        rect metal2 $x1 $y1 $x2 $y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {$vias} {
            via_row metal1 metal2 [expr {$x1 + 0.5}] [expr {$y - 0.6}] [expr {$x2 - 0.5}] [expr {$y - 0.6}] 1.0
            via_row metal1 metal2 [expr {$x1 + 0.5}] [expr {$y + 0.6}] [expr {$x2 - 0.5}] [expr {$y + 0.6}] 1.0
        }
        pin $net metal2 $x1 $y1 $x2 $y2
    }
}

# OUTPUT
# The cell is saved as drawn, then flattened into the cell of its own name and written as GDS. A flat
# GDS keeps each resistor's implant: Magic drops it when it writes the same subcell twice.
proc write_cell {cell} {
    set out build/layout
    file mkdir $out
    load $cell
    cellname rename $cell ${cell}_placed
    flatten $cell
    load $cell
    select top cell
    puts "$cell: [lmap v [box values] {expr {$v / 200.0}}] um"
    set here [pwd]
    cd $out
    save $cell
    gds write $cell.gds
    cd $here
}

proc start_cell {cell} {
    global pin_index
    array unset pin_index
    cellname create $cell
    load $cell
}
