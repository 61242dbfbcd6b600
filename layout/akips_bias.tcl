source layout/akips_kit.tcl

# The two 20 um pull-up devices of the start-up branch set the width, since the kit draws a
# channel's length across the cell.
set width 23.0
start_cell akips_bias
straps $width

proc tap {x y} {
    rect psubdiff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect psubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via li metal1 $x $y
}

proc ntap {x y} {
    rect nsubdiff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via li metal1 $x $y
}

# PMOS MIRROR
# One row under the vdd strap, bottom-aligned so that the gates share one bar and every source
# rises straight into the strap. xm3 and xm4 stand together between dummies.
set pmos_row {{dummy_p_1 8} {xm3 8} {xm4 8} {xm8 4} {xm9 1} {dummy_p_2 1}}
set k 0
foreach entry $pmos_row {
    lassign $entry name w
    set x [expr {4.375 + 2.85 * $k}]
    device $name sky130_fd_pr__pfet_01v8_lvt $x [expr {77.405 + $w / 2.0}] [list w $w l 2 nf 1 guard 0 topc 0 botc 1]
    rect metal1 [expr {$x - 1.26}] [expr {77.4 + $w}] [expr {$x - 1.03}] 97.6
    switch -glob $name {
        dummy* {
            rect metal1 [expr {$x + 1.03}] [expr {77.4 + $w}] [expr {$x + 1.26}] 97.6
            rect metal1 [expr {$x - 1.26}] 77.065 [expr {$x - 0.98}] 77.6
        }
        xm4 { rect metal1 [expr {$x + 1.03}] 77.065 [expr {$x + 1.26}] 77.6 }
        default { via metal1 metal3 [expr {$x + 1.145}] 77.9 }
    }
    incr k
}
rect metal1 6.245 77.065 16.755 77.295
rect metal1 11.105 76.25 11.8 77.295
via metal1 metal3 11.6 76.45
foreach x {2.4 20.6} {
    ntap $x 79.0
    rect metal1 [expr {$x - 0.2}] 79.0 [expr {$x + 0.2}] 97.6
}

# START-UP
# The two pull-ups in series, gates on the dummy row's ground bar below them.
device xm5a sky130_fd_pr__pfet_01v8 11.0 75.4 {w 0.42 l 20 nf 1 guard 0 topc 1 botc 0}
device xm5b sky130_fd_pr__pfet_01v8 11.0 73.9 {w 0.42 l 20 nf 1 guard 0 topc 1 botc 0}
rect metal1 0.3 75.1 0.97 75.5
rect metal1 0.3 75.1 0.55 97.6
rect metal1 21.03 73.6 21.7 74.0
rect metal1 21.03 75.1 21.7 75.5
rect metal1 21.45 73.6 21.7 75.5
rect metal1 11.9 72.3 12.1 75.95
via metal1 metal2 0.855 73.805
wire metal2 0.46 0.855 73.805 1.3 73.805
via metal2 metal3 1.3 73.805
wire metal3 0.3 1.3 73.805 1.3 52.9
via metal2 metal3 1.3 52.9

rect nwell 0 72.9 21.6 86.3

# NMOS ARRAY
# Twelve rows of 2/4 units in four columns, with a tap at each end of every row. The beta
# multiplier (xm1 A, xm2 B) fills rows 1 to 5 about its own centre, the output mirrors fill
# rows 7 to 10 about theirs with the reference xm21 (R) in the middle, and dummy rows close
# both arrays. Each device has its source on the left.
set rows {
    {D D D D}
    {B A B B}
    {B B B B}
    {A B B A}
    {B B B B}
    {B B A B}
    {D 6 - D}
    {13 P Q D}
    {U R P P}
    {12 P R U}
    {D Q P D}
    {D D D D}
}
set unit_names {A xm1 B xm2 6 xm6 P xm10 Q xm11 12 xm12 13 xm13 U xm14 R xm21 D dummy}
set single {xm6 xm12 xm13}
# Drain tracks of the output mirrors: third-metal columns that carry each drain down to its
# cascode, one per net and column.
set tracks {
    7,0 2.6   7,1 7.3   7,2 11.9
    8,0 3.6   8,1 8.3   8,2 12.6   8,3 17.8
    9,0 4.6   9,1 7.3   9,2 13.3   9,3 18.6
    10,1 9.3  10,2 12.6
}

proc column_x {c} { return [expr {3.75 + 4.85 * $c}] }
proc row_y {r} { return [expr {71.2 - 2.9 * $r}] }

for {set r 0} {$r < 12} {incr r} {
    set y [row_y $r]
    foreach x {0.85 21.2} { tap $x $y }
    for {set c 0} {$c < 4} {incr c} {
        set unit [lindex $rows $r $c]
        if {$unit eq "-"} { continue }
        set base [dict get $unit_names $unit]
        set name [expr {$base in $single ? $base : "${base}_[incr count($base)]"}]
        set x [column_x $c]
        device $name sky130_fd_pr__nfet_01v8 $x $y {w 2 l 4 nf 1 guard 0 topc 1 botc 0}
        set left [expr {$x - 2.145}]
        set right [expr {$x + 2.145}]
        switch $unit {
            D {
                rect metal1 [expr {$x - 2.26}] [expr {$y + 0.25}] [expr {$x - 1.9}] [expr {$y + 1.235}]
                rect metal1 [expr {$x + 1.9}] [expr {$y + 0.7}] [expr {$x + 2.26}] [expr {$y + 1.235}]
                if {$r > 0 && $r < 11} { via metal1 metal2 $left [expr {$y + 0.45}] }
            }
            A {
                rect metal1 [expr {$x + 1.9}] [expr {$y + 0.7}] [expr {$x + 2.26}] [expr {$y + 1.235}]
                via metal1 metal2 $left [expr {$y + 0.45}]
            }
            B {
                via metal1 metal2 $left [expr {$y - 0.85}]
                via metal1 metal2 $right [expr {$y - 0.15}]
            }
            6 {
                via metal1 metal2 $left [expr {$y + 0.45}]
                via metal1 metal2 $right [expr {$y - 0.9}]
            }
            default {
                via metal1 metal2 $left [expr {$y + 0.45}]
                via metal1 metal2 $right [expr {$y - 0.5}]
                set track [dict get $tracks $r,$c]
                wire metal2 0.3 $right [expr {$y - 0.5}] $track [expr {$y - 0.5}]
                via metal2 metal3 $track [expr {$y - 0.5}]
            }
        }
    }
}
rect metal1 0.65 39.1 1.05 72.45
rect metal1 21.0 39.1 21.4 72.45
foreach r {0 11} {
    set y [row_y $r]
    rect metal1 0.65 [expr {$y + 1.005}] 21.4 [expr {$y + 1.235}]
}

# Beta multiplier rows: gates on vn, sources of xm2 on vs, drains of xm2 on vp, sources of xm1
# to the taps. vn, vp and vs are third-metal columns over the rows.
set beta_bars {
    1 {1.405 16.355 5.695 20.645 {0.65 6.655}}
    2 {1.405 16.355 5.695 20.645 {}}
    3 {6.255 15.96 10.545 15.795 {0.65 1.805 15.955 21.4}}
    4 {1.405 16.355 5.695 20.645 {}}
    5 {1.405 16.355 5.695 20.645 {11.105 21.4}}
}
dict for {r bars} $beta_bars {
    set y [row_y $r]
    lassign $bars vs1 vs2 vp1 vp2 ground
    rect metal1 1.77 [expr {$y + 1.005}] 20.28 [expr {$y + 1.235}]
    rect metal2 $vs1 [expr {$y - 1.05}] $vs2 [expr {$y - 0.65}]
    rect metal2 $vp1 [expr {$y - 0.35}] $vp2 [expr {$y + 0.05}]
    foreach {g1 g2} $ground { rect metal2 $g1 [expr {$y + 0.25}] $g2 [expr {$y + 0.65}] }
    if {[llength $ground]} {
        if {[lindex $ground 0] == 0.65} { via metal1 metal2 0.85 [expr {$y + 0.45}] }
        if {[lindex $ground end] == 21.4} { via metal1 metal2 21.2 [expr {$y + 0.45}] }
    }
    via metal1 metal3 8.37 [expr {$y + 1.12}]
    via metal2 metal3 11.6 [expr {$y - 0.15}]
    via metal2 metal3 15.725 [expr {$y - 0.85}]
}
wire metal3 0.3 8.37 54.92 8.37 77.9
wire metal3 0.3 11.6 54.6 11.6 76.45

# Row 6: xm6 and xm7 between dummies. su arrives from the pull-ups on second metal, vp on its
# column and vn on the multiplier's gate column.
set y [row_y 6]
rect metal2 0.65 [expr {$y + 0.25}] 6.655 [expr {$y + 0.65}]
rect metal2 15.955 [expr {$y + 0.25}] 21.4 [expr {$y + 0.65}]
foreach x {0.85 21.2} { via metal1 metal2 $x [expr {$y + 0.45}] }
via metal1 metal3 8.37 [expr {$y + 1.12}]
device xm7 sky130_fd_pr__nfet_01v8 12.4 $y {w 0.42 l 1 nf 1 guard 0 topc 1 botc 0} E
via metal1 metal2 11.755 53.65
wire metal2 0.3 11.755 53.65 11.755 54.6 11.6 54.6
via metal2 metal3 11.6 54.6
via metal1 metal2 13.045 53.65
wire metal2 0.3 13.045 53.65 13.045 55.3 8.37 55.3
via metal1 metal2 12.4 54.13
wire metal2 0.3 1.3 52.9 12.4 52.9 12.4 54.13

# Output mirror rows: gates on nr, sources on a ground bar to both taps.
set output_gates {7 {1.77 15.43} 8 {1.77 20.28} 9 {1.77 20.28} 10 {6.62 15.43}}
dict for {r span} $output_gates {
    set y [row_y $r]
    rect metal1 [lindex $span 0] [expr {$y + 1.005}] [lindex $span 1] [expr {$y + 1.235}]
    rect metal2 0.65 [expr {$y + 0.25}] 21.4 [expr {$y + 0.65}]
    foreach x {0.85 21.2} { via metal1 metal2 $x [expr {$y + 0.45}] }
    via metal1 metal3 14.07 [expr {$y + 1.12}]
}

# BIAS COLUMNS
wire metal3 0.3 14.07 77.9 14.07 18.0
wire metal3 0.3 16.92 77.9 16.92 35.7
wire metal3 0.3 15.725 67.45 15.725 34.2

# Drain tracks, from their top unit to where they merge or turn toward the cascodes.
foreach {x top bottom} {
    2.6 50.4 18.7   3.6 47.5 18.7   4.6 44.6 20.0   7.3 50.4 20.6   8.3 47.5 18.7
    9.3 41.7 21.2   11.9 50.4 33.6  12.6 47.5 36.3  13.3 44.6 33.0  17.8 47.5 36.3
    18.6 44.6 38.1
} {
    wire metal3 0.3 $x $top $x $bottom
}
foreach {net x1 x2 y} {
    xm21 8.3 13.3 33.0   xm11 9.3 11.9 33.6   xm10 7.3 17.8 36.3   xm14 3.6 18.6 38.1
} {
    wire metal2 0.3 $x1 $y $x2 $y
    via metal2 metal3 $x1 $y
    via metal2 metal3 $x2 $y
}
via metal2 metal3 12.6 36.3

# OUTPUT REFERENCE AND FEEDBACK OUTPUT
# xm15 stands under the array as its last row, mirrored so that its drain meets xm35's column
# on the left.
device xm15 sky130_fd_pr__nfet_01v8 11.0 36.9 {w 1 l 20 nf 1 guard 0 topc 1 botc 0} E
rect metal1 21.03 36.5 21.7 36.9
rect metal1 21.45 36.5 21.7 39.5
rect metal1 21.0 39.1 21.7 39.5
via metal1 metal3 14.07 37.52
via metal1 metal2 0.855 36.9
wire metal2 0.3 0.855 36.9 1.6 36.9
via metal2 metal3 1.6 36.9
wire metal3 0.3 1.6 36.9 1.6 19.3

# CASCODE BIAS
# xm22 is mirrored so that its drain, vc, meets the cascode gates on a first-metal column at the
# left edge; its source reaches the ground column at the right edge on second metal.
device xm22 sky130_fd_pr__nfet_01v8 5.8 35.2 {w 0.5 l 10 nf 1 guard 0 topc 1 botc 0} E
rect metal1 0.54 35.2 0.9 35.685
rect metal1 0.54 13.305 0.77 35.295
via metal1 metal2 0.655 35.045
via metal2 metal3 16.92 35.7
wire metal2 0.3 16.92 35.7 0.655 35.7 0.655 35.045
via metal1 metal2 10.945 35.0
wire metal2 0.3 10.945 35.0 22.4 35.0
via metal1 metal2 22.4 35.0

# BETA MULTIPLIER RESISTOR
# Four segments of 20.75 um in series (83 um); both free ends are top heads, vs on the left and
# vss on the right.
device xr1 sky130_fd_pr__res_high_po_1p41 18.24 22.755 {l 20.75 nx 4 snake 0 guard 0}
rect metal1 14.75 10.33 17.95 10.83
rect metal1 16.64 34.68 19.84 35.18
rect metal1 18.53 10.33 21.73 10.83
via metal1 metal3 15.725 34.2
rect metal1 21.4 33.6 22.6 34.1

# CASCODES
# Two rows under the array. Each source takes its drain track from above; the lower row's
# outputs drop on second metal and the upper row's on third metal past the lower row.
set lower 12.3
set upper 15.9
device xm30 sky130_fd_pr__nfet_01v8 4.47 $lower {w 2 l 1 nf 5 guard 0 topc 1 botc 0}
device xm31 sky130_fd_pr__nfet_01v8 9.575 $lower {w 2 l 1 nf 2 guard 0 topc 1 botc 0}
device xm32 sky130_fd_pr__nfet_01v8 12.1 $lower {w 2 l 1 nf 1 guard 0 topc 1 botc 0}
device xm33 sky130_fd_pr__nfet_01v8 1.89 $upper {w 2 l 1 nf 1 guard 0 topc 1 botc 0}
device xm34 sky130_fd_pr__nfet_01v8 4.415 $upper {w 2 l 1 nf 2 guard 0 topc 1 botc 0}
device xm35 sky130_fd_pr__nfet_01v8 6.94 $upper {w 0.42 l 1 nf 1 guard 0 topc 1 botc 0}
device xm20 sky130_fd_pr__nfet_01v8 9.465 $upper {w 2 l 1 nf 2 guard 0 topc 1 botc 0}

foreach x {1.245 3.825 6.405 8.285 10.865 11.455} { via metal1 metal2 $x 12.75 }
foreach x {2.535 5.115 7.695 9.575 12.745} { via metal1 metal2 $x 11.45 }
rect metal2 1.045 12.55 6.605 12.95
rect metal2 8.085 12.55 11.065 12.95
rect metal2 2.335 11.25 7.895 11.65
rect metal1 0.54 13.305 12.58 13.535

foreach x {1.245 3.125 5.705 8.175 10.755} { via metal1 metal2 $x 16.35 }
rect metal2 2.925 16.15 5.905 16.55
rect metal2 7.975 16.15 10.955 16.55
rect metal1 0.54 16.905 10.59 17.135
rect metal1 6.46 16.115 7.42 17.135
via metal1 metal2 6.295 15.745

# Sources from the drain tracks
wire metal2 0.3 1.245 16.35 1.245 18.7 2.6 18.7
via metal2 metal3 2.6 18.7
wire metal2 0.3 3.6 18.7 3.6 16.35
via metal2 metal3 3.6 18.7
wire metal2 0.3 8.3 18.7 8.3 16.35
via metal2 metal3 8.3 18.7
wire metal2 0.3 1.6 19.3 6.295 19.3 6.295 15.745
via metal2 metal3 1.6 19.3
foreach {x1 x2 y} {4.6 11.455 20.0 5.8 7.3 20.6 9.3 10.3 21.2} {
    wire metal2 0.3 $x1 $y $x2 $y
    via metal2 metal3 $x1 $y
    via metal2 metal3 $x2 $y
}
wire metal3 0.3 5.8 20.6 5.8 12.75
via metal2 metal3 5.8 12.75
wire metal3 0.3 10.3 21.2 10.3 12.75
via metal2 metal3 10.3 12.75
wire metal3 0.3 11.455 20.0 11.455 12.75
via metal1 metal3 11.455 12.75

# xm20's drain is nr, which climbs to the output mirrors' gate column.
via metal1 metal3 9.465 15.3
wire metal3 0.3 9.465 15.3 9.465 18.0
via metal2 metal3 9.465 18.0
wire metal2 0.3 9.465 18.0 14.07 18.0
via metal2 metal3 14.07 18.0

# OUTPUTS
foreach {net x} {ib_pre 6.3 ib_disc 9.575 ib_dac 12.745} {
    wire metal2 0.3 $x 11.45 $x 9.65
    pin $net metal2 [expr {$x - 0.2}] 9.5 [expr {$x + 0.2}] 10.0
}
foreach {net x y} {ib_pd 2.535 15.3 ib_buf 4.415 15.3 ib_fb 7.585 15.745} {
    via metal1 metal3 $x $y
    wire metal3 0.3 $x $y $x 10.3
    via metal2 metal3 $x 10.3
    rect metal2 [expr {$x - 0.2}] 9.5 [expr {$x + 0.2}] 10.3
    pin $net metal2 [expr {$x - 0.2}] 9.5 [expr {$x + 0.2}] 10.0
}

# GROUND COLUMN
# A tap beside the cascodes keeps them within reach of the substrate contact.
rect metal1 22.2 2.4 22.6 71.4
tap 13.75 14.2
via metal1 metal2 13.75 14.2
wire metal2 0.3 13.75 14.2 22.4 14.2
via metal1 metal2 22.4 14.2
foreach r {0 11} {
    set y [row_y $r]
    rect metal1 21.0 [expr {$y - 0.2}] 22.6 [expr {$y + 0.2}]
}

write_cell akips_bias
quit -noprompt
