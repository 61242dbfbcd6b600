source layout/akips_kit.tcl

set width 36.0
start_cell akips_disc
straps $width

# Lines between the rows of the first and second stages
set tail1_y 56.025
set trim_n_y 55.44
set trim_p_y 54.855
set tail2_y 65.295
set stage_vss_y 66.385

# SUPPLIES
# vdd comes down a metal2 spine beside the left-edge bundle to the bias, vss up a metal1 riser
# on the right edge to the second stage and the logic.
rect metal2 3.0 11.5 3.3 86.5
rect metal1 35.0 0 35.6 76.9
foreach x {2.9 32.7} { rect metal1 $x 86.2 [expr {$x + 0.5}] 97.5 }
rect metal1 3.0 85.6 33.3 86.2
via metal1 metal2 3.15 85.9
rect metal1 4.0 76.3 35.6 76.9

# BIAS
# Every source here has ib_disc on its gate and vdd on its source and body. The mirror row is cut
# into fingers of 4/2, and the long sources stand on it in the same well, xm16 next to the tails.
set mirror {w 4 l 2 topc 1 botc 0}
device xm0 sky130_fd_pr__pfet_01v8_lvt 16.865 13.1 [concat $mirror nf 1]
device xm1 sky130_fd_pr__pfet_01v8_lvt 10.0 13.1 [concat $mirror nf 4]
device xm2 sky130_fd_pr__pfet_01v8_lvt 21.44 13.1 [concat $mirror nf 2]
device xm16 sky130_fd_pr__pfet_01v8_lvt 14.575 16.91 {w 1 l 17 nf 1 topc 0 botc 1}
device xm40 sky130_fd_pr__pfet_01v8_lvt 14.575 18.93 {w 0.42 l 16 nf 1 topc 0 botc 1}
device xm19 sky130_fd_pr__pfet_01v8_lvt 14.575 20.66 {w 0.42 l 16 nf 1 topc 0 botc 1}

# Gates and the diode
rect metal1 5.585 15.125 23.565 15.355
wire metal1 0.23 14.575 15.24 14.575 20.31
rect metal1 17.895 14.8 18.125 15.2
pin ib_disc metal2 5.6 9.5 6.0 10.0
wire metal2 0.3 5.8 9.75 5.8 15.24
via metal1 metal2 5.8 15.24
via metal1 metal2 23.4 15.24
wire metal2 0.3 23.4 15.24 25.2 15.24 25.2 45.6
via metal2 metal3 25.2 45.6

# Sources and well
foreach x {5.42 10.0 14.58 15.72 19.15 23.73} {
    wire metal1 0.23 $x 11.0 $x 10.445
    via li metal1 $x 10.445
}
rect li 5.3 16.8 5.95 17.4
foreach y {19.11 20.84} { rect li 22.7 [expr {$y - 0.15}] 23.3 [expr {$y + 0.15}] }
via li metal1 4.85 12.0
wire metal1 0.3 3.15 12.0 4.85 12.0
via metal1 metal2 3.15 12.0
via li metal2 23.87 16.9
wire metal2 0.3 23.87 16.9 23.87 53.1

# tail1 and tail2 rise on metal2 under the capacitor, then on metal3 past the first stage's lines
foreach x {7.71 12.29 21.44} { via metal1 metal2 $x 13.0 }
wire metal2 0.3 7.71 13.0 17.2 13.0 17.2 45.6 18.75 45.6
wire metal2 0.3 21.44 13.0 21.44 45.6 19.6 45.6
foreach {x y} [list 18.75 $tail1_y 19.6 $tail2_y] {
    via metal2 metal3 $x 45.6
    wire metal3 0.3 $x 45.6 $x $y
    via metal2 metal3 $x $y
}

# hys, rg and timer_source
via metal1 metal2 23.22 17.09
foreach y {19.11 20.84} { via metal1 metal2 6.43 $y }

# INPUT PAIR
# A cross-quad of halves with a dummy at each end of both rows. The lower row is the upper one
# turned over, so every gate contact faces the well edge and the drains and sources meet in the
# channel between the rows.
set half {w 6 l 2 nf 1 topc 1 botc 0}
set pair_x {6.3 9.73 13.16 16.59}
foreach name {dummy_p1 xm3_1 xm4_1 dummy_p2} x $pair_x {
    device $name sky130_fd_pr__pfet_01v8_lvt $x 59.68 $half N
}
foreach name {dummy_p3 xm4_2 xm3_2 dummy_p4} x $pair_x {
    device $name sky130_fd_pr__pfet_01v8_lvt $x 51.2 $half S
}
rect nwell 4.32 47.28 18.57 63.6
foreach x {4.585 18.305} { rect li [expr {$x - 0.085}] 54.9 [expr {$x + 0.085}] 55.98 }
foreach x {6.3 16.59} {
    rect metal1 [expr {$x + 0.9}] 62.4 [expr {$x + 1.26}] 62.935
    rect metal1 [expr {$x + 0.9}] 47.945 [expr {$x + 1.26}] 48.48
}

# Sources and well onto tail1
foreach x {5.155 7.445 8.585 14.305 15.445 17.735} {
    rect metal1 [expr {$x - 0.115}] 54.3 [expr {$x + 0.115}] 56.6
    via metal1 metal2 $x $tail1_y
}
foreach x {6.3 16.59} { via li metal2 $x $tail1_y }
wire metal2 0.2 5.155 $tail1_y 18.75 $tail1_y

# Drains. The upper A drain steps aside to pass the lower B drain under it.
wire metal1 0.23 10.875 56.6 10.875 56.25 10.03 56.25 10.03 $trim_p_y
wire metal1 0.23 12.015 56.6 12.015 $trim_n_y
wire metal1 0.23 10.875 54.3 10.875 $trim_n_y
wire metal1 0.23 12.015 54.3 12.015 $trim_p_y
foreach {x y} [list 10.03 $trim_p_y 12.015 $trim_n_y 10.875 $trim_n_y 12.015 $trim_p_y] { via metal1 metal2 $x $y }
wire metal2 0.2 10.03 $trim_p_y 34.6 $trim_p_y
wire metal2 0.2 10.875 $trim_n_y 35.3 $trim_n_y

# Gates: ref up between the columns on metal3, vin round the left side on metal2
wire metal3 0.3 11.445 45.02 11.445 48.06 9.9 48.06
wire metal3 0.3 11.445 48.06 11.445 62.82 12.6 62.82
via metal3 metal1 9.9 48.06
via metal3 metal1 12.6 62.82
pin vin metal2 3.55 9.5 3.95 10.0
wire metal2 0.2 3.75 9.75 3.75 62.82 9.2 62.82
via metal1 metal2 9.2 62.82
wire metal2 0.3 3.75 47.0 13.7 47.0 13.7 48.06
via metal1 metal2 13.7 48.06

# FIRST STAGE LOADS
# Each load is four series segments of 32 um, so that both of its ends come out at the top. The
# columns run dummy, A B B A A B B A, dummy, which puts both loads on one centroid.
set res_pitch 0.83
set segment {w 0.35 l 32 guard 0}
set k 0
foreach name {dummy_r0 xr0_1 xr1_1 xr1_2 xr0_2 xr0_3 xr1_3 xr1_4 xr0_4 dummy_r9} {
    set res_x($k) [expr {27.0 + $k * $res_pitch}]
    device $name sky130_fd_pr__res_high_po_0p35 $res_x($k) 35.45 $segment
    incr k
}

# Joints: neighbours on metal1, the others on metal2 over them
rect metal1 [expr {$res_x(2) - 0.125}] 17.9 [expr {$res_x(3) + 0.125}] 19.0
rect metal1 [expr {$res_x(6) - 0.125}] 17.9 [expr {$res_x(7) + 0.125}] 19.0
rect metal1 [expr {$res_x(4) - 0.125}] 51.9 [expr {$res_x(5) + 0.125}] 53.0
foreach {a b y} {1 4 18.45 5 8 18.45 3 6 52.45} {
    via metal1 metal2 $res_x($a) $y
    via metal1 metal2 $res_x($b) $y
    wire metal2 0.4 $res_x($a) $y $res_x($b) $y
}

# Dummies shorted along their length, onto vss with the far ends of the loads
foreach k {0 9} { rect metal1 [expr {$res_x($k) - 0.125}] 2.5 [expr {$res_x($k) + 0.125}] 53.5 }
rect metal1 [expr {$res_x(7) - 0.125}] 51.9 35.6 53.0
rect metal1 $res_x(9) 17.4 35.6 18.5

# trim_p and trim_n to the loads and on to the DAC
via metal1 metal2 27.83 52.45
wire metal2 0.3 27.83 52.45 27.83 $trim_p_y
wire metal1 0.23 28.66 56.6 28.66 53.0
via metal1 metal2 28.66 $trim_n_y
wire metal2 0.2 34.6 $trim_p_y 34.6 50.0 35.5 50.0
wire metal2 0.2 35.3 $trim_n_y 35.3 52.0
pin trim_p metal2 35.0 49.7 36.0 50.3
pin trim_n metal2 35.0 51.7 36.0 52.3

# SECOND STAGE
# The pair over its mirror load in four columns: dummy, A, B, dummy. The pair's gates face the
# first stage's lines and the mirror's gates face up, so the drains run straight from row to row
# and only tail2 and vss cross between them.
set stage_x {22.0 25.43 28.86 32.29}
foreach name {dummy_s1 xm5 xm6 dummy_s2} x $stage_x {
    device $name sky130_fd_pr__pfet_01v8_lvt $x 60.64 {w 8 l 2 nf 1 topc 0 botc 1}
}
foreach name {dummy_s3 xm7 xm8 dummy_s4} x $stage_x {
    device $name sky130_fd_pr__nfet_01v8 $x 68.015 {w 2 l 2 nf 1 topc 1 botc 0}
}
foreach x {22.0 32.29} {
    rect metal1 [expr {$x + 0.9}] 56.385 [expr {$x + 1.26}] 56.92
    rect metal1 [expr {$x + 0.9}] 68.76 [expr {$x + 1.26}] 69.25
}

# Sources and wells
foreach x {20.855 23.145 24.285 27.715 31.145 33.435} {
    wire metal1 0.23 $x 64.7 $x $tail2_y
    via metal1 metal2 $x $tail2_y
    wire metal1 0.23 $x 67.0 $x $stage_vss_y
    via metal1 metal2 $x $stage_vss_y
}
foreach x $stage_x {
    via li metal2 $x $tail2_y
    via li metal2 $x $stage_vss_y
}
wire metal2 0.2 19.6 $tail2_y 33.435 $tail2_y
wire metal2 0.2 20.855 $stage_vss_y 35.3 $stage_vss_y
via metal1 metal2 35.3 $stage_vss_y

# Drains, the diode xm7 and the gates
foreach x {26.575 30.005} { rect metal1 [expr {$x - 0.115}] 64.7 [expr {$x + 0.115}] 67.0 }
rect metal1 26.3 68.76 26.69 69.25
rect metal1 26.3 69.02 27.95 69.25
wire metal1 0.23 25.9 56.5 25.9 $trim_p_y
via metal1 metal2 25.9 $trim_p_y

# OUTPUT LOGIC
# One row pair across the top, PMOS over NMOS with the gates facing each other across a channel.
# The reset and long-reset gates stand on the left, the third stage, the output inverters and the
# state gate on the right. Gates join across the channel on metal1, drains on metal2.
set pbar 82.3
set nbar 80.105
set pmin {w 0.42 l 0.15 nf 1 topc 0 botc 1}
set nmin {w 0.42 l 0.15 nf 1 topc 1 botc 0}

# Third stage
device xm9 sky130_fd_pr__pfet_01v8_lvt 26.0 83.44 {w 2 l 2 nf 1 topc 1 botc 0}
device xm10 sky130_fd_pr__nfet_01v8_lvt 26.0 78.985 {w 2 l 0.5 nf 1 topc 0 botc 1}

# Output inverters
device xm12 sky130_fd_pr__pfet_01v8 23.495 82.86 {w 0.84 l 0.15 nf 1 topc 0 botc 1}
device xm13 sky130_fd_pr__nfet_01v8 23.495 79.775 $nmin
device xm14 sky130_fd_pr__pfet_01v8 21.915 83.07 {w 1.26 l 0.15 nf 1 topc 0 botc 1}
device xm15 sky130_fd_pr__nfet_01v8 21.915 79.665 {w 0.64 l 0.15 nf 1 topc 1 botc 0}

# State gate
device xm32 sky130_fd_pr__pfet_01v8 28.505 82.65 $pmin
device xm34 sky130_fd_pr__nfet_01v8 28.505 79.775 $nmin
device xm33 sky130_fd_pr__pfet_01v8 30.085 82.65 $pmin
device xm35 sky130_fd_pr__nfet_01v8 30.085 79.775 $nmin
device xm36 sky130_fd_pr__pfet_01v8 31.665 82.65 $pmin
device xm37 sky130_fd_pr__nfet_01v8 31.665 79.775 $nmin

# Reset inverter and long reset
device xm25 sky130_fd_pr__pfet_01v8 5.0 82.86 {w 0.84 l 0.15 nf 1 topc 0 botc 1}
device xm26 sky130_fd_pr__nfet_01v8 5.0 79.775 $nmin
device xm41 sky130_fd_pr__pfet_01v8 6.58 82.65 $pmin
device xm42 sky130_fd_pr__nfet_01v8 6.58 79.775 $nmin
device xm43 sky130_fd_pr__pfet_01v8 9.085 82.65 {w 0.42 l 2 nf 1 topc 0 botc 1}
device xm44 sky130_fd_pr__nfet_01v8 9.085 79.775 {w 0.42 l 2 nf 1 topc 1 botc 0}
device xm45 sky130_fd_pr__pfet_01v8 11.59 82.65 $pmin
device xm46 sky130_fd_pr__nfet_01v8 11.59 79.775 $nmin
device xm49 sky130_fd_pr__pfet_01v8 13.17 82.65 $pmin
device xm51 sky130_fd_pr__nfet_01v8 13.17 79.775 $nmin
device xm50 sky130_fd_pr__pfet_01v8 14.75 82.65 $pmin
device xm52 sky130_fd_pr__nfet_01v8 14.75 79.775 $nmin
rect nwell 3.945 81.52 15.805 84.2
rect nwell 20.86 81.52 32.72 85.36

# Sources onto the rings, rings onto the rails
foreach x {5.22 22.135 23.715 30.305} { rect li [expr {$x + 0.065}] 82.7 [expr {$x + 0.57}] 83.0 }
foreach x {11.37 12.95 28.285 31.445} { rect li [expr {$x - 0.57}] 82.7 [expr {$x - 0.065}] 83.0 }
rect li 7.335 82.7 7.96 83.0
rect li 24.25 83.0 24.94 83.4
foreach x {5.22 14.97 22.135 23.715 30.305} { rect li [expr {$x + 0.065}] 79.45 [expr {$x + 0.57}] 79.75 }
foreach x {6.36 11.37 12.95 31.445} { rect li [expr {$x - 0.57}] 79.45 [expr {$x - 0.065}] 79.75 }
rect li 7.335 79.45 7.96 79.75
rect li 25.02 78.9 25.69 79.3
foreach {x y} {9.085 83.515 13.17 83.515 21.915 84.355 26.0 85.095 31.665 83.515} {
    via li metal1 $x $y
    wire metal1 0.3 $x $y $x 85.6
}
foreach {x y} {9.085 78.935 13.17 78.935 21.915 78.715 26.5 77.355 30.085 78.935} {
    via li metal1 $x $y
    wire metal1 0.3 $x $y $x 76.9
}

# Gates
foreach x {5.0 6.58 9.085 11.59 13.17 14.75 21.915 23.495 28.505 30.085 31.665} {
    wire metal1 0.23 $x $pbar $x $nbar
}
wire metal1 0.23 5.0 81.0 6.58 81.0
wire metal1 0.23 7.15 81.6 9.085 81.6
wire metal1 0.23 10.23 81.0 13.17 81.0
wire metal1 0.23 14.75 81.6 22.9 81.6
wire metal1 0.23 23.495 80.8 28.505 80.8
wire metal1 0.23 27.145 82.3 27.145 80.8
wire metal1 0.23 26.395 80.8 26.395 80.1
wire metal1 0.23 30.75 81.2 31.665 81.2
wire metal3 0.3 25.2 45.6 25.2 84.58
via metal3 metal1 25.2 84.58
via metal1 metal3 30.005 65.85
wire metal3 0.3 30.005 65.85 30.005 77.865 26.0 77.865
via metal3 metal1 26.0 77.865

# Series nodes: clear_stack and stack
foreach x {13.39 28.725} {
    rect metal1 [expr {$x - 0.115}] 82.72 [expr {$x + 1.255}] 82.94
    rect metal1 [expr {$x - 0.115}] 79.51 [expr {$x + 1.255}] 79.73
}

# Drains. Vias on the smallest devices sit 0.08 um outside the stripe, clear of the other stripe.
foreach {x yp yn} {4.70 83.04 79.62 6.88 82.83 79.62 10.23 82.83 79.62 11.89 82.83 79.62 21.615 83.25 79.51 23.195 83.04 79.62 31.965 82.83 79.62} {
    via metal1 metal2 $x $yp
    via metal1 metal2 $x $yn
    wire metal2 0.2 $x $yp $x $yn
}
foreach {x y} {15.05 82.83 13.96 79.62 29.295 82.83 28.205 79.62 7.15 81.6 10.23 81.0 22.9 81.6 30.75 81.2} { via metal1 metal2 $x $y }
wire metal2 0.4 6.88 81.6 7.15 81.6
wire metal2 0.4 22.9 81.6 23.195 81.6
wire metal2 0.2 15.05 82.83 15.05 80.75 13.96 80.75 13.96 75.2
wire metal2 0.2 29.295 82.83 29.295 81.2
wire metal2 0.2 28.205 81.2 30.75 81.2

# armed and armedb down to the hysteresis switches
wire metal2 0.2 28.205 81.2 28.205 73.6 22.98 73.6
wire metal2 0.2 31.965 82.83 31.965 73.0 21.2 73.0
foreach {x y} {22.98 73.6 21.2 73.0} {
    via metal2 metal3 $x $y
    wire metal3 0.3 $x $y $x 51.95
}

# HYSTERESIS
# The switches stand beside the first stage's lines in a well of their own on vdd.
set hysteresis {w 0.42 l 0.35 nf 1 topc 0 botc 1}
device xm17 sky130_fd_pr__pfet_01v8_lvt 21.2 53.1 $hysteresis
device xm18 sky130_fd_pr__pfet_01v8_lvt 22.98 53.1 $hysteresis
wire metal1 0.23 20.88 53.3 20.88 $trim_p_y
via metal1 metal2 20.88 $trim_p_y
wire metal1 0.23 23.30 53.3 23.30 $trim_n_y
via metal1 metal2 23.30 $trim_n_y
foreach x {21.52 22.66} { via metal1 metal2 $x 53.28 }
rect metal2 21.32 53.08 22.86 53.48
wire metal2 0.3 22.09 53.28 22.09 50.5 23.22 50.5 23.22 17.09
via li metal2 23.87 53.1
foreach x {21.2 22.98} {
    wire metal1 0.23 $x 52.75 $x 51.95
    via metal3 metal1 $x 51.95
}

# REFERENCE FILTER
# The resistor is a column of four under the reset bypass row, which takes ref from the
# capacitor's drop. The gate network sits below it, over the bias.
foreach name {xm28 xm27 xm22 xm21} y {41.82 40.14 38.46 36.78} {
    device $name sky130_fd_pr__nfet_01v8 10.4 $y {w 0.42 l 10 nf 1 topc 0 botc 1}
}
device xm23 sky130_fd_pr__nfet_01v8 5.8 35.1 {w 0.42 l 0.15 nf 1 topc 1 botc 0}
device xm20 sky130_fd_pr__nfet_01v8 7.0 30.6 {w 4 l 0.5 nf 4 topc 1 botc 0}
device xm31 sky130_fd_pr__nfet_01v8 13.3 30.4 {w 5 l 5 nf 1 topc 1 botc 0}
device xm29 sky130_fd_pr__pfet_01v8 7.605 24.4 {w 0.42 l 1 nf 1 topc 1 botc 0}
device xm30 sky130_fd_pr__pfet_01v8 12.2 24.4 {w 0.42 l 1 nf 1 topc 1 botc 0}

# Resistor joints and gates
foreach {x y1 y2} {15.545 41.975 40.295 5.255 40.295 38.615 15.545 38.615 36.935} {
    via metal1 metal2 $x $y1
    via metal1 metal2 $x $y2
    wire metal2 0.3 $x $y1 $x $y2
}
wire metal1 0.23 11.0 33.02 11.0 43.83

# m, between the switch xm23 and the resistor
wire metal1 0.23 5.58 34.945 3.75 34.945
via metal1 metal2 3.75 34.945
via metal1 metal2 6.1 34.945
wire metal2 0.3 6.1 34.945 6.1 36.935 5.255 36.935
via metal1 metal2 5.255 36.935

# The diode xm20 and rg from xm19
rect metal1 5.585 32.605 8.415 32.835
foreach x {6.21 7.79} { rect metal1 [expr {$x - 0.115}] 32.3 [expr {$x + 0.115}] 32.7 }
foreach x {5.42 7.0 8.58} { via metal1 metal2 $x 30.4 }
wire metal2 0.3 5.42 30.4 8.58 30.4
wire metal1 0.23 5.42 30.4 3.75 30.4
via metal1 metal2 3.75 30.4
wire metal2 0.3 6.43 20.84 4.3 20.84 4.3 32.72 6.21 32.72
via metal1 metal2 6.21 32.72
wire metal2 0.3 4.3 24.22 6.43 24.22

# Pseudo-resistor: rp joins the diode-connected halves
rect metal1 7.9 24.3 8.365 24.865
rect metal1 11.44 24.3 11.9 24.865
wire metal1 0.23 8.25 24.22 11.555 24.22

# rgf from xm30 and xm48 up to the gate capacitor, the resistor and xm39
rect li 12.76 24.0 13.45 24.25
via li metal1 13.415 24.12
wire metal1 0.23 5.38 24.2 5.38 23.2
via metal1 metal2 5.38 23.2
wire metal2 0.3 5.38 23.2 13.4 23.2
via metal1 metal2 13.4 23.2
wire metal1 0.23 13.4 23.2 13.4 33.02
foreach {x1 x2} {10.05 10.74 15.86 16.55} { rect li $x1 29.5 $x2 30.0 }

# Substrate ring onto the dummy load's vss
wire metal1 0.3 16.5 29.0 27.0 29.0
via li metal1 16.515 29.0

# Reference capacitor
# It stands over the filter and the loads with its vss plate between them and the top plate. The
# top plate leaves on metal4 above the pair's lower row. The generator stops at 30 um unless its
# limits are raised.
device xc0 sky130_fd_pr__cap_mim_m3_1 18.3 27.4 {w 32 l 32 wmax 32 lmax 32}
foreach y {14.0 40.0} {
    rect metal3 34.9 [expr {$y - 0.4}] 35.6 [expr {$y + 0.4}]
    via metal3 metal1 35.3 $y
}
rect metal4 11.145 43.0 11.745 45.3
via metal4 metal2 11.445 45.02

# RESET BYPASS
# A row of switches whose neighbours share a node across the ring: vin, bypass, ref, bypass, ref.
set switch {w 0.42 l 0.15 nf 1 topc 1 botc 0}
device xm24 sky130_fd_pr__nfet_01v8 6.0 43.5 $switch
device xm38 sky130_fd_pr__nfet_01v8 7.58 43.5 $switch
device xm47 sky130_fd_pr__nfet_01v8 9.16 43.5 $switch
device xm39 sky130_fd_pr__nfet_01v8 11.665 43.5 {w 0.42 l 2 nf 1 topc 1 botc 0}
foreach {x1 x2} {6.22 7.36 7.80 8.94 9.38 10.52} { rect metal1 [expr {$x1 - 0.115}] 43.23 [expr {$x2 + 0.115}] 43.46 }
wire metal1 0.23 5.78 43.35 3.75 43.35
via metal1 metal2 3.75 43.35

# bypass over the row, ref under it
foreach x {6.79 9.95 8.37 12.81} { via metal1 metal2 $x 43.35 }
wire metal2 0.3 6.79 43.35 6.79 44.4 9.95 44.4 9.95 43.35
via metal1 metal2 5.255 41.975
wire metal2 0.3 5.255 41.975 5.255 42.3 12.81 42.3 12.81 43.35
wire metal2 0.3 8.37 42.3 8.37 43.35
wire metal2 0.3 11.445 45.02 11.445 42.3

# LONG RESET
# The switch xm48 stands in the well of xm29, both on rg.
device xm48 sky130_fd_pr__pfet_01v8 5.6 24.4 {w 0.42 l 0.15 nf 1 topc 1 botc 0}
rect metal1 5.705 24.11 7.075 24.33
via li metal1 6.39 24.22
via metal1 metal2 6.43 24.22

# Timer capacitor, its top plate brought out to the left
device xc1 sky130_fd_pr__cap_mim_m3_1 10.5 69.3 {w 8 l 8}
rect metal4 3.8 69.0 6.3 69.6
via metal4 metal2 4.1 69.3
wire metal2 0.2 4.1 69.3 4.1 74.3 6.88 74.3 6.88 79.62
via metal3 metal2 14.2 66.0
wire metal2 0.3 14.2 66.0 16.5 66.0 16.5 76.6
via metal1 metal2 16.5 76.6

# LEFT-EDGE BUNDLE
# hitb, rstb, longb and clear leave the logic on metal3 tracks and run down the left edge to the
# filter's switches, where metal1 takes them in. timer_source comes up beside them from xm40.
foreach {x y source} {0.6 77.6 23.195 1.1 76.8 4.70 1.6 76.0 10.23 2.1 75.2 13.96} {
    wire metal2 0.2 $source 79.62 $source $y
    via metal2 metal3 $source $y
    wire metal3 0.3 $source $y $x $y
    via metal2 metal3 $x $y
}
wire metal2 0.2 0.6 77.6 0.6 35.43
wire metal2 0.2 1.1 76.8 1.1 45.3
wire metal2 0.2 1.6 76.0 1.6 24.75
wire metal2 0.2 2.1 75.2 2.1 46.3
foreach {x y xe} {1.6 24.75 5.6 0.6 35.43 5.8 0.6 45.8 7.58 1.1 45.3 6.0 2.1 46.3 9.16} {
    via metal1 metal2 $x $y
    wire metal1 0.23 $x $y $xe $y
}
foreach {x y} {7.58 45.8 6.0 45.3 9.16 46.3} { wire metal1 0.23 $x $y $x 43.83 }
via metal1 metal2 2.6 19.11
wire metal1 0.23 2.6 19.11 4.2 19.11
via metal1 metal2 4.2 19.11
wire metal2 0.3 4.2 19.11 6.43 19.11
wire metal2 0.2 2.6 19.11 2.6 84.3
via metal1 metal2 2.6 84.3
wire metal1 0.23 2.6 84.3 6.36 84.3 6.36 82.9

# PORTS TO THE DIGITAL BAND
pin hit metal2 21.415 86.0 21.815 86.5
wire metal2 0.2 21.615 83.25 21.615 86.0
pin rst_n metal2 29.885 86.0 30.285 86.5
wire metal2 0.2 30.085 86.0 30.085 82.25
via metal1 metal2 30.085 82.25
via metal2 metal3 30.085 85.3
wire metal3 0.3 30.085 85.3 5.79 85.3 5.79 81.0
via metal3 metal1 5.79 81.0

write_cell akips_disc
quit -noprompt
