source layout/akips_kit.tcl

set width 75.0
start_cell akips_preamp
straps $width

# A substrate or well tap with its first metal pad.
proc tap {diffusion x y} {
    set contact [dict get {psubdiff psubdiffcont nsubdiff nsubdiffcont} $diffusion]
    rect $diffusion [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via li metal1 $x $y
}

# COUPLING AND FEEDBACK CAPACITORS
# The left column is drawn upright and the right one mirrored, so that both bottom-plate strips
# stand in the middle and the right column's top plate reaches the right edge, next to Cf.
set cc_unit {w 25 l 25}
set cc_columns {{13.53 N} {41.19 E}}
set cc_rows {30.3 57.3}
set k 0
foreach y $cc_rows {
    foreach column $cc_columns {
        lassign $column x orient
        device xcc_[incr k] sky130_fd_pr__cap_mim_m3_1 $x $y $cc_unit $orient
    }
}

# The electrode is one metal3 sheet under the four units, pinned on the left edge.
rect metal3 0 17.6 54.62 70.0
pin in metal3 0 43.5 1.0 44.1

# The top plates join in each column across the row gap, and one metal4 bar in the gap
# passes between the ends of the bottom-plate strips to join the columns.
rect metal4 0.495 42.6 25.105 45.0
rect metal4 29.615 42.6 54.225 45.0
rect metal4 0.495 43.5 54.225 44.1

device xcf sky130_fd_pr__cap_mim_m3_1 62.1 51.5 {w 5.33 l 5.33}

# INPUT NODE
# A narrow fourth-metal strap joins Cf's top plate to Cc's. The pin strap starts where xm22's
# source rises into Cf's top plate from below.
rect metal4 54.0 51.35 59.1 51.65
rect metal4 62.915 47.85 74.6 48.15
via metal2 metal4 74.4 48.0
pin inode metal2 74.0 47.7 75.0 48.3

# INPUT
# The source and drain pads cover only the middle of the fingers, so that their bars stay clear
# of the gate bars. The gate contacts alternate between the ends of the fingers; the two narrow
# gate bars meet on a second-metal loop outside the guard ring, which continues to the pin.
device xm1 sky130_fd_pr__nfet_01v8_lvt 65.4 58.55 {w 5 l 0.15 nf 22 guard 1 viagl 100 viasrc 30 viadrn 30}
for {set k 0} {$k <= 22} {incr k} {
    via metal1 metal2 [expr {60.12 + 0.48 * $k}] [expr {$k % 2 ? 59.1 : 58.0}]
}
wire metal2 0.4 56.14 58.0 70.68 58.0
wire metal2 0.3 60.6 59.1 70.2 59.1
via metal1 metal2 59.55 58.0
rect metal1 60.2 55.705 72.43 55.845
rect metal1 60.7 61.255 72.43 61.395
via metal1 metal2 72.3 55.775
via metal1 metal2 72.3 61.325
wire metal2 0.14 72.3 61.325 72.3 50.0 74.5 50.0
pin gate metal2 74.0 49.7 75.0 50.3

# The sources of both input devices drop to the tap bar under the replica row.
wire metal2 0.8 57.3 58.0 57.3 43.1

# CASCODE
# Contacts cover a fifth of each finger, and the drain pads sit high and the source pads low, so
# that the drain and source stripes run side by side over a quarter of the finger only.
device xm2 sky130_fd_pr__nfet_01v8 66.6 66.0 {w 5 l 0.5 nf 17 guard 1 topc 1 botc 0 viagl 100 diffcov 20 viadrn -40 viasrc +40}
for {set k 0} {$k <= 17} {incr k} {
    via metal1 metal2 [expr {59.885 + 0.79 * $k}] [expr {$k % 2 ? 63.8 : 66.5}]
}
wire metal2 0.3 58.7 66.5 72.525 66.5
wire metal2 0.3 60.675 63.8 73.315 63.8
rect metal1 60.05 68.505 73.15 68.735
foreach x {62.0 68.0} { wire metal2 0.3 $x 59.1 $x 63.8 }
rect metal1 58.1 61.6 59.665 63.0

# LOAD
# Four rows of seventeen fingers face each other in pairs. In each pair a local-interconnect
# bridge joins the two rows' drains across the gap, and a narrow first-metal bar along the gap,
# away from the gate bars, joins the bridges. Contacts cover the middle fifth of each finger to
# keep the drain stripes short beside the gates; the diffusion resistance this adds does no harm
# in a current source. The sources rise on second metal to the tap strip above the array.
set load_finger {w 1.25 l 2 nf 17 guard 0 topc 1 botc 0 diffcov 20 viadrn 0 viasrc 0}
set load_pairs {73.94 75.85 78.09 80.0}
set k 0
foreach {lower upper} $load_pairs {
    device xm3_[incr k] sky130_fd_pr__pfet_01v8 54.65 $lower $load_finger S
    device xm3_[incr k] sky130_fd_pr__pfet_01v8 54.65 $upper $load_finger N
    set middle [expr {($lower + $upper) / 2.0}]
    for {set finger 0} {$finger <= 17} {incr finger} {
        set x [expr {35.185 + 2.29 * $finger}]
        if {$finger % 2} {
            via li metal2 $x [expr {$lower + 0.095}]
            via li metal2 $x [expr {$upper - 0.095}]
        } else {
            rect li [expr {$x - 0.085}] [expr {$lower + 0.15}] [expr {$x + 0.085}] [expr {$upper - 0.15}]
            via li metal1 $x $middle
        }
    }
    rect metal1 35.07 [expr {$middle - 0.07}] 71.94 [expr {$middle + 0.07}]
    via metal1 metal3 58.7 $middle
}
for {set finger 1} {$finger <= 17} {incr finger 2} {
    set x [expr {35.185 + 2.29 * $finger}]
    wire metal2 0.26 $x 74.035 $x 81.45
    via metal1 metal2 $x 81.45
}

# Gate bars: the two outer rows and the shared middle one
rect metal1 34.2 72.975 73.95 73.205
rect metal1 34.2 76.585 73.95 77.355
rect metal1 34.2 80.735 73.95 80.965

# Tap strip and supply
rect nsubdiff 35.0 81.245 74.4 81.655
rect nsubdiffcont 35.2 81.365 74.2 81.535
rect li 35.0 81.365 74.4 81.535
rect mcon 35.2 81.365 74.2 81.535
rect metal1 35.0 81.25 74.85 81.8
rect metal1 74.5 81.25 74.85 97.6

# OUTPUT
# One third-metal spine runs from the load's drain bars past the cascode's drain bar, between the
# input device and its replica, onto Cf's bottom plate.
wire metal3 0.3 58.7 79.045 58.7 54.3
via metal2 metal3 58.7 66.5

# BIAS INPUTS
# One row of 2/2 units under the supply strap. xm10 (A) and xm18 (E) are common-centroid
# about the middle, the odd counts of xm12 (B) and xm16 (C) stand as near to it as they
# can. Every unit has its source on the left; the drains drop to tracks under the row, and
# the bias nets leave them on third metal over the load.
set mirror_unit {w 2 l 2 nf 1 guard 0 topc 0 botc 1}
set mirror_pattern {D A E A B E A E A E A C B A E A E A E B A E A D}
set mirror_names {A xm10 B xm12 C xm16 E xm18 D dummy_mirror}
set mirror_tracks {E 83.0 B 82.3 C 81.6}
set mirror_y 84.9
set k 0
foreach unit $mirror_pattern {
    set x [expr {3.4 + 2.85 * $k}]
    set base [dict get $mirror_names $unit]
    set name ${base}_[incr count($base)]
    if {$base eq "xm16"} { set name xm16 }
    device $name sky130_fd_pr__pfet_01v8_lvt $x $mirror_y $mirror_unit
    rect metal1 [expr {$x - 1.26}] 85.9 [expr {$x - 1.03}] 97.6
    set drain [expr {$x + 1.145}]
    switch $unit {
        D {
            rect metal1 [expr {$x + 1.03}] 85.9 [expr {$x + 1.26}] 97.6
            rect metal1 [expr {$x - 1.26}] 83.56 [expr {$x - 0.98}] 84.1
        }
        A { rect metal1 [expr {$x + 1.03}] 83.4 [expr {$x + 1.26}] 84.1 }
        default {
            set track [dict get $mirror_tracks $unit]
            via metal1 metal2 $drain 85.0
            wire metal2 0.3 $drain 85.0 $drain $track
            if {$unit eq "C"} { via metal2 metal3 $drain $track } else { via metal1 metal2 $drain $track }
        }
    }
    incr k
}
rect metal1 5.27 83.4 67.36 83.79
rect metal1 10.045 82.85 64.595 83.15
rect metal1 15.745 82.15 58.895 82.45
foreach x {1.5 70.85} {
    tap nsubdiff $x $mirror_y
    rect metal1 [expr {$x - 0.2}] $mirror_y [expr {$x + 0.2}] 97.6
}

via metal1 metal3 37.3 83.6
via metal1 metal3 40.3 82.3
via metal1 metal3 41.8 83.0
foreach {x y} {35.895 81.6 37.3 83.6 40.3 82.3 41.8 83.0} {
    wire metal3 0.4 $x $y $x 71.4
    via metal2 metal3 $x 71.4
}
wire metal2 0.3 37.3 71.4 37.3 9.65
pin ib_pre metal2 37.1 9.5 37.5 10.0

# The ib_fb pair stands beside the load-filter capacitor, one device above the other.
set fb_rows {{dummy_fb_1 1 78.1} {xm11 1 76.2} {xm20 1.5 74.0} {dummy_fb_2 1.5 71.6}}
foreach row $fb_rows {
    lassign $row name w y
    device $name sky130_fd_pr__pfet_01v8_lvt 28.7 $y [list w $w l 10 nf 1 guard 0 topc 1 botc 0]
    rect metal1 22.7 [expr {$y - 0.2}] 23.67 [expr {$y + 0.2}]
}
foreach {bottom top} {78.4 78.94 72.15 72.69} {
    rect metal1 33.6 $bottom 33.96 $top
    rect metal1 23.44 $bottom 23.8 $top
}
rect metal1 33.6 76.5 33.96 77.04
rect metal1 24.0 74.86 24.25 77.04
via metal1 metal2 24.125 75.8
wire metal2 0.3 24.125 75.8 24.125 9.65
pin ib_fb metal2 23.925 9.5 24.325 10.0

# LOAD BIAS
# Three first-metal tracks run under the units at y 55 to 57, between the resistor heads and
# the devices above: vpd, vcd and vpl from the bottom up.
rect metal1 0.65 55.15 47.7 55.45
rect metal1 22.775 55.75 36.1 56.05
rect metal1 20.8 56.35 34.8 56.65

device xm13 sky130_fd_pr__nfet_01v8 50.0 62.6 {w 2 l 2 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100}
device xm14 sky130_fd_pr__nfet_01v8 50.0 66.8 {w 2 l 2 nf 1 guard 1 topc 0 botc 1 viagr 100}
rect metal1 48.74 63.3 49.1 63.835
rect metal1 51.03 62.2 51.83 62.6
rect metal1 51.03 66.8 51.83 67.2
rect metal1 49.8 63.7 50.2 65.7
rect metal1 51.6 64.1 51.83 65.3
wire metal2 0.3 40.3 71.4 40.3 64.6
via metal1 metal2 40.3 64.6
rect metal1 40.1 64.45 50.2 64.75
via metal1 metal2 47.5 55.3
wire metal2 0.3 47.5 55.3 47.5 66.6
via metal1 metal2 47.5 66.6
rect metal1 47.3 66.45 48.97 66.75

device xm15 sky130_fd_pr__pfet_01v8 28.7 66.5 {w 1.25 l 2 nf 1 guard 1 topc 1 botc 0 viagl 100}
rect metal1 26.87 66.1 27.67 66.5
rect metal1 29.6 66.8 29.96 67.38
rect metal1 22.7 66.6 27.0 66.9
via metal1 metal2 29.845 66.3
wire metal2 0.3 29.845 66.3 29.845 55.3
via metal1 metal2 29.845 55.3

# Twenty-five segments of 40 um in series, 1000 um in all. The links alternate between the
# bottom and top heads, so the ends are the first top head and the last bottom head.
proc series_links {x0 y} {
    for {set j 1} {$j <= 24} {incr j} {
        set left [expr {$x0 + 0.83 * ($j - 1) - 0.125}]
        set right [expr {$x0 + 0.83 * $j + 0.125}]
        if {$j % 2} {
            rect metal1 $left [expr {$y - 22.05}] $right [expr {$y - 21.55}]
        } else {
            rect metal1 $left [expr {$y + 21.55}] $right [expr {$y + 22.05}]
        }
    }
}
device xr1 sky130_fd_pr__res_high_po_0p35 10.735 32.48 {l 40 nx 25 snake 0 guard 0}
series_links 0.775 32.48
rect metal1 0.65 54.0 0.9 55.45
rect metal1 20.57 11.3 22.4 11.6
via metal1 metal2 22.2 11.45
wire metal2 0.3 22.2 11.45 22.2 56.5
via metal1 metal2 22.2 56.5

device xm23 sky130_fd_pr__pfet_01v8 11.6 69.6 {w 20 l 20 nf 1 guard 1 topc 0 botc 1 viagt 100}
rect metal1 1.34 79.5 1.57 80.37
rect metal1 21.63 79.5 21.86 80.37
rect metal1 22.0 80.14 22.95 80.37
rect metal1 22.7 66.6 22.95 80.37
rect metal1 1.3 80.14 1.7 84.9
via metal1 metal2 21.0 59.46
wire metal2 0.3 21.0 59.46 21.0 56.5
via metal1 metal2 21.0 56.5
rect metal1 34.2 56.35 34.45 80.965

# CASCODE BIAS
device xm17 sky130_fd_pr__nfet_01v8 41.04 58.5 {w 0.42 l 10 nf 1 guard 1 topc 1 botc 0 viagr 100}
rect metal1 35.78 58.45 36.2 58.945
rect metal1 46.07 58.2 46.87 58.5
rect metal1 46.64 59.0 48.4 59.3
rect metal1 48.17 59.0 48.4 61.2
via metal1 metal2 35.895 58.3
wire metal2 0.3 35.895 71.4 35.895 55.9
via metal1 metal2 35.895 55.9

device xr2 sky130_fd_pr__res_high_po_0p35 32.935 32.48 {l 40 nx 25 snake 0 guard 0}
series_links 22.975 32.48
via metal1 metal2 22.975 54.1
wire metal2 0.3 22.975 54.1 22.975 55.9
via metal1 metal2 22.975 55.9

# vcas runs on second metal from the resistor end past the filter capacitor's gate up to the
# replica's cascode and the main cascode's gate.
device xm24 sky130_fd_pr__nfet_01v8 62.98 21.45 {w 20 l 20 nf 1 guard 1 topc 0 botc 1 viagt 100}
rect metal1 52.72 31.5 52.95 32.195
rect metal1 73.01 31.5 73.24 32.195
rect metal1 73.5 31.965 74.8 32.195
via metal1 metal2 42.895 11.33
via metal1 metal2 53.6 11.33
wire metal2 0.3 42.895 11.33 53.6 11.33
wire metal2 0.3 52.2 11.33 52.2 69.45
via metal1 metal2 52.2 69.45
rect metal1 52.05 69.3 60.35 69.6
rect metal1 60.05 68.505 60.35 69.6
via metal1 metal2 52.2 60.22
rect metal1 52.2 60.105 53.93 60.335

# FEEDBACK RESISTOR BIAS
device xm19 sky130_fd_pr__nfet_01v8_lvt 57.1 58.55 {w 5 l 0.15 nf 4 guard 1 viagr 100 viasrc 30 viadrn 30}
for {set k 0} {$k <= 4} {incr k} {
    via metal1 metal2 [expr {56.14 + 0.48 * $k}] [expr {$k % 2 ? 59.1 : 58.0}]
}
rect metal1 58.745 58.3 59.435 58.8
rect metal1 55.35 55.66 57.485 55.89
rect metal1 55.35 61.21 57.965 61.44
rect metal1 55.35 46.3 55.6 61.44

device xm26 sky130_fd_pr__nfet_01v8 53.7 58.5 {w 3.2 l 0.5 nf 1 guard 1 topc 1 botc 0 viagb 100}
via metal1 metal2 54.095 59.6
wire metal2 0.3 54.095 59.6 54.095 59.1 57.58 59.1
via metal1 metal2 53.305 57.2
wire metal2 0.3 41.8 71.4 41.8 70.2
via metal1 metal2 41.8 70.2
rect metal1 41.6 70.05 53.5 70.35
via metal1 metal2 53.305 70.2
wire metal2 0.3 53.305 70.2 53.305 54.6 55.475 54.6
via metal1 metal2 55.475 54.6
rect metal1 51.6 56.155 52.76 56.385
rect metal1 51.6 56.155 51.83 61.2

# The ib_fb reference's drain reaches the replica row over second and first metal.
via metal1 metal2 33.845 73.7
wire metal2 0.3 33.845 73.7 33.845 70.75 35.2 70.75
via metal1 metal2 35.2 70.75
rect metal1 35.0 70.6 44.7 70.9
via metal1 metal2 44.5 70.75
wire metal2 0.3 44.5 70.75 44.5 44.25
via metal1 metal2 44.5 44.25
rect metal1 44.3 44.1 56.4 44.4

# FEEDBACK RESISTOR
# xm22 (B) stands in the middle of its replica's eight units, all with the source on the left,
# between dummies. The replica's gates and drains meet on a bar under the row and its sources on
# a bar above it; xm22's own source rises to the input node and its drain to the output.
set fb_unit {w 0.84 l 1 nf 1 guard 0 topc 0 botc 1}
set fb_pattern {D A A A A B A A A A D}
set fb_names {A xm21 B xm22 D dummy_replica}
set fb_y 45.5
set k 0
foreach unit $fb_pattern {
    set x [expr {54.59 + 1.85 * $k}]
    set base [dict get $fb_names $unit]
    set name ${base}_[incr count($base)]
    if {$base eq "xm22"} { set name xm22 }
    device $name sky130_fd_pr__nfet_01v8 $x $fb_y $fb_unit
    switch $unit {
        A {
            rect metal1 [expr {$x + 0.53}] 44.845 [expr {$x + 0.76}] 45.3
            rect metal1 [expr {$x - 0.76}] 46.0 [expr {$x - 0.53}] 46.8
        }
        B {
            via metal1 metal4 [expr {$x - 0.645}] 45.65
            wire metal4 0.3 [expr {$x - 0.645}] 45.65 [expr {$x - 0.645}] 49.2
            via metal1 metal3 [expr {$x + 0.645}] 45.65
        }
        D { rect metal1 [expr {$x - 0.76}] 44.845 [expr {$x + 0.76}] 45.3 }
    }
    incr k
}
rect metal1 55.96 44.845 72.0 45.075
rect metal1 55.96 44.1 56.4 45.075
rect metal1 55.35 46.3 55.91 46.8
rect metal1 55.35 46.5 70.71 46.8

# The output leaves Cf's bottom plate past xm22's drain and drops to its pin on fourth metal.
wire metal3 0.3 64.485 48.8 64.485 43.0
via metal3 metal4 64.485 43.0
wire metal4 0.3 64.485 43.0 64.485 10.2
via metal2 metal4 64.485 10.2
pin out metal2 64.285 9.5 64.685 10.0

# The row's taps join under it on second metal. The left one feeds the bias devices' rings
# and the right one stands on the first-metal ground column at the right edge.
foreach x {53.2 74.43} { tap psubdiff $x $fb_y }
rect metal1 53.0 45.3 54.06 45.7
rect metal1 72.56 45.3 74.63 45.7
rect metal1 53.05 45.5 53.35 56.385
via metal1 metal2 53.2 45.5
wire metal2 0.3 53.2 45.5 53.2 43.3
rect metal2 53.05 42.7 74.8 43.5
rect metal1 74.0 2.4 74.8 45.7
rect metal2 74.0 10.0 74.8 43.5
via_row metal1 metal2 74.4 10.5 74.4 42.9 1.0

# WELLS
rect nwell 0.3 10.0 21.6 57.0
rect nwell 0.3 57.0 34.3 81.0
rect nwell 0.3 71.5 75.0 86.3

write_cell akips_preamp
quit -noprompt
