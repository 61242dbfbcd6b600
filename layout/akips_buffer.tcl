source layout/akips_kit.tcl

set width 24.0
start_cell akips_buffer
straps $width

# FLOORPLAN
# The current-source mirror fills the top under the vdd strap, with the boost mirror, the boost
# switch and both inverters below it in the same well. The follower wells, the deep n-well of
# the level shift and the select switch share the middle around the in and aout pins, and the
# steering array and the NMOS bias row sit at the bottom near vss. Between the deep n-well and
# the follower wells, which must stay 4.5 um apart, a channel carries ib_buf, vbst, ncopy and
# bstd. Channel centres are given for every device: a topc-only kit device has its channel
# 0.155 um (NMOS) or 0.095 um (PMOS, well included) below the centre of its box, and one whose
# short fingers alternate their gate contacts has it in the middle.
set mirror_rows {73.2 78.5 83.8}
set boost_rows {66.8 62.6}
set steer_rows {27.3 21.3}

# BIAS AND CURRENT SOURCE
# The units abut so that neighbours share a diffusion strip. The outer rows carry fourteen xsrc
# between dummies; the centre row has xref_1, xcopy and xref_2 in the middle, xcopy on a
# diffusion island of its own so that every drain strip stays shared by two units of one net.
set mirror_islands {
    {0 2.325 {D S S S S S S S S S S S S S S D}}
    {1 1.12 {D S S S S S S R}}
    {1 12.0 {C}}
    {1 13.85 {R S S S S S S D}}
    {2 2.325 {D S S S S S S S S S S S S S S D}}
}
set mirror_name(S) xsrc
set mirror_name(R) xref
set mirror_name(D) dummy_mirror
set mirror_name(C) xcopy
set count(S) 0
set count(R) 0
set count(D) 0
foreach island $mirror_islands {
    lassign $island row x0 pattern
    set c [lindex $mirror_rows $row]
    set n [llength $pattern]
    for {set k 0} {$k < $n} {incr k} {
        set kind [lindex $pattern $k]
        set x [expr {$x0 + $k * 1.29}]
        set name $mirror_name($kind)
        if {$kind ne "C"} { set name ${name}_[incr count($kind)] }
        device $name sky130_fd_pr__pfet_01v8 $x [expr {$c + 0.095}] {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
        if {$kind eq "D"} {
            set side [expr {$k == 0 ? -1 : 1}]
            rect metal1 [expr {$x + $side * 0.76}] [expr {$c + 1.9}] [expr {$x + $side * 0.4}] [expr {$c + 2.435}]
        }
    }
    # strip j lies between fingers j-1 and j: a lone xref drain joins the gate bar, the xcopy
    # drain rises to metal3, sources and dummy strips go down to the tap, shared drains to fol
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$x0 + ($j - 0.5) * 1.29}]
        set left [expr {$j > 0 ? [lindex $pattern [expr {$j - 1}]] : ""}]
        set right [expr {$j < $n ? [lindex $pattern $j] : ""}]
        if {"R" in [list $left $right] && "S" ni [list $left $right]} {
            rect metal1 [expr {$x - 0.115}] [expr {$c + 1.9}] [expr {$x + 0.115}] [expr {$c + 2.435}]
        } elseif {$left eq "C"} {
            via metal1 metal3 $x [expr {$c + 1.0}]
            set ncopy_x $x
        } elseif {$j % 2 == 1 || "D" in [list $left $right] || $right eq "C"} {
            rect metal1 [expr {$x - 0.115}] [expr {$c - 2.5}] [expr {$x + 0.115}] [expr {$c - 1.9}]
        } else {
            via_narrow $x $c
        }
    }
}
foreach c $mirror_rows {
    tap n 0.35 [expr {$c - 2.68}] 23.65 [expr {$c - 2.27}]
    wire metal2 0.26 0.45 $c 22.9 $c
    foreach x {5.0 19.0} { via metal1 metal3 $x [expr {$c - 2.475}] }
    via_narrow 11.355 [expr {$c + 2.32}] x
    via metal2 metal3 11.355 [expr {$c + 2.32}]
}
lassign $mirror_rows lower centre upper
rect metal1 3.135 [expr {$lower + 2.205}] 20.865 [expr {$lower + 2.435}]
rect metal1 1.93 [expr {$centre + 2.205}] 22.07 [expr {$centre + 2.435}]
rect metal1 3.135 [expr {$upper + 2.205}] 20.865 [expr {$upper + 2.435}]
rect nwell 0.15 69.9 23.85 86.4
wire metal2 0.26 0.45 $lower 0.45 $upper

# NMOS bias row: xnbst, xndio and the two halves of xshs on one gate bar, between dummies
set position 0
foreach name {dummy_bias_1 xshs_1 xnbst xndio xshs_2 dummy_bias_2} {
    set x [expr {3.5 + $position * 2.85}]
    device $name sky130_fd_pr__nfet_01v8 $x [expr {13.0 + 0.155}] {w 1 l 2 nf 1 guard 0 topc 1 botc 0}
    rect metal1 [expr {$x - 1.26}] 11.9 [expr {$x - 1.03}] 12.5
    switch -glob $name {
        dummy* {
            rect metal1 [expr {$x + 1.03}] 11.9 [expr {$x + 1.26}] 12.5
            set side [expr {$position == 0 ? -1 : 1}]
            rect metal1 [expr {$x + $side * 1.26}] 13.3 [expr {$x + $side * 0.98}] 13.89
        }
        xshs* { via_narrow [expr {$x + 1.145}] 12.75 }
        xnbst { via_narrow [expr {$x + 1.145}] 13.25 }
        xndio { rect metal1 [expr {$x + 0.98}] 13.3 [expr {$x + 1.26}] 13.89 }
    }
    set bias_x($name) $x
    incr position
}
rect metal1 [expr {$bias_x(xshs_1) - 0.98}] 13.66 [expr {$bias_x(xshs_2) + 0.98}] 13.89
tap p 0.6 11.82 23.0 12.23

# xpbst: the vbst diode, at the end of the upper xbst gate bar
device xpbst sky130_fd_pr__pfet_01v8 13.6 [expr {67.2 + 0.095}] {w 1 l 0.25 nf 1 guard 0 topc 1 botc 0}
rect metal1 13.6 67.6 13.985 68.135
via_narrow 13.33 67.25

# FOLLOWER
# xfol upside down, so that its gates face the in pin and its sources rise to the fol tap. xdrn
# and xdrs share a well on drain just below, xdrs on the end strip that they share.
device xfol sky130_fd_pr__pfet_01v8_lvt 14.2 [expr {47.0 - 0.095}] {w 12 l 0.35 nf 10 guard 0 topc 1 botc 0} S
for {set j 0} {$j <= 10} {incr j} {
    set x [expr {11.0 + $j * 0.64}]
    if {$j % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] 52.9 [expr {$x + 0.115}] 53.6
    } else {
        via_narrow $x 47.0
    }
}
wire metal2 0.26 11.64 47.0 16.76 47.0
rect metal1 10.8 40.565 17.235 40.795
tap n 10.9 53.4 17.5 53.81
rect nwell 10.675 40.5 17.725 54.0

device xdrs sky130_fd_pr__pfet_01v8_lvt 11.18 [expr {35.73 + 0.095}] {w 6 l 0.35 nf 1 guard 0 topc 1 botc 0}
device xdrn sky130_fd_pr__pfet_01v8_lvt 14.38 [expr {35.73 + 0.095}] {w 6 l 0.35 nf 9 guard 0 topc 1 botc 0}
for {set j 0} {$j <= 9} {incr j} {
    set x [expr {11.5 + $j * 0.64}]
    if {$j % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] 32.1 [expr {$x + 0.115}] 32.83
    } else {
        via_narrow $x 35.73
    }
}
wire metal2 0.26 12.14 35.73 18.3 35.73
via_narrow 10.86 34.5
rect metal1 10.6 38.935 17.115 39.165
tap n 10.8 31.9 17.3 32.31
rect nwell 10.535 31.72 17.585 39.23

# xsh in its own p-well inside a deep n-well on vdd, tapped to shift on the left
box [i 1.1] [i 33.6] [i 5.1] [i 46.7]
sky130::deep_nwell_draw
device xsh sky130_fd_pr__nfet_01v8_lvt 3.35 [expr {40.0 + 0.155}] {w 10 l 0.15 nf 1 guard 0 topc 1 botc 0}
tap p 2.305 35.0 2.715 45.0
rect metal1 2.5 38.9 3.1 39.2
rect metal1 3.455 33.43 3.685 35.0
rect metal1 3.455 33.43 5.2 33.71
via li metal1 3.57 33.57
via li metal3 5.0 33.57

# in, shift and drain
via_narrow 3.35 45.275 x
via_narrow 10.95 40.68 x
wire metal2 0.26 0.5 40.0 10.95 40.0 10.95 40.68
wire metal2 0.26 3.35 40.0 3.35 45.275
pin in metal2 0.0 39.7 1.0 40.3
via_narrow 3.13 37.5
via metal2 metal3 3.13 37.5
via_narrow 10.7 39.05 x
wire metal2 0.26 3.13 37.5 10.7 37.5 10.7 39.05
wire metal3 0.3 3.13 37.5 3.13 12.75
via metal2 metal3 3.13 12.75
wire metal2 0.26 3.13 12.75 [expr {$bias_x(xshs_2) + 1.145}] 12.75
via_narrow 11.5 36.9
wire metal2 0.26 11.64 47.0 11.64 36.9 11.5 36.9

# READOUT BOOST
# xsteer in two rows of sixteen fingers, xsen at the end of the lower row and xssw at the end
# of the upper one. The two gate bars meet at the right end.
set count(T) 0
foreach c $steer_rows {
    device xsteer_[incr count(T)] sky130_fd_pr__nfet_01v8_lvt 7.4 [expr {$c + 0.155}] {w 4 l 0.5 nf 16 guard 0 topc 1 botc 0}
    for {set j 0} {$j <= 16} {incr j} {
        set x [expr {1.08 + $j * 0.79}]
        via_narrow $x [expr {$j % 2 == 0 ? $c - 0.6 : $c + 0.6}]
    }
    wire metal2 0.26 1.08 [expr {$c - 0.6}] 14.2 [expr {$c - 0.6}]
    wire metal2 0.26 1.87 [expr {$c + 0.6}] 12.93 [expr {$c + 0.6}]
    via metal2 metal3 10.2 [expr {$c + 0.6}]
    tap p 0.6 [expr {$c - 2.8}] [expr {$c == 27.3 ? 14.0 : 16.0}] [expr {$c - 2.39}]
}
rect metal1 1.245 29.46 14.33 29.69
rect metal1 1.245 23.46 15.71 23.69
rect metal1 14.1 23.46 14.33 29.69
wire metal2 0.26 14.2 20.7 14.2 26.7 15.2 26.7
via_narrow 15.2 26.7
via_narrow 10.86 29.575 x
wire metal2 0.26 10.86 34.5 10.86 29.575
device xsen sky130_fd_pr__nfet_01v8_lvt 15.2 [expr {21.3 + 0.155}] {w 4 l 0.5 nf 1 guard 0 topc 1 botc 0}
rect metal1 15.48 23.2 15.71 23.69
rect metal1 14.69 18.7 14.92 19.4
device xssw sky130_fd_pr__nfet_01v8 15.2 27.3 {w 5 l 0.15 nf 2 guard 0}
tap p 16.1 25.0 16.51 29.5
foreach x {14.72 15.68 16.305} { via_narrow $x 26.0 }
via_narrow 14.96 24.525 x
via metal2 metal3 14.96 24.525
via_narrow 15.44 30.075 x
via metal2 metal3 15.44 30.075
rect metal3 14.81 29.845 15.67 30.305

# xbst in two rows of twenty fingers. Short fingers take their gate contacts on alternate
# sides, so each row has a gate bar above and below, all four joined at the left end.
set count(B) 0
foreach c $boost_rows {
    device xbst_[incr count(B)] sky130_fd_pr__pfet_01v8 6.2 $c {w 2 l 0.25 nf 20 guard 0}
    for {set j 0} {$j <= 20} {incr j} {
        set x [expr {0.8 + $j * 0.54}]
        via_narrow $x [expr {$j % 2 == 0 ? $c + 0.45 : $c - 0.45}]
    }
    wire metal2 0.26 0.8 [expr {$c + 0.45}] 11.6 [expr {$c + 0.45}]
    wire metal2 0.26 1.34 [expr {$c - 0.45}] 12.2 [expr {$c - 0.45}]
    rect metal1 0.3 [expr {$c + 1.205}] 11.475 [expr {$c + 1.435}]
    rect metal1 0.3 [expr {$c - 1.435}] 10.935 [expr {$c - 1.205}]
    via metal2 metal3 5.0 [expr {$c + 0.45}]
}
rect metal1 0.3 [expr {[lindex $boost_rows 1] - 1.435}] 0.53 [expr {[lindex $boost_rows 0] + 1.435}]
rect metal1 0.3 68.005 13.985 68.235
wire metal2 0.26 11.6 67.25 13.33 67.25
wire metal2 0.26 12.2 [expr {[lindex $boost_rows 1] - 0.45}] 12.2 [expr {[lindex $boost_rows 0] - 0.45}]
tap n 0.7 64.5 12.0 64.91
tap n 0.7 60.3 15.3 60.71
tap n 14.9 60.3 15.31 68.0
foreach y {64.705 60.505} { via metal1 metal3 5.0 $y }
rect nwell 0.15 59.8 17.4 70.0

# xbsw between bstd and fol
device xbsw sky130_fd_pr__pfet_01v8 13.6 [expr {63.2 + 0.095}] {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}
via_narrow 13.38 62.15
wire metal2 0.26 12.2 62.15 13.38 62.15
via_narrow 13.82 63.0
wire metal2 0.26 13.82 63.0 14.5 63.0

# boost inverter, PMOS in the well and NMOS beside it; boostb goes to xbsw over fol on metal3
device xbip sky130_fd_pr__pfet_01v8 16.0 [expr {67.0 + 0.095}] {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0}
device xbin sky130_fd_pr__nfet_01v8 19.5 [expr {67.0 + 0.155}] {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
rect metal1 15.855 68.2 22.0 68.43
rect metal1 15.855 67.855 16.145 68.43
rect metal1 19.355 67.6 19.645 68.43
via metal1 metal3 17.5 67.0
via_narrow 13.6 65.52 x
via metal2 metal3 13.6 65.52
wire metal3 0.3 17.5 67.0 17.5 66.2 13.6 66.2 13.6 65.52

# SELECT
# The select inverter sits under the boost inverter; the transmission gate stands at the right
# edge on both sides of the aout pin.
device xsip sky130_fd_pr__pfet_01v8 16.0 [expr {64.0 + 0.095}] {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0}
device xsin sky130_fd_pr__nfet_01v8 19.5 [expr {64.0 + 0.155}] {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
rect metal1 15.855 65.2 23.65 65.43
rect metal1 15.855 64.855 16.145 65.43
rect metal1 19.355 64.6 19.645 65.43
foreach y {67.0 64.0} {
    rect metal1 15.2 [expr {$y - 0.1}] 15.895 [expr {$y + 0.1}]
    rect metal1 16.105 [expr {$y - 0.1}] 19.395 [expr {$y + 0.1}]
    rect metal1 19.605 [expr {$y - 0.1}] 20.6 [expr {$y + 0.1}]
}
# the inverter taps stop short of the sel bar between them
tap p 20.4 63.3 20.81 64.9
tap p 20.4 66.5 20.81 67.8
via_narrow 20.6 67.4
via_narrow 20.6 63.7
wire metal2 0.26 20.6 67.4 20.6 63.7

device xtgp sky130_fd_pr__pfet_01v8 21.3 45.25 {w 4.5 l 0.15 nf 8 guard 0}
for {set j 0} {$j <= 8} {incr j} {
    set x [expr {19.38 + $j * 0.48}]
    via_narrow $x [expr {$j % 2 == 0 ? 46.25 : 44.25}]
}
wire metal2 0.26 17.9 46.25 23.22 46.25
wire metal2 0.26 19.86 44.25 23.75 44.25
rect metal1 18.85 42.565 22.645 42.795
rect metal1 18.85 47.705 23.125 47.935
rect metal1 18.85 42.565 19.08 47.935
rect metal1 18.2 45.05 19.08 45.45
tap n 19.5 41.85 23.2 42.26
rect nwell 19.055 41.67 23.545 48.0
via metal1 metal3 18.4 45.25
via metal1 metal3 18.4 64.0
wire metal3 0.3 18.4 64.0 18.4 45.25

device xtgn sky130_fd_pr__nfet_01v8 21.5 36.0 {w 3 l 0.15 nf 6 guard 0}
for {set j 0} {$j <= 6} {incr j} {
    set x [expr {20.06 + $j * 0.48}]
    via_narrow $x [expr {$j % 2 == 0 ? 36.6 : 35.4}]
}
wire metal2 0.26 17.9 36.6 22.94 36.6
wire metal2 0.26 20.54 35.4 23.75 35.4
rect metal1 20.155 34.11 23.58 34.34
rect metal1 20.635 37.66 23.58 37.89
rect metal1 23.35 34.11 23.58 37.89
tap p 19.9 33.3 23.1 33.71
via metal1 metal3 23.465 34.2
wire metal2 0.26 23.75 35.4 23.75 44.25
pin aout metal2 23.0 39.7 24.0 40.3

# FOL
# From the mirror down the middle past xbsw to the follower's tap and the transmission gate, and out
# to the right edge, where the channel names it for its benches
wire metal2 0.26 14.5 $lower 14.5 53.6 17.9 53.6 17.9 36.6
pin fol metal2 23.0 45.95 24.0 46.55
via_narrow 14.84 53.6

# CHANNEL
# bstd crosses in on metal4, to keep the boost edges off the hold node.
wire metal3 0.3 11.355 [expr {$upper + 2.32}] 11.355 69.2 6.8 69.2 6.8 10.25
via metal2 metal3 6.8 10.25
wire metal2 0.4 6.8 9.7 6.8 10.25
pin ib_buf metal2 6.6 9.5 7.0 10.0
wire metal3 0.3 $ncopy_x [expr {$centre + 1.0}] $ncopy_x 68.6 9.0 68.6 9.0 17.5 $bias_x(xndio) 17.5 $bias_x(xndio) 13.775
via metal1 metal3 $bias_x(xndio) 13.775
via_narrow 8.09 68.12 x
via metal2 metal3 8.09 68.12
wire metal3 0.3 8.09 68.12 8.09 16.9 [expr {$bias_x(xnbst) + 1.145}] 16.9 [expr {$bias_x(xnbst) + 1.145}] 13.25
via metal2 metal3 [expr {$bias_x(xnbst) + 1.145}] 13.25
wire metal2 0.26 12.2 62.15 12.2 59.0
via metal2 metal3 12.2 59.0
wire metal3 0.3 12.2 59.0 10.2 59.0
via metal3 metal4 10.2 59.0
wire metal4 0.3 10.2 59.0 10.2 27.9
via metal3 metal4 10.2 27.9
wire metal3 0.3 10.2 27.9 10.2 21.9

# CONTROLS
# sel and boost come down the right edge on metal3.
foreach {net x} {boost 21.8 sel 23.45} {
    via metal2 metal3 $x 85.9
    pin $net metal2 [expr {$x - 0.2}] 86.0 [expr {$x + 0.2}] 86.5
}
via metal1 metal3 21.8 68.3
wire metal3 0.3 21.8 85.9 21.8 30.075 14.96 30.075 14.96 24.525
via metal1 metal3 23.45 65.3
wire metal3 0.3 23.45 85.9 23.45 34.2

# SUPPLIES
# vss rises on metal3 at the right edge to the upper NMOS; vdd comes down on metal3 from the
# mirror taps to the boost rows, the deep n-well ring and the transmission gate's well.
rect metal1 0.45 0 0.8 24.7
rect metal1 21.0 0 21.4 12.1
foreach y {12.025 26.0 33.505} { via metal1 metal3 22.6 $y }
wire metal2 0.26 14.72 26.0 22.6 26.0
wire metal2 0.26 18.3 35.73 18.3 26.0
wire metal2 0.26 20.6 63.7 22.6 63.7
via metal2 metal3 22.6 63.7
wire metal3 0.3 22.6 12.025 22.6 63.7
rect metal1 1.565 85.7 1.925 100
rect metal1 22.075 85.7 22.435 100
wire metal3 0.3 5.0 33.57 5.0 [expr {$upper - 2.475}]
wire metal3 0.3 19.0 [expr {$lower - 2.475}] 19.0 [expr {$upper - 2.475}]
via metal1 metal3 20.0 [expr {$lower - 2.475}]
wire metal3 0.3 20.0 [expr {$lower - 2.475}] 20.0 42.055
via metal1 metal3 20.0 42.055

write_cell akips_buffer
quit -noprompt
