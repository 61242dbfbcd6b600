source layout/akips_kit.tcl

set width 36.0
start_cell akips_thdac
straps $width

# SOURCE ARRAY
# Two columns of 1/13 units, 49 rows, written from the top row down. Digits are the bit of the
# unit, P the pedestal xm1 and D a dummy. Each row reverses the row mirrored about the middle
# one, so every group is point-symmetric about the centre except the single LSB unit and the odd
# pedestal unit, which share the middle row.
set pattern {
    DD P5 54 3P P5 54 2P P5 54 3P P5 54 P1 45 5P P3 45 5P P2 45 5P P3 45 5P
    0P
    P5 54 3P P5 54 2P P5 54 3P P5 54 1P 45 5P P3 45 5P P2 45 5P P3 45 5P DD
}
set rows [lreverse $pattern]

# A row is two units sharing their source. Rows come in pairs whose gate contacts meet; the upper
# row of a pair is the lower one turned over, and the pairs' gates are joined by poly bridges, so
# the gates of a column form one mesh. The dummies share the mesh and are tied to ib_dac whole.
# A unit's outline is not centred on its diffusion, whose lower edge lies 0.595 um below the placed
# centre (0.405 um when turned over).
set unit {w 1 l 13 nf 1 topc 1 botc 0 guard 0}
set left_x 14.53
set right_x 27.82
set source_x 21.175
set drain_x(0) 7.885
set drain_x(1) 34.465
set bottom 9.85
set count(P) 0
for {set r 0} {$r < 49} {incr r} {
    set y [expr {$bottom + 2.92 * ($r / 2) + ($r % 2) * 1.65}]
    set row_y($r) [expr {$y + 0.5}]
    set orient [expr {$r % 2 ? "S" : "N"}]
    foreach c {0 1} x [list $left_x $right_x] {
        set letter [string index [lindex $rows $r] $c]
        switch $letter {
            D { set name dummy_u${r}_$c }
            P { set name xm1_[incr count(P)] }
            default {
                if {![info exists count($letter)]} { set count($letter) 0 }
                set name xu${letter}_$count($letter)
                incr count($letter)
            }
        }
        device $name sky130_fd_pr__pfet_01v8_lvt $x [expr {$y + ($r % 2 ? 0.405 : 0.595)}] $unit $orient
        set letter_at($r,$c) $letter
    }
    if {$r % 2 && $r < 48} {
        foreach x [list $left_x $right_x] { rect poly [expr {$x - 6.5}] [expr {$y + 0.95}] [expr {$x + 6.5}] [expr {$y + 1.32}] }
    }
}
rect nwell 7.05 9.54 35.3 81.43

# Bit lines on metal2 over the gates, mirrored between the columns, the pedestal's a track apart
# from the others to keep trim_p light
set line_order {P 5 4 3 2 1 0}
foreach net $line_order k {0 2 3 4 5 6 7} {
    set line($net,0) [expr {8.84 + 0.5 * $k}]
    set line($net,1) [expr {33.51 - 0.5 * $k}]
}
for {set r 1} {$r < 48} {incr r} {
    set y $row_y($r)
    foreach c {0 1} {
        set x $line($letter_at($r,$c),$c)
        wire metal1 0.23 $drain_x($c) $y $x $y
        via metal1 metal2 $x $y
    }
    via metal1 metal2 $source_x $y
}
foreach net $line_order {
    foreach c {0 1} {
        if {$net eq "0" && $c == 1} { continue }
        wire metal2 0.2 $line($net,$c) $row_y(1) $line($net,$c) $row_y(47)
    }
}

# Dummies: drains and sources onto the gate bar beside them
foreach {r y1 y2} [list 0 10.75 11.29 48 80.83 81.365] {
    rect metal1 7.77 $y1 8.45 $y2
    rect metal1 33.94 $y1 34.58 $y2
    rect metal1 20.95 $y1 21.4 $y2
}

# vdd: the sources' spine and a tap column down each side
wire metal2 0.4 $source_x $row_y(1) $source_x 81.9
via metal1 metal2 $source_x 81.9
wire metal1 0.4 $source_x 81.9 $source_x 97.5
foreach x {7.315 35.035} {
    rect nsubdiffcont [expr {$x - 0.085}] 10.0 [expr {$x + 0.085}] 81.0
    rect nsubdiff [expr {$x - 0.085}] 9.88 [expr {$x + 0.085}] 81.12
    rect li [expr {$x - 0.085}] 9.92 [expr {$x + 0.085}] 81.08
    via_row li metal1 $x 10.3 $x 80.7 1.0
    rect metal1 [expr {$x - 0.15}] 10.0 [expr {$x + 0.15}] 97.5
}

# REFERENCE
# The diode stands below the left column, next to its port.
device xm0 sky130_fd_pr__pfet_01v8_lvt 3.9 15.5 {w 8 l 1 nf 2 topc 1 botc 0}
rect nwell 6.0 10.58 7.1 20.42
rect metal1 2.775 19.525 5.025 19.755
rect metal1 3.785 19.2 4.015 19.6
foreach {x1 x2} {2.05 2.6 5.2 5.75} { rect li $x1 15.0 $x2 16.0 }
via li metal1 5.76 13.0
wire metal1 0.3 5.76 13.0 7.315 13.0
pin ib_dac metal2 3.7 9.5 4.1 10.0
wire metal2 0.3 3.9 9.75 3.9 12.0 8.34 12.0 8.34 11.175
via metal1 metal2 3.9 12.0
via metal1 metal2 8.34 11.175

# STEERING SWITCHES AND BIT INVERTERS
# One block per bit in the left column: the two switches over their shared source, the inverter
# above them. trim_p and trim_n run down the column on metal2, vss on metal1 at the edge, and each
# bit's current comes in from the array on its own metal3 track.
rect metal1 0.3 0 0.6 66.5
set trim_p_x 1.8
set trim_n_x 6.3
set block_y {0 63.0 1 57.0 2 42.5 3 36.5 4 30.5 5 24.5}
set pin_x {0 9.0 1 10.5 2 12.0 3 13.5 4 15.0 5 16.5}
foreach {bit y} $block_y {
    set yi [expr {$y + 2.4}]
    device xm2$bit sky130_fd_pr__pfet_01v8_lvt 3.0 $y {w 0.42 l 0.35 nf 1 topc 1 botc 0}
    device xm3$bit sky130_fd_pr__pfet_01v8_lvt 4.78 $y {w 0.42 l 0.35 nf 1 topc 1 botc 0}
    device xm5$bit sky130_fd_pr__nfet_01v8 3.0 $yi {w 0.42 l 0.15 nf 1 topc 0 botc 1}
    device xm4$bit sky130_fd_pr__pfet_01v8 5.2 $yi {w 0.42 l 0.15 nf 1 topc 0 botc 1}
    rect nwell 5.9 [expr {$y - 1.13}] 7.1 [expr {$yi + 1.13}]
    rect nwell 4.145 [expr {$y + 1.0}] 6.255 [expr {$y + 1.4}]

    # s, trim_p and trim_n
    rect metal1 3.205 [expr {$y - 0.29}] 4.575 [expr {$y - 0.07}]
    via metal3 metal1 3.89 [expr {$y - 0.18}]
    wire metal3 0.3 3.89 [expr {$y - 0.18}] $line($bit,[expr {$bit eq "0" ? 0 : 1}]) [expr {$y - 0.18}]
    foreach c {0 1} {
        if {$bit eq "0" && $c == 1} { continue }
        via metal2 metal3 $line($bit,$c) [expr {$y - 0.18}]
    }
    wire metal1 0.23 2.68 [expr {$y - 0.18}] $trim_p_x [expr {$y - 0.18}]
    via metal1 metal2 $trim_p_x [expr {$y - 0.18}]
    wire metal1 0.23 5.10 [expr {$y - 0.18}] $trim_n_x [expr {$y - 0.18}]
    via metal1 metal2 $trim_n_x [expr {$y - 0.18}]

    # thr on the inverter and the trim_n switch, thrb on the trim_p switch
    wire metal1 0.23 2.855 [expr {$yi - 0.34}] 5.345 [expr {$yi - 0.34}]
    wire metal1 0.23 4.78 [expr {$y + 0.35}] 4.78 [expr {$yi - 0.34}]
    rect metal1 3.105 [expr {$yi + 0.06}] 5.095 [expr {$yi + 0.29}]
    via metal1 metal2 3.9 [expr {$yi + 0.17}]
    wire metal2 0.2 3.9 [expr {$yi + 0.17}] 3.9 [expr {$y + 0.4}] 3.0 [expr {$y + 0.4}]
    via metal1 metal2 3.0 [expr {$y + 0.4}]
    set px [dict get $pin_x $bit]
    via metal4 metal1 4.55 [expr {$yi - 0.34}]
    wire metal4 0.3 4.55 [expr {$yi - 0.34}] $px [expr {$yi - 0.34}] $px 85.75
    via metal4 metal2 $px 85.75
    wire metal2 0.4 $px 85.75 $px 86.25
    pin thr$bit metal2 [expr {$px - 0.2}] 86.0 [expr {$px + 0.2}] 86.5

    # Supplies
    rect li 2.2 [expr {$yi + 0.05}] 2.7 [expr {$yi + 0.3}]
    via li metal1 2.21 $yi
    wire metal1 0.3 0.45 $yi 2.21 $yi
    rect li 5.5 [expr {$yi + 0.05}] 6.0 [expr {$yi + 0.3}]
    via li metal1 5.99 $yi
    wire metal1 0.3 5.99 $yi 7.315 $yi
    rect li 5.5 [expr {$y + 0.8}] 5.7 [expr {$y + 1.6}]
}

# trim_p and trim_n to their ports. The pedestal's track lands on trim_p.
wire metal2 0.2 $trim_p_x 24.32 $trim_p_x 62.82
wire metal2 0.2 $trim_n_x 24.32 $trim_n_x 62.82
wire metal3 0.3 0.5 50.0 $line(P,1) 50.0
foreach x [list 0.5 $trim_p_x $line(P,0) $line(P,1)] { via metal2 metal3 $x 50.0 }
pin trim_p metal2 0 49.7 1.0 50.3
wire metal3 0.3 0.5 52.0 $trim_n_x 52.0
foreach x [list 0.5 $trim_n_x] { via metal2 metal3 $x 52.0 }
pin trim_n metal2 0 51.7 1.0 52.3

write_cell akips_thdac
quit -noprompt
