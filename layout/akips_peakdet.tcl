source layout/akips_kit.tcl

set width 30.0
start_cell akips_peakdet
straps $width

# FLOORPLAN
# The six MIM units stand in two columns and three rows over the lower part, above the reset
# sink array and the bleed chain, which are wired on metal1 and metal2 only. The right column is
# mirrored, so the bottom-plate contacts of both columns meet in the gap between them and the
# top plates reach the outer edges. The filter resistor runs up the right edge beside them.
# Above the capacitors the left column holds the vdd well of the charger and its mirrors and the
# input pair stands at the right edge, next to the sense pin. The loads lie above the pair and
# the bias row across the top. Channel centres are given for every device; a topc-only kit
# device has its channel 0.155 um (NMOS) or 0.095 um (PMOS, well included) below the centre of
# its box.
set cap_columns {6.93 19.68}
set cap_rows {16.6 29.1 41.6}
set drop_y 48.9
set pair_rows {51.2 57.6}
set load_y 65.3
set m1_y 60.32
set gate_y 58.5
set charger_y 55.3
set reset_y 50.6
set gate_x 5.245
set store_x 11.0
set filt_x 21.5
set sense_x 27.6
set filter_x 28.45

# BIAS
# One PMOS row upside down, so that the sources rise to the vdd tap on the strap side and the
# gates meet on one bar below. xbp and xbn sit in the middle with two tail fingers either side.
# xbd stands in the middle of the reset sink array.
set bias_x0 5.0
set bias_bottom 70.8
set bias_top [expr {$bias_bottom + 12.0}]
set bias_width(D) 12
set bias_width(T) 12
set bias_width(P) 2
set bias_width(N) 1
set bias_name(D) dummy_bias
set bias_name(T) xbt
set bias_name(P) xbp
set bias_name(N) xbn
set count(D) 0
set count(T) 0
set position 0
foreach kind {D T T P N T T D} {
    set x [expr {$bias_x0 + $position * 2.85}]
    set w $bias_width($kind)
    set name $bias_name($kind)
    if {$kind in {D T}} { set name ${name}_[incr count($kind)] }
    device $name sky130_fd_pr__pfet_01v8 $x [expr {$bias_bottom + $w / 2.0 - 0.095}] [list w $w l 2 nf 1 guard 0 topc 1 botc 0] S
    set source [expr {$x - 1.145}]
    set drain [expr {$x + 1.145}]
    rect metal1 [expr {$source - 0.115}] [expr {$bias_bottom + $w - 0.1}] [expr {$source + 0.115}] [expr {$bias_top + 0.6}]
    switch $kind {
        D {
            rect metal1 [expr {$drain - 0.115}] [expr {$bias_bottom + $w - 0.1}] [expr {$drain + 0.115}] [expr {$bias_top + 0.6}]
            set side [expr {$position == 0 ? -1 : 1}]
            rect metal1 [expr {$x + $side * 1.26}] [expr {$bias_bottom - 0.435}] [expr {$x + $side * 0.98}] [expr {$bias_bottom + 0.3}]
        }
        P { rect metal1 [expr {$x + 0.98}] [expr {$bias_bottom - 0.435}] [expr {$x + 1.26}] [expr {$bias_bottom + 0.3}] }
        N {
            via_narrow $drain [expr {$bias_bottom + 0.5}]
            set nref_x $drain
        }
        T { via_narrow $drain [expr {$bias_bottom + 3.0}] }
    }
    incr position
}
set bias_first [expr {$bias_x0 + 2.85}]
set bias_last [expr {$bias_x0 + 6 * 2.85}]
set bias_end [expr {$bias_x0 + 7 * 2.85}]
rect metal1 [expr {$bias_first - 0.98}] [expr {$bias_bottom - 0.435}] [expr {$bias_last + 0.98}] [expr {$bias_bottom - 0.205}]
tap n [expr {$bias_x0 - 1.6}] [expr {$bias_top + 0.4}] [expr {$bias_end + 1.4}] [expr {$bias_top + 0.81}]
rect nwell [expr {$bias_x0 - 2.0}] [expr {$bias_bottom - 0.8}] [expr {$bias_end + 1.8}] [expr {$bias_top + 1.2}]
set tail_y [expr {$bias_bottom + 3.0}]
set tail_x 29.0
wire metal2 0.26 [expr {$bias_first + 1.145}] $tail_y $tail_x $tail_y

# INPUT FILTER
# The resistor runs up the right edge from the in pin. Its upper end meets the filter capacitor,
# the top right MIM unit, on metal4.
device xrf1 sky130_fd_pr__res_high_po_0p35 $filter_x 25.6 {w 0.35 l 26.25 guard 0}
device xcf sky130_fd_pr__cap_mim_m3_1 [lindex $cap_columns 1] [lindex $cap_rows 2] {w 10 l 10} E
rect metal1 [expr {$filter_x - 0.125}] 40.7 [expr {$filter_x + 0.125}] 44.8
via metal1 metal4 $filter_x 44.6
rect metal4 25.0 44.32 [expr {$filter_x + 0.28}] 44.88
rect metal4 [expr {$filt_x - 0.3}] 46.0 [expr {$filt_x + 0.3}] 49.2
via metal3 metal4 $filt_x $drop_y
via_narrow $filter_x 10.9
wire metal2 0.4 $filter_x 9.7 $filter_x 10.9
pin in metal2 [expr {$filter_x - 0.2}] 9.5 [expr {$filter_x + 0.2}] 10.0

# INPUT PAIR
# Cross-quad of half devices, A B over B A with a dummy at each row end, in an n-well of its own
# on tail with a tap down each side. Each row carries tail, d1 and d2 on metal2.
set pair_x0 22.5
set pair_pitch 1.35
set pair_pattern [list [lindex $pair_rows 0] {D B A D} [lindex $pair_rows 1] {D A B D}]
set pair_name(A) xp1
set pair_name(B) xp2
set pair_name(D) dummy_pair
set pair_net(A) d1
set pair_net(B) d2
set pair_track(d1) 0.0
set pair_track(d2) 1.5
set count(A) 0
set count(B) 0
set count(D) 0
foreach {y pattern} $pair_pattern {
    set position 0
    foreach kind $pattern {
        set x [expr {$pair_x0 + $position * $pair_pitch}]
        device $pair_name($kind)_[incr count($kind)] sky130_fd_pr__pfet_01v8_lvt $x [expr {$y + 0.095}] {w 5 l 0.5 nf 1 guard 0 topc 1 botc 0}
        via_narrow [expr {$x - 0.395}] [expr {$y - 1.5}]
        if {$kind eq "D"} {
            via_narrow [expr {$x + 0.395}] [expr {$y - 1.5}]
            set side [expr {$position == 0 ? -1 : 1}]
            rect metal1 [expr {$x + $side * 0.51}] [expr {$y + 2.3}] [expr {$x + $side * 0.1}] [expr {$y + 2.935}]
        } else {
            set net $pair_net($kind)
            via_narrow [expr {$x + 0.395}] [expr {$y + $pair_track($net)}]
            set pair_drain($net,$y) [expr {$x + 0.395}]
            set pair_gate($kind,$y) $x
        }
        incr position
    }
    wire metal2 0.26 [expr {$pair_x0 - 1.065}] [expr {$y - 1.5}] [expr {$pair_x0 + 3 * $pair_pitch + 1.065}] [expr {$y - 1.5}]
}
set pair_left [expr {$pair_x0 - 1.065}]
set pair_right [expr {$pair_x0 + 3 * $pair_pitch + 1.065}]
lassign $pair_rows lower upper
foreach x [list $pair_left $pair_right] {
    tap n [expr {$x - 0.205}] [expr {$lower - 2.7}] [expr {$x + 0.205}] [expr {$upper + 3.2}]
    foreach y $pair_rows { via_narrow $x [expr {$y - 1.5}] }
}
rect nwell [expr {$pair_left - 0.385}] [expr {$lower - 3.2}] [expr {$pair_right + 0.835}] [expr {$upper + 3.7}]

# drain risers between the rows
set riser(d1) [expr {$pair_x0 + 0.3}]
set riser(d2) [expr {$pair_x0 + 1.0}]
foreach net {d1 d2} {
    foreach y $pair_rows {
        wire metal2 0.26 [expr {$riser($net) - 0.2}] [expr {$y + $pair_track($net)}] $pair_drain($net,$y) [expr {$y + $pair_track($net)}]
        via metal2 metal3 $riser($net) [expr {$y + $pair_track($net)}]
    }
    wire metal3 0.3 $riser($net) [expr {$lower + $pair_track($net)}] $riser($net) [expr {$upper + $pair_track($net)}]
}

# gates
# filt and sense rise on metal3 over the side taps, so both inputs see the same tail coupling.
# The lower row's gates cross between the rows on metal2 at two heights.
set low_y [expr {$lower + 2.82}]
set high_y [expr {$low_y + 0.6}]
set top_y [expr {$upper + 2.82}]
via_narrow $pair_gate(B,$lower) $low_y x
wire metal2 0.26 $pair_gate(B,$lower) $low_y $sense_x $low_y
via metal2 metal3 $sense_x $low_y
rect metal1 [expr {$pair_gate(A,$lower) - 0.13}] $low_y [expr {$pair_gate(A,$lower) + 0.13}] [expr {$high_y + 0.16}]
via_narrow $pair_gate(A,$lower) $high_y x
wire metal2 0.26 $pair_gate(A,$lower) $high_y $filt_x $high_y
via metal2 metal3 $filt_x $high_y
foreach {kind x} [list A $filt_x B $sense_x] {
    via_narrow $pair_gate($kind,$upper) $top_y x
    via metal2 metal3 $pair_gate($kind,$upper) $top_y
    wire metal3 0.3 $pair_gate($kind,$upper) $top_y $x $top_y
}
wire metal3 0.3 $filt_x $drop_y $filt_x $top_y
wire metal3 0.3 $sense_x 42.0 $sense_x $top_y
via metal2 metal3 $sense_x 42.0
wire metal2 0.4 $sense_x 42.0 29.8 42.0
pin sense metal2 29.0 41.7 30.0 42.3

# tail from the bias row down the right edge
wire metal2 0.26 $tail_x $tail_y $tail_x [expr {$upper - 1.5}] $pair_right [expr {$upper - 1.5}]

# LOADS AND OUTPUT MIRRORS
# Interdigitated so that both mirrors span the same distance and a gradient leaves the output
# balanced. The outputs face the left column and the diodes the pair: d2 joins its gates on
# metal3 and d1 on metal2 above the row.
set load_x0 14.0
set position 0
foreach name {dummy_load_1 xn2o xn1o xn2 xn1 dummy_load_2} {
    set x [expr {$load_x0 + $position * 1.85}]
    device $name sky130_fd_pr__nfet_01v8 $x [expr {$load_y + 0.155}] {w 6 l 1 nf 1 guard 0 topc 1 botc 0}
    set load($name) $x
    rect metal1 [expr {$x - 0.76}] [expr {$load_y - 3.6}] [expr {$x - 0.53}] [expr {$load_y - 2.9}]
    incr position
}
foreach {name side} {dummy_load_1 -1 dummy_load_2 1} {
    set x $load($name)
    rect metal1 [expr {$x + 0.53}] [expr {$load_y - 3.6}] [expr {$x + 0.76}] [expr {$load_y - 2.9}]
    rect metal1 [expr {$x + $side * 0.76}] [expr {$load_y + 2.9}] [expr {$x + $side * 0.4}] [expr {$load_y + 3.39}]
}
tap p 12.6 [expr {$load_y - 3.68}] 24.3 [expr {$load_y - 3.27}]
foreach name {xn1 xn2} {
    rect metal1 [expr {$load($name) + 0.4}] [expr {$load_y + 2.9}] [expr {$load($name) + 0.76}] [expr {$load_y + 3.39}]
}
set bar_y [expr {$load_y + 3.275}]
set d1_y [expr {$bar_y + 0.725}]
foreach name {xn2o xn2} { via metal1 metal3 $load($name) $bar_y }
set d2_x 20.3
set d2_y [expr {$upper + $pair_track(d2)}]
wire metal3 0.3 $load(xn2o) $bar_y $d2_x $bar_y $d2_x $d2_y
via metal2 metal3 $d2_x $d2_y
wire metal2 0.26 $d2_x $d2_y [expr {$riser(d2) - 0.2}] $d2_y
foreach name {xn1o xn1} {
    via_narrow $load($name) $bar_y x
    wire metal2 0.26 $load($name) $bar_y $load($name) $d1_y
}
set d1_x 26.2
wire metal2 0.26 $load(xn1o) $d1_y $d1_x $d1_y $d1_x $upper $pair_drain(d1,$upper) $upper

# outputs down to the left column
set out_y [expr {$load_y - 2.7}]
via_narrow [expr {$load(xn1o) + 0.645}] $out_y
via_narrow [expr {$load(xn2o) + 0.645}] $out_y
wire metal2 0.26 [expr {$load(xn2o) + 0.645}] $out_y [expr {$load(xn2o) + 0.645}] 61.6 $gate_x 61.6

# xpm and xpmo between dummies, in the left column's vdd well
set mirror_y [expr {$gate_y + 0.5}]
set position 0
foreach name {dummy_mirror_1 xpm xpmo dummy_mirror_2} {
    set x [expr {4.4 + $position * 1.85}]
    device $name sky130_fd_pr__pfet_01v8 $x [expr {$mirror_y + 0.095}] {w 2 l 1 nf 1 guard 0 topc 1 botc 0}
    set mirror($name) $x
    rect metal1 [expr {$x - 0.76}] [expr {$mirror_y - 1.6}] [expr {$x - 0.53}] [expr {$mirror_y - 0.9}]
    incr position
}
foreach {name side} {dummy_mirror_1 -1 dummy_mirror_2 1} {
    set x $mirror($name)
    rect metal1 [expr {$x + 0.53}] [expr {$mirror_y - 1.6}] [expr {$x + 0.76}] [expr {$mirror_y - 0.9}]
    rect metal1 [expr {$x + $side * 0.76}] [expr {$mirror_y + 0.9}] [expr {$x + $side * 0.4}] [expr {$mirror_y + 1.435}]
}
rect metal1 [expr {$mirror(xpm) - 0.48}] [expr {$mirror_y + 1.205}] [expr {$mirror(xpmo) + 0.48}] [expr {$mirror_y + 1.435}]
rect metal1 [expr {$mirror(xpm) + 0.53}] [expr {$mirror_y + 0.9}] [expr {$mirror(xpm) + 0.76}] [expr {$mirror_y + 1.435}]
via_narrow [expr {$mirror(xpmo) + 0.645}] $gate_y
via_narrow $mirror(xpmo) $m1_y x
wire metal2 0.26 $mirror(xpmo) $m1_y [expr {$load(xn1o) + 0.645}] $m1_y [expr {$load(xn1o) + 0.645}] $out_y

# CHARGER
# Reference between its two copies with a dummy at each end, at the foot of the vdd well and
# next to the store drop.
set position 0
foreach name {dummy_charger_1 xcc_1 xcd xcc_2 dummy_charger_2} {
    set x [expr {5.2 + $position * 1.2}]
    device $name sky130_fd_pr__pfet_01v8_hvt $x [expr {$charger_y + 0.095}] {w 0.63 l 0.35 nf 1 guard 0 topc 1 botc 0}
    set charger($name) $x
    rect metal1 [expr {$x - 0.435}] [expr {$charger_y - 0.9}] [expr {$x - 0.205}] [expr {$charger_y - 0.2}]
    incr position
}
foreach {name side} {dummy_charger_1 -1 dummy_charger_2 1} {
    set x $charger($name)
    rect metal1 [expr {$x + 0.205}] [expr {$charger_y - 0.9}] [expr {$x + 0.435}] [expr {$charger_y - 0.2}]
    rect metal1 [expr {$x + $side * 0.435}] [expr {$charger_y + 0.2}] [expr {$x + $side * 0.1}] [expr {$charger_y + 0.75}]
}
rect metal1 [expr {$charger(xcc_1) - 0.155}] [expr {$charger_y + 0.52}] [expr {$charger(xcc_2) + 0.155}] [expr {$charger_y + 0.75}]
rect metal1 [expr {$charger(xcd) + 0.205}] [expr {$charger_y + 0.2}] [expr {$charger(xcd) + 0.435}] [expr {$charger_y + 0.75}]
foreach name {xcc_1 xcc_2} { via_narrow [expr {$charger($name) + 0.32}] $charger_y }
via_narrow [expr {$charger(xcd) - 0.5}] [expr {$charger_y + 0.635}] x

# CHARGER OFF
# The inverter and xoff share the top of the vdd well; xoin stands just outside it.
set off_y [expr {$mirror_y + 3.5}]
device xoff sky130_fd_pr__pfet_01v8 5.025 [expr {$off_y + 0.095}] {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
device xoi sky130_fd_pr__pfet_01v8 6.525 [expr {$off_y + 0.095}] {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0}
device xoin sky130_fd_pr__nfet_01v8 9.0 [expr {$off_y + 0.155}] {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
rect metal1 4.69 [expr {$off_y - 1.5}] 4.92 [expr {$off_y - 0.4}]
rect metal1 6.19 [expr {$off_y - 1.5}] 6.42 [expr {$off_y - 0.32}]
tap p 9.65 [expr {$off_y - 0.55}] 10.06 [expr {$off_y + 0.8}]
rect metal1 9.22 [expr {$off_y - 0.21}] 9.855 [expr {$off_y + 0.05}]

# offb on metal1
rect metal1 6.63 [expr {$off_y - 0.2}] 8.895 [expr {$off_y + 0.05}]
rect metal1 6.86 [expr {$off_y - 0.2}] 7.09 [expr {$off_y + 1.45}]
rect metal1 4.88 [expr {$off_y + 1.22}] 7.09 [expr {$off_y + 1.45}]
rect metal1 4.88 [expr {$off_y + 0.8}] 5.17 [expr {$off_y + 1.45}]
rect metal1 8.665 [expr {$off_y - 0.2}] 8.895 [expr {$off_y + 0.21}]

# vdd well of the left column
tap n 4.5 [expr {$charger_y - 1.0}] 11.15 [expr {$charger_y - 0.59}]
tap n 3.4 [expr {$mirror_y - 1.7}] 11.15 [expr {$mirror_y - 1.29}]
tap n 3.4 [expr {$mirror_y + 1.85}] 11.15 [expr {$mirror_y + 2.26}]
rect metal1 10.85 [expr {$charger_y - 0.94}] 11.15 [expr {$mirror_y + 2.2}]
rect nwell 3.1 [expr {$charger_y - 1.5}] 11.5 [expr {$mirror_y + 2.6}]
rect nwell 3.1 [expr {$mirror_y + 2.6}] 7.6 [expr {$off_y + 1.8}]

# RESET SINK
# xrf and xrs side by side under one rst bar, below the charger. rfx comes up the left edge and
# rsx from the right, both from the sink array under the capacitors.
device xrf sky130_fd_pr__nfet_01v8 4.6 [expr {$reset_y + 0.155}] {w 0.42 l 1 nf 1 guard 0 topc 1 botc 0}
device xrs sky130_fd_pr__nfet_01v8 7.3 [expr {$reset_y + 0.155}] {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
rect metal1 3.0 [expr {$reset_y + 1.0}] 7.645 [expr {$reset_y + 1.23}]
rect metal1 4.5 [expr {$reset_y + 0.4}] 4.7 [expr {$reset_y + 1.1}]
rect metal1 7.155 [expr {$reset_y + 0.8}] 7.445 [expr {$reset_y + 1.1}]
tap p 3.6 [expr {$reset_y + 1.5}] 8.4 [expr {$reset_y + 1.91}]
set rst_x 3.1
via metal1 metal3 $rst_x [expr {$reset_y + 1.115}]

# sink array
# Five rows of nine: xbd in the middle of the centre row with the feed-forward units beside it,
# and the sink units in the middle five places of the rows above and below. Sources run down to
# the tap under each row and drains to a metal2 track over it. Each row's gate bar continues
# over the dummies as a rail to the nref spine at the left.
set sink_x0 3.19
set sink_y0 11.645
set sink_row_pitch 2.55
set sink_rows {
    {D D K K K K K D D}
    {D D K K K K K D D}
    {D F F F B F F F D}
    {D D K K K K K D D}
    {D D K K K K K D D}
}
set sink_name(K) xrsk
set sink_name(F) xrfk
set sink_name(B) xbd
set sink_name(D) dummy_sink
set count(K) 0
set count(F) 0
set count(D) 0
for {set row 0} {$row < 5} {incr row} {
    set pattern [lindex $sink_rows $row]
    set y [expr {$sink_y0 + $row * $sink_row_pitch}]
    set drains {}
    set active {}
    set position 0
    foreach kind $pattern {
        set x [expr {$sink_x0 + $position * 2.85}]
        set name $sink_name($kind)
        if {$kind ne "B"} { set name ${name}_[incr count($kind)] }
        device $name sky130_fd_pr__nfet_01v8 $x [expr {$y + 0.155}] {w 1 l 2 nf 1 guard 0 topc 1 botc 0}
        set source [expr {$x - 1.145}]
        set drain [expr {$x + 1.145}]
        rect metal1 [expr {$source - 0.115}] [expr {$y - 0.975}] [expr {$source + 0.115}] [expr {$y - 0.5}]
        switch $kind {
            D {
                rect metal1 [expr {$drain - 0.115}] [expr {$y - 0.975}] [expr {$drain + 0.115}] [expr {$y - 0.5}]
                if {$position < [llength $pattern] / 2} {
                    rect metal1 [expr {$x - 1.26}] [expr {$y + 0.455}] [expr {$x - 0.98}] [expr {$y + 0.89}]
                } else {
                    rect metal1 [expr {$x + 0.98}] [expr {$y + 0.455}] [expr {$x + 1.26}] [expr {$y + 0.89}]
                }
            }
            B {
                rect metal1 [expr {$x + 0.98}] [expr {$y + 0.455}] [expr {$x + 1.26}] [expr {$y + 0.89}]
                lappend active $x
            }
            default {
                via_narrow $drain $y
                lappend drains $drain
                lappend active $x
            }
        }
        incr position
    }
    rect metal1 [expr {[lindex $active 0] - 0.98}] [expr {$y + 0.66}] [expr {[lindex $active end] + 0.98}] [expr {$y + 1.26}]
    rect metal1 1.0 [expr {$y + 1.03}] [lindex $active 0] [expr {$y + 1.26}]
    set sink_drains($row) $drains
    set sink_y($row) $y
}
# via2 must keep clear of the MIM, so the taps meet the bottom plates in the column gap
set sink_right [expr {$sink_x0 + 8 * 2.85 + 1.41}]
for {set row 0} {$row <= 5} {incr row} {
    set y [expr {$sink_y0 + $row * $sink_row_pitch}]
    tap p 1.6 [expr {$y - 1.18}] $sink_right [expr {$y - 0.77}]
    if {$row > 0} { via metal1 metal3 13.3 [expr {$y - 0.975}] }
}
set nref_spine 1.15
rect metal1 1.0 [expr {$sink_y(0) + 1.03}] 1.3 [expr {$sink_y(4) + 1.26}]
rect metal1 [expr {$sink_right - 0.55}] 0 [expr {$sink_right - 0.15}] [expr {$sink_y0 + 5 * $sink_row_pitch - 0.83}]
rect metal1 1.75 0 2.15 10.7

# drain tracks: rfx on the centre row to the left edge, rsx on the other rows joined at the
# right end and carried up past the bleed chain
set rsx_x 25.69
set rfx_x 1.6
set rsx_y 44.0
foreach row {0 1 3 4} {
    wire metal2 0.26 [lindex $sink_drains($row) 0] $sink_y($row) $rsx_x $sink_y($row)
}
wire metal2 0.26 $rfx_x $sink_y(2) [lindex $sink_drains(2) end] $sink_y(2)
wire metal2 0.26 $rsx_x $sink_y(0) $rsx_x $rsx_y 7.08 $rsx_y 7.08 [expr {$reset_y - 0.9}]
rect metal1 6.965 [expr {$reset_y - 1.05}] 7.195 [expr {$reset_y - 0.4}]
via_narrow 7.08 [expr {$reset_y - 0.9}]
wire metal2 0.26 $rfx_x $sink_y(2) $rfx_x $reset_y 3.955 $reset_y
via_narrow 3.955 $reset_y

# BLEED
# Eight rows of two. The two units of a row share their middle diffusion and neighbouring rows
# share a gate bar, so only the row ends are wired, in a meander from store at the top right to
# vss at the bottom right.
set bleed_x 8.5
set bleed_y0 25.9
set bleed_pitch 0.97
set bleed_step 10.29
for {set row 0} {$row < 8} {incr row} {
    set y [expr {$bleed_y0 + (7 - $row) * $bleed_pitch}]
    set first [expr {2 * $row + 1}]
    set right [expr {$bleed_x + $bleed_step}]
    if {$row % 2 == 0} {
        set order [list xbl$first $right xbl[expr {$first + 1}] $bleed_x]
    } else {
        set order [list xbl$first $bleed_x xbl[expr {$first + 1}] $right]
    }
    foreach {name x} $order { device $name sky130_fd_pr__nfet_01v8 $x $y {w 0.42 l 10 nf 1 guard 0} }
    set bleed_row_y($row) $y
}
set bleed_left [expr {$bleed_x - 5.145}]
set bleed_right [expr {$bleed_x + $bleed_step + 5.145}]
for {set row 0} {$row < 7} {incr row} {
    set x [expr {$row % 2 == 0 ? $bleed_left : $bleed_right}]
    via_narrow $x $bleed_row_y($row)
    via_narrow $x $bleed_row_y([expr {$row + 1}])
    wire metal2 0.26 $x $bleed_row_y($row) $x $bleed_row_y([expr {$row + 1}])
}
for {set level 0} {$level <= 8} {incr level} {
    set y [expr {$bleed_y0 - 0.485 + $level * $bleed_pitch}]
    rect metal1 [expr {$bleed_x + 4.9}] [expr {$y - 0.115}] [expr {$bleed_x + 5.39}] [expr {$y + 0.115}]
    via_narrow $bleed_x $y
}
set y [expr {$sink_y(4) + 0.96}]
via_narrow $bleed_x $y
wire metal2 0.26 $bleed_x $y $bleed_x [expr {$bleed_y0 - 0.485 + 8 * $bleed_pitch}]
set bleed_tap_y [expr {$bleed_y0 + 7.83}]
tap p 3.0 [expr {$bleed_tap_y - 0.205}] 24.3 [expr {$bleed_tap_y + 0.205}]
via metal1 metal3 13.3 $bleed_tap_y
set y $bleed_row_y(7)
rect metal1 [expr {$bleed_right - 0.115}] [expr {$y - 0.21}] [expr {$bleed_right + 0.65}] [expr {$y + 0.21}]
rect metal1 [expr {$bleed_right + 0.35}] [expr {$sink_y(4) + 1.5}] [expr {$bleed_right + 0.65}] [expr {$y + 0.21}]

# STORAGE
# The bottom plates share one metal3 sheet on vss. The top plates meet on metal4 across the row
# gaps, and the two columns join in the lowest gap, clear of the bottom-plate contacts between
# them. Store drops at the left for the reset switch and the charger, and leaves on the right
# at the bleed chain's top for the pin.
set storage {{0 0 xcs1} {1 0 xcs2} {0 1 xcs3} {1 1 xcs4} {0 2 xcs5}}
foreach unit $storage {
    lassign $unit column row name
    device $name sky130_fd_pr__cap_mim_m3_1 [lindex $cap_columns $column] [lindex $cap_rows $row] {w 11 l 11} [lindex {N E} $column]
}
rect metal3 0.5 10.9 26.11 47.3
lassign $cap_columns left right
lassign $cap_rows row0 row1 row2
set gap0 [expr {($row0 + $row1) / 2.0}]
set gap1 [expr {($row1 + $row2) / 2.0}]
rect metal4 1.5 [expr {$gap0 - 0.25}] 25.0 [expr {$gap0 + 0.25}]
foreach x [list $left $right] {
    rect metal4 [expr {$x - 2.0}] [expr {$gap0 - 1.35}] [expr {$x + 2.0}] [expr {$gap0 + 1.35}]
}
rect metal4 [expr {$left - 2.0}] [expr {$gap1 - 1.35}] [expr {$left + 2.0}] [expr {$gap1 + 1.35}]

rect metal4 [expr {$store_x - 0.3}] 46.5 [expr {$store_x + 0.3}] 49.2
via metal2 metal4 $store_x $drop_y
wire metal2 0.26 $store_x $drop_y $store_x $charger_y
wire metal2 0.26 [expr {$charger(xcc_1) + 0.32}] $charger_y $store_x $charger_y
via_narrow 7.52 $reset_y
wire metal2 0.26 7.52 $reset_y $store_x $reset_y

set store_y $bleed_row_y(0)
rect metal1 [expr {$bleed_right - 0.115}] [expr {$store_y - 0.13}] 29.3 [expr {$store_y + 0.13}]
via metal1 metal4 29.3 $store_y
rect metal4 25.5 [expr {$store_y - 0.28}] 29.58 [expr {$store_y + 0.28}]
wire metal2 0.26 29.3 $store_y 29.3 40.0
pin store metal2 29.0 39.7 30.0 40.3

# GATE NODE
# One metal2 line up the left column from xrf past the charger and the mirror to xoff, with a
# branch over to xn2o above the mirror.
via_narrow $gate_x $reset_y
via_narrow $gate_x $off_y
wire metal2 0.26 $gate_x $reset_y $gate_x $off_y
wire metal2 0.26 [expr {$charger(xcd) - 0.5}] [expr {$charger_y + 0.635}] $gate_x [expr {$charger_y + 0.635}]
wire metal2 0.26 $gate_x $gate_y [expr {$mirror(xpmo) + 0.645}] $gate_y

# CONTROLS
# rst and off come down the left edge on metal3, away from store and sense.
set off_x 2.0
set off_bar [expr {$off_y + 2.1}]
via_narrow 6.525 [expr {$off_y + 0.74}] x
via_narrow 9.0 [expr {$off_y + 0.485}] x
wire metal2 0.26 6.525 [expr {$off_y + 0.74}] 6.525 $off_bar
wire metal2 0.26 9.0 [expr {$off_y + 0.485}] 9.0 $off_bar
wire metal2 0.26 $off_x $off_bar 9.0 $off_bar
via metal2 metal3 $off_x $off_bar
wire metal3 0.3 $off_x $off_bar $off_x 85.9
wire metal3 0.3 $rst_x [expr {$reset_y + 1.115}] $rst_x 85.9 3.9 85.9
foreach {net x} [list off $off_x rst 3.9] {
    via metal2 metal3 $x 85.9
    pin $net metal2 [expr {$x - 0.2}] 86.0 [expr {$x + 0.2}] 86.5
}

# BIAS LINES
set ib_x 0.6
wire metal2 0.26 $ib_x 9.7 $ib_x [expr {$bias_bottom - 0.32}] $bias_first [expr {$bias_bottom - 0.32}]
via_narrow $bias_first [expr {$bias_bottom - 0.32}] x
pin ib_pd metal2 [expr {$ib_x - 0.2}] 9.5 [expr {$ib_x + 0.2}] 10.0
set nref_y [expr {$bias_bottom - 0.9}]
wire metal2 0.26 $nref_x [expr {$bias_bottom + 0.5}] $nref_x $nref_y $nref_spine $nref_y $nref_spine [expr {$sink_y(2) + 1.145}]
via_narrow $nref_spine [expr {$sink_y(2) + 1.145}]

# SUPPLIES
# vss reaches the upper NMOS through a metal3 finger of the bottom-plate sheet, and vdd reaches
# the left column through a metal3 riser from the bias row.
set load_tap_y [expr {$load_y - 3.475}]
set vss_y [expr {$load_tap_y + 0.675}]
rect metal3 12.3 47.0 13.2 [expr {$vss_y + 0.4}]
rect metal1 12.72 $load_tap_y 12.98 [expr {$vss_y + 0.2}]
via metal1 metal3 12.85 $vss_y
via metal1 metal3 8.2 [expr {$reset_y + 1.705}]
wire metal3 0.46 8.2 [expr {$reset_y + 1.705}] 12.3 [expr {$reset_y + 1.705}]
via metal1 metal2 9.855 [expr {$off_y - 0.08}]
wire metal2 0.26 9.855 [expr {$off_y - 0.08}] 12.85 [expr {$off_y - 0.08}]
set vdd_tap_y [expr {$mirror_y + 2.055}]
rect metal1 [expr {$bias_x0 - 1.5}] [expr {$bias_top + 0.46}] [expr {$bias_x0 - 1.1}] 100
rect metal1 [expr {$bias_end + 0.9}] [expr {$bias_top + 0.46}] [expr {$bias_end + 1.3}] 100
via metal1 metal3 $store_x $vdd_tap_y
via metal1 metal3 $store_x [expr {$bias_top + 0.605}]
wire metal3 0.3 $store_x $vdd_tap_y $store_x [expr {$bias_top + 0.605}]

write_cell akips_peakdet
quit -noprompt
