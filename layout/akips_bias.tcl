source layout/akips_kit.tcl

set width 16.0
start_cell akips_bias
straps $width

# Joins to the third-metal column of a net: a via2 from a metal2 track, a via stack from a
# first-metal strip under the column, or a metal2 stub from a strip at x. Each column is drawn
# at the end between its outermost joins.
proc land {net y} {
    global col reach
    via metal2 metal3 $col($net) $y
    lappend reach($net) $y
}
proc drop {net y} {
    global col reach
    via metal1 metal3 $col($net) $y
    lappend reach($net) $y
}
proc stub {x net y} {
    global col
    via metal1 metal2 $x $y
    wire metal2 0.26 $x $y $col($net) $y
    land $net $y
}

# FLOORPLAN
# The cell is three bands. The top band holds the PMOS mirror, turned a quarter so that it
# stands as a column, beside the two start-up pull-ups and xm15, all lying along the strip. The
# NMOS array of 2/4 units fills the middle in three columns, and the bottom band holds the beta
# multiplier resistor beside a column of cascodes, which feed the pins below them.
# Third-metal columns run along the strip, one x per net:
set col(d13) 1.6
set col(ib_pre) 2.6
set col(vs) 3.8
set col(ib_buf) 3.8
set col(nr) 4.6
set col(ib_disc) 5.3
set col(vp) 6.4
set col(d11) 6.4
set col(ng) 7.1
set col(vn) 7.1
set col(ib_dac) 7.1
set col(vc) 8.6
set col(ib_pd) 8.6
set col(d14) 10.95
set col(su) 11.3
set col(d10) 11.7
set col(d12) 12.45
set col(d15) 13.2

# NMOS ARRAY
# Twelve rows of three 2/4 units. The beta multiplier (xm1 A, xm2 B) fills the upper seven
# rows about xm6 in their middle, the output mirrors the lower five about the reference xm21
# (R) with xm10 (P), xm11 (Q), xm14 (U), xm12 and xm13 in point-symmetric places. Every source
# is on the left. Rows of the multiplier are turned alternately (N, S) so that each pair of
# rows shares one gate contact strip; the gates are all on vn there.
set unit_x {3.4 8.25 13.1}
set rows {
    {33.1 N {13 Q U}}
    {35.9 N {P R D}}
    {38.7 N {P P P}}
    {41.5 N {D R P}}
    {44.3 N {U Q 12}}
    {47.1 N {B B B}}
    {49.65 S {B A B}}
    {52.15 N {B B B}}
    {54.7 S {A 6 A}}
    {57.2 N {B B B}}
    {59.75 S {B A B}}
    {62.25 N {B B B}}
}
set unit_name {A xm1 B xm2 6 xm6 P xm10 Q xm11 R xm21 U xm14 12 xm12 13 xm13 D dummy}
set unit_drain {P d10 Q d11 R ng U d14 12 d12 13 d13}
set single {xm6 xm12 xm13}
set count(dummy) 0

# second-metal tracks of a row, below, on and above the channel centre
proc track {c k} { return [expr {$c + 0.6 * ($k - 2)}] }

for {set r 0} {$r < [llength $rows]} {incr r} {
    lassign [lindex $rows $r] c orient pattern
    set side [expr {$orient eq "N" ? 1 : -1}]
    set y [expr {$c + $side * 0.155}]
    set bar [expr {$c + $side * 1.275}]
    set active {}
    for {set k 0} {$k < 3} {incr k} {
        set unit [lindex $pattern $k]
        set base [dict get $unit_name $unit]
        set name [expr {$base in $single ? $base : "${base}_[incr count($base)]"}]
        set x [lindex $unit_x $k]
        device $name sky130_fd_pr__nfet_01v8 $x $y {w 2 l 4 nf 1 guard 0 topc 1 botc 0} $orient
        set source [expr {$x - 2.145}]
        set drain [expr {$x + 2.145}]
        switch $unit {
            D {
                # dummy: gate and drain tied to the source, which goes to vss
                rect metal1 [expr {$x - 2.26}] [expr {$c + $side * 0.4}] [expr {$x - 1.9}] [expr {$c + $side * 1.39}]
                rect metal1 [expr {$x + 1.9}] [expr {$c + $side * 0.85}] [expr {$x + 2.26}] [expr {$c + $side * 1.39}]
                via metal1 metal2 $source [track $c 3]
            }
            A {
                via metal1 metal2 $source [track $c 3]
                lappend vn_drains [list $drain $c $pattern]
                lappend active $x
            }
            B {
                via metal1 metal2 $source [track $c 1]
                via metal1 metal2 $drain [track $c 2]
                lappend active $x
            }
            6 {
                via metal1 metal2 $source [track $c 3]
                stub $drain su [track $c 2]
                lappend active $x
            }
            default {
                via metal1 metal2 $source [track $c 3]
                lappend out_drains [list $unit $drain $c]
                lappend active $x
            }
        }
    }
    rect metal1 [expr {[lindex $active 0] - 1.98}] [expr {$bar - 0.115}] [expr {[lindex $active end] + 1.98}] [expr {$bar + 0.115}]
    set row_bar($r) $bar
    set row_c($r) $c
    set row_pattern($r) $pattern
}

# left tap column on vss, and the vss track of every row that has a vss source
set array_bottom [expr {[lindex $rows 0 0] - 1.0}]
tap p 0.3 [expr {$array_bottom - 0.2}] 0.71 66.8
rect metal1 0.36 0 0.65 66.66
for {set r 0} {$r < 12} {incr r} {
    set c $row_c($r)
    set pattern $row_pattern($r)
    set last -1
    for {set k 0} {$k < 3} {incr k} {
        if {[lindex $pattern $k] in {A 6 D P Q R U 12 13}} { set last $k }
    }
    if {$last >= 0} {
        via metal1 metal2 0.505 [track $c 3]
        wire metal2 0.26 0.505 [track $c 3] [expr {[lindex $unit_x $last] - 2.145}] [track $c 3]
    }
}

# Beta multiplier rows: vs on the lower track, vp on the middle one, gates on vn
for {set r 5} {$r < 12} {incr r} {
    set c $row_c($r)
    if {"B" ni $row_pattern($r)} { continue }
    set xs {}
    set xd {}
    for {set k 0} {$k < 3} {incr k} {
        if {[lindex $row_pattern($r) $k] eq "B"} {
            lappend xs [expr {[lindex $unit_x $k] - 2.145}]
            lappend xd [expr {[lindex $unit_x $k] + 2.145}]
        }
    }
    wire metal2 0.26 [lindex $xs 0] [track $c 1] [lindex $xs end] [track $c 1]
    land vs [track $c 1]
    wire metal2 0.26 [lindex $xd 0] [track $c 2] [lindex $xd end] [track $c 2]
    land vp [track $c 2]
}
foreach r {5 7 9 11} { drop vn $row_bar($r) }
# the bar of rows 7 and 8 and the vn track of row 8 are close: one pad covers both vias
rect metal3 [expr {$col(vn) - 0.23}] $row_bar(7) [expr {$col(vn) + 0.23}] [track $row_c(8) 1]
# xm1 drains: on the lower track in the row without xm2, else on the free upper track
foreach item $vn_drains {
    lassign $item x c pattern
    stub $x vn [track $c [expr {"B" in $pattern ? 3 : 1}]]
}

# Output mirror rows: drains to their columns, d10 and d14 gathered on the middle tracks
foreach item $out_drains {
    lassign $item unit x c
    set net [dict get $unit_drain $unit]
    stub $x $net [track $c [expr {$net in {d10 d14} ? 2 : 1}]]
}
for {set r 0} {$r < 5} {incr r} {
    if {[lindex $row_pattern($r) 0] eq "D"} {
        stub [expr {[lindex $unit_x 1] - 1.6}] nr $row_bar($r)
    } else {
        drop nr $row_bar($r)
    }
}

# PMOS MIRROR
# A column under the vdd strap, one device above the next with their diffusions flush on the
# right, so that the gates meet on one first-metal bar and every source reaches the vdd spine on
# the left. xm3 and xm4 stand together between dummies.
set pmos_right 9.0
set pmos_top 84.45
set pmos_column {{dummy_p_1 8} {xm3 8} {xm4 8} {xm8 4} {xm9 1} {dummy_p_2 1}}
set k 0
foreach entry $pmos_column {
    lassign $entry name w
    set c [expr {$pmos_top - 1.29 - 2.85 * $k}]
    set left [expr {$pmos_right - $w}]
    device $name sky130_fd_pr__pfet_01v8_lvt [expr {$pmos_right - $w / 2.0 + 0.095}] $c [list w $w l 2 nf 1 guard 0 topc 1 botc 0] R
    rect metal1 0.31 [expr {$c + 1.03}] [expr {$left + 0.1}] [expr {$c + 1.26}]
    set pmos_c($name) $c
    switch -glob $name {
        dummy* {
            rect metal1 0.31 [expr {$c - 1.26}] [expr {$left + 0.1}] [expr {$c - 1.03}]
            rect metal1 [expr {$pmos_right - 0.1}] [expr {$c - 1.26}] [expr {$pmos_right + 0.435}] [expr {$c + 1.26}]
        }
        xm4 { rect metal1 [expr {$pmos_right - 0.1}] [expr {$c - 1.26}] [expr {$pmos_right + 0.435}] [expr {$c - 0.9}] }
    }
    incr k
}
set gate_bar [expr {$pmos_right + 0.32}]
rect metal1 [expr {$gate_bar - 0.115}] [expr {$pmos_c(xm9) - 0.98}] [expr {$gate_bar + 0.115}] [expr {$pmos_c(xm3) + 0.98}]
set drain_y(xm3) [expr {$pmos_c(xm3) - 1.145}]
set drain_y(xm4) [expr {$pmos_c(xm4) - 1.145}]
set drain_y(xm8) [expr {$pmos_c(xm8) - 1.145}]
set drain_y(xm9) [expr {$pmos_c(xm9) - 1.145}]
drop vn $drain_y(xm3)
stub $gate_bar vp $drain_y(xm4)
drop vc $drain_y(xm9)

# vdd: a spine on the left, the well tap along the top and two risers to the strap
set well_tap [expr {$pmos_top + 0.27}]
tap n 0.5 $well_tap 11.7 [expr {$well_tap + 0.41}]
tap n 0.25 [expr {$pmos_c(dummy_p_2) - 1.26}] 0.66 $well_tap
rect li 0.29 [expr {$well_tap - 0.2}] 0.62 [expr {$well_tap + 0.3}]
rect metal1 0.9 [expr {$pmos_top - 0.3}] 1.5 [expr {$well_tap + 0.3}]
foreach x {0.5 11.1} { rect metal1 $x [expr {$well_tap + 0.1}] [expr {$x + 0.4}] 100 }
rect nwell 0.0 [expr {$pmos_c(dummy_p_2) - 1.5}] 12.1 [expr {$well_tap + 0.6}]

# START-UP
# The two pull-ups lie along the strip beside the mirror, in its well, joined at the foot on
# second metal; their gates go to the vss line across the band.
set pull_c [expr {$pmos_top - 10.29}]
device xm5a sky130_fd_pr__pfet_01v8 10.205 $pull_c {w 0.42 l 20 nf 1 guard 0 topc 1 botc 0} R
device xm5b sky130_fd_pr__pfet_01v8 11.455 $pull_c {w 0.42 l 20 nf 1 guard 0 topc 1 botc 0} R
rect nwell 9.6 [expr {$pull_c - 10.47}] 12.1 [expr {$pmos_c(dummy_p_2) - 1.5}]
rect metal1 9.95 [expr {$pull_c + 10.0}] 10.28 [expr {$well_tap + 0.2}]
foreach x {10.11 11.36} { via metal1 metal2 $x [expr {$pull_c - 10.145}] }
wire metal2 0.26 10.11 [expr {$pull_c - 10.145}] 11.36 [expr {$pull_c - 10.145}]
drop su [expr {$pull_c + 10.145}]

# xm7 below the mirror, out of the well
set xm7_c 65.0
device xm7 sky130_fd_pr__nfet_01v8 3.0 $xm7_c {w 0.42 l 1 nf 1 guard 0 topc 1 botc 0} R
stub 2.845 vp [expr {$xm7_c + 0.645}]
stub 2.845 vn [expr {$xm7_c - 0.645}]
stub 3.33 su $xm7_c

# xm15 beside the pull-ups, drain at the foot
set xm15_x 13.1
device xm15 sky130_fd_pr__nfet_01v8 $xm15_x $pull_c {w 1 l 20 nf 1 guard 0 topc 1 botc 0} R
drop d15 [expr {$pull_c - 10.145}]
tap p 14.2 [expr {$pull_c - 10.2}] 14.61 [expr {$pull_c + 10.2}]
rect metal1 12.5 [expr {$pull_c + 10.0}] 13.4 [expr {$pull_c + 10.6}]
rect metal1 12.5 [expr {$pull_c + 10.4}] 14.55 [expr {$pull_c + 10.6}]
rect metal1 14.26 [expr {$pull_c + 9.9}] 14.55 [expr {$pull_c + 10.6}]

# nr from xm8 to the column and on to the gate of xm15
stub [expr {$pmos_right - 3.7}] nr $drain_y(xm8)
wire metal2 0.26 $col(nr) $drain_y(xm8) 13.72 $drain_y(xm8)
via metal1 metal2 13.72 $drain_y(xm8)

# vss across the band: the left tap column, the pull-up gates and the tap of xm15
set vss_y 66.6
via metal1 metal2 0.505 $vss_y
wire metal2 0.26 0.505 $vss_y 14.405 $vss_y
foreach x {10.64 11.89 14.405} { via metal1 metal2 $x $vss_y }

# BETA MULTIPLIER RESISTOR
# Five segments of 16.6 um in series (83 um), joined on first metal at alternate ends; vs is
# the top of the first and vss the foot of the last.
set res_x 5.3
set res_y 20.48
device xr1 sky130_fd_pr__res_high_po_1p41 $res_x $res_y {l 16.6 nx 5 snake 0 guard 0}
for {set k 0} {$k < 4} {incr k} {
    set x1 [expr {$res_x + ($k - 2) * 1.89 - 0.655}]
    set x2 [expr {$x1 + 1.89 + 1.31}]
    if {$k % 2 == 0} {
        rect metal1 $x1 [expr {$res_y - 10.35}] $x2 [expr {$res_y - 9.88}]
    } else {
        rect metal1 $x1 [expr {$res_y + 9.88}] $x2 [expr {$res_y + 10.35}]
    }
}
stub [expr {$res_x - 3.78}] vs [expr {$res_y + 9.5}]
rect metal1 [expr {$res_x + 3.63}] 0 [expr {$res_x + 3.93}] [expr {$res_y - 10.2}]

# CASCODES
# One column beside the resistor, each device lying along the strip with its gate contacts on
# the right, where a first-metal bar carries vc. Every source strip meets its mirror's column
# from the array above and every drain strip the column of its output pin below.
set cascode_right 12.8
set cascodes {
    {xm35 0.42 1 10.89 {d15 ib_fb}}
    {xm33 2 1 12.74 {d13 ib_pd}}
    {xm32 2 1 14.59 {d12 ib_dac}}
    {xm31 2 2 17.085 {d11 ib_disc}}
    {xm34 2 2 20.225 {d14 ib_buf}}
    {xm30 2 5 25.3 {d10 ib_pre}}
    {xm20 2 2 30.375 {ng nr}}
}
foreach entry $cascodes {
    lassign $entry name w nf c nets
    lassign $nets source drain
    device $name sky130_fd_pr__nfet_01v8 [expr {$cascode_right - $w / 2.0 + 0.155}] $c [list w $w l 1 nf $nf guard 0 topc 1 botc 0] R
    # strips from the top down: source, drain, source, ...
    for {set k 0} {$k <= $nf} {incr k} {
        set y [expr {$c + ($nf / 2.0 - $k) * 1.29}]
        set net [expr {$k % 2 == 0 ? $source : $drain}]
        if {$net eq "ib_fb"} {
            set fb_y $y
        } elseif {$w < 1} {
            stub [expr {$cascode_right - 0.21}] $net $y
        } elseif {$col($net) > $cascode_right - 2.0} {
            drop $net $y
        } else {
            stub [expr {$cascode_right - 1.85}] $net $y
        }
    }
}
# ib_fb leaves the foot of xm35 straight down to its pin
via metal1 metal2 [expr {$cascode_right - 0.21}] $fb_y
wire metal2 0.26 [expr {$cascode_right - 0.21}] $fb_y [expr {$cascode_right - 0.21}] 9.7
pin ib_fb metal2 [expr {$cascode_right - 0.41}] 9.5 [expr {$cascode_right - 0.01}] 10.0
set gate_x [expr {$cascode_right + 0.275}]
rect metal1 [expr {$gate_x - 0.115}] 10.2 [expr {$gate_x + 0.115}] 31.7
tap p 13.5 10.1 13.91 31.8
rect metal1 13.56 0 13.85 10.3

# CASCODE BIAS
# xm22 stands beside the cascodes, source to their tap and gate on the vc line across the top.
set xm22_c 26.2
device xm22 sky130_fd_pr__nfet_01v8 14.65 $xm22_c {w 0.5 l 10 nf 1 guard 0 topc 1 botc 0} R
rect metal1 13.6 [expr {$xm22_c - 5.26}] 14.5 [expr {$xm22_c - 5.03}]
rect metal1 14.4 [expr {$xm22_c + 5.03}] 15.135 [expr {$xm22_c + 5.26}]
rect metal1 14.905 [expr {$xm22_c + 4.8}] 15.135 [expr {$xm22_c + 5.26}]
set vc_y 30.9
wire metal2 0.26 $col(vc) $vc_y 15.02 $vc_y
land vc $vc_y
foreach x [list $gate_x 15.02] { via metal1 metal2 $x $vc_y }

# OUTPUTS
# Each output column comes down to a via onto its metal2 pin at the quiet band edge.
foreach net {ib_pre ib_buf ib_disc ib_dac ib_pd} {
    set x $col($net)
    land $net 10.35
    wire metal2 0.4 $x 9.7 $x 10.35
    pin $net metal2 [expr {$x - 0.2}] 9.5 [expr {$x + 0.2}] 10.0
}

# THIRD-METAL COLUMNS
foreach net [lsort [array names reach]] {
    set ys [lsort -real $reach($net)]
    wire metal3 0.3 $col($net) [lindex $ys 0] $col($net) [lindex $ys end]
}

write_cell akips_bias
quit -noprompt
