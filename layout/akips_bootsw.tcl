source layout/akips_kit.tcl

set width 36.0
start_cell akips_bootsw
straps $width

# A MOS with gate contacts at both ends and its own tap ring, which is its body contact. Terminal
# places follow from the size: diffusion strips l/2 + 0.145 either side of the centre, gate contacts
# w/2 + 0.275 above and below, and the ring's metal pads, where asked for, l/2 + 0.715 either side.
proc mos {name kit x y w l {extra {}}} {
    device $name sky130_fd_pr__$kit $x $y [list w $w l $l nf 1 topc 1 botc 1 guard 1 full_metal 1 {*}$extra]
}
proc left {x l} { expr {$x - $l / 2.0 - 0.145} }
proc right {x l} { expr {$x + $l / 2.0 + 0.145} }
proc top {y w} { expr {$y + $w / 2.0 + 0.275} }
proc bottom {y w} { expr {$y - $w / 2.0 - 0.275} }
proc ring_left {x l} { expr {$x - $l / 2.0 - 0.715} }
proc ring_right {x l} { expr {$x + $l / 2.0 + 0.715} }
set rings {viagl 1 viagr 1}
set p_row 66.5
set n_row 60.5

# DEEP N-WELL
# One deep n-well holds a p-well for each body net: a for the switch and its dummy in the lower row,
# and trkc, bot, zx and gx in the upper row. N-well strips part the p-wells and join the ring.
set dnw {4.0 30.5 32.0 51.5}
lassign $dnw dx1 dy1 dx2 dy2
box [i $dx1] [i $dy1] [i $dx2] [i $dy2]
sky130::deep_nwell_draw
rect nwell $dx1 43.0 $dx2 44.3
foreach x {9.0 16.2 21.0} { rect nwell $x 44.3 [expr {$x + 1.3}] $dy2 }

# Ring tap on metal1 on all four sides, and to vdd on the right
set tx1 [expr {$dx1 - 0.03}]; set ty1 [expr {$dy1 - 0.03}]
set tx2 [expr {$dx2 + 0.03}]; set ty2 [expr {$dy2 + 0.03}]
foreach {x1 y1 x2 y2} [list $tx1 $ty1 $tx1 $ty2  $tx2 $ty1 $tx2 $ty2  $tx1 $ty1 $tx2 $ty1  $tx1 $ty2 $tx2 $ty2] {
    wire li 0.33 $x1 $y1 $x2 $y2
    wire metal1 0.32 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list $tx1 [expr {$ty1 + 0.5}] $tx1 [expr {$ty2 - 0.5}]  $tx2 [expr {$ty1 + 0.5}] $tx2 [expr {$ty2 - 0.5}] \
                           [expr {$tx1 + 0.5}] $ty1 [expr {$tx2 - 0.5}] $ty1  [expr {$tx1 + 0.5}] $ty2 [expr {$tx2 - 0.5}] $ty2] {
    wire mcon 0.17 $x1 $y1 $x2 $y2
}

# Substrate guard ring on vss, 2 um outside the n-well ring
set guard {1.1 27.6 34.9 54.4}
lassign $guard gx1 gy1 gx2 gy2
set gx1c [expr {$gx1 + 0.25}]; set gx2c [expr {$gx2 - 0.25}]
set gy1c [expr {$gy1 + 0.25}]; set gy2c [expr {$gy2 - 0.25}]
substrate_ring $gx1c $gy1c $gx2c $gy2c

# SWITCH AND DUMMY
# Side by side in one orientation at the height of a and b, each with a diffusion of its own, so
# that b's junction is extracted once on each device.
set sw {14.0 40.0 2 0.15}
set dm {17.0 40.0 2.5 0.15}
mos xsw nfet_01v8 {*}$sw $rings
mos xdm nfet_01v8 {*}$dm $rings
lassign $sw swx swy sww swl
lassign $dm dmx dmy dmw dml

# a: left edge to the switch's source and the two rings, which are the p-well's taps
set a_ring [ring_left $swx $swl]
wire metal2 0.3 0.15 40.0 $a_ring 40.0
via metal1 metal2 $a_ring 40.0
wire metal1 0.29 $a_ring 40.0 [left $swx $swl] 40.0
wire metal2 0.26 $a_ring 40.0 $a_ring 39.2 [ring_left $dmx $dml] 39.2 [ring_left $dmx $dml] 40.0
via metal1 metal2 [ring_left $dmx $dml] 40.0
pin a metal2 0 39.7 1.0 40.3

# b: the switch's drain and both dummy diffusions, out on the right edge
set b_y 40.7
via metal1 metal2 [right $swx $swl] $b_y
via metal1 metal2 [left $dmx $dml] $b_y
via metal1 metal2 [right $dmx $dml] $b_y
wire metal2 0.3 [right $swx $swl] $b_y 35.2 $b_y 35.2 40.0 [expr {$width - 0.15}] 40.0
pin b metal2 [expr {$width - 1.0}] 39.7 $width 40.3

# UPPER ROW
# The protection devices and the clamp, each in its own p-well, tapped through its ring.
set row 47.4
set cl   [list 7.0 $row 0.84 0.15]
set m5   [list 12.0 $row 1 0.15]
set m6   [list 14.6 $row 0.84 0.15]
set m6p  [list 19.25 $row 0.84 0.15]
set m7p  [list 24.5 $row 2 0.15]
mos xcl nfet_01v8_lvt {*}$cl $rings
mos xm5 nfet_01v8 {*}$m5 $rings
mos xm6 nfet_01v8 {*}$m6 $rings
mos xm6p nfet_01v8 {*}$m6p $rings
mos xm7p nfet_01v8 {*}$m7p $rings

# Each source that is also the body joins its ring pad on metal1
proc source_to_ring {device side} {
    lassign $device x y w l
    if {$side eq "right"} {
        wire metal1 0.29 [right $x $l] $y [ring_right $x $l] $y
    } else {
        wire metal1 0.29 [left $x $l] $y [ring_left $x $l] $y
    }
}
source_to_ring $cl right
source_to_ring $m5 left
source_to_ring $m6 right
source_to_ring $m6p right
source_to_ring $m7p right

# bot: xm5's ring to xm6's ring, which share the p-well
wire metal1 0.29 [ring_right 12.0 0.15] $row [ring_left 14.6 0.15] $row

# a: up to xm5's source
wire metal2 0.26 [right 12.0 0.15] 40.0 [right 12.0 0.15] $row
via metal1 metal2 [right 12.0 0.15] $row

# BOOSTED GATE
# Straight up from the switch on metal1, across on metal3 to xm5 and xm7p, and on up to the
# bootstrap on metal2 from xm7p's drain.
set gate_y 45.7
wire metal1 0.23 $swx [top $swy $sww] $swx $gate_y
via metal1 metal3 $swx $gate_y
wire metal3 0.4 12.0 $gate_y 24.28 $gate_y
wire metal3 0.4 12.0 $gate_y 12.0 49.0
via metal3 metal1 12.0 49.0
wire metal1 0.23 12.0 49.0 12.0 [top $row 1]
wire metal3 0.4 24.28 $gate_y 24.28 48.0
via metal1 metal3 24.28 48.0

# vddl: the gates of the clamp and of both protection devices, on metal3 below the row
set vddl_y 44.9
foreach device [list $cl $m6p $m7p] {
    lassign $device x y w l
    wire metal1 0.23 $x [bottom $y $w] $x $vddl_y
    via metal1 metal3 $x $vddl_y
}
wire metal3 0.4 7.0 $vddl_y 30.0 $vddl_y

# zx: xm6's drain to xm6p's ring on metal3
via metal1 metal3 [left 14.6 0.15] $row
wire metal3 0.4 [left 14.6 0.15] $row [ring_right 19.25 0.15] $row
via metal3 metal1 [ring_right 19.25 0.15] $row

# Unused gate and ring pads are grown to the metal1 minimum area
proc pad {x y side} {
    switch $side {
        up { rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.205}] }
        down { rect metal1 [expr {$x - 0.145}] [expr {$y - 0.205}] [expr {$x + 0.145}] [expr {$y + 0.115}] }
        ring { rect metal1 [expr {$x - 0.115}] [expr {$y - 0.185}] [expr {$x + 0.115}] [expr {$y + 0.185}] }
    }
}
pad $swx [bottom $swy $sww] down
pad $dmx [bottom $dmy $dmw] down
pad [ring_right $swx $swl] $swy ring
pad [ring_right $dmx $dml] $dmy ring
foreach device [list $cl $m6 $m6p $m7p] {
    lassign $device x y w l
    pad $x [top $y $w] up
}
pad 12.0 [bottom $row 1] down
pad 14.6 [bottom $row 0.84] down
pad [ring_left 7.0 0.15] $row ring
pad [ring_left 19.25 0.15] $row ring
pad [ring_left 24.5 0.15] $row ring

# DNW EXITS
# Nets leave the deep n-well upwards on metal2, over the rings, to the logic and the bootstrap.
set exit_y 58.4
wire metal2 0.26 [left 7.0 0.15] $row [left 7.0 0.15] 56.6
via metal1 metal2 [left 7.0 0.15] $row
wire metal2 0.26 [right 7.0 0.15] $row [right 7.0 0.15] 55.0 7.7 55.0
via metal1 metal2 [right 7.0 0.15] $row
wire metal1 0.23 $dmx [top $dmy $dmw] $dmx 42.4
via metal1 metal2 $dmx 42.4
wire metal2 0.26 $dmx 42.4 $dmx 59.3
wire metal1 0.23 14.6 [top $row 0.84] 14.6 49.5
via metal1 metal2 14.6 49.5
wire metal2 0.26 14.6 49.5 14.6 56.0 15.9 56.0 15.9 68.2 [right 9.295 0.15] 68.2 [right 9.295 0.15] $p_row
via metal1 metal2 [ring_left 12.0 0.15] $row
wire metal2 0.26 [ring_left 12.0 0.15] $row [ring_left 12.0 0.15] 55.5
via metal1 metal2 [left 19.25 0.15] $row
wire metal2 0.26 [left 19.25 0.15] $row [left 19.25 0.15] 60.3 21.58 60.3
wire metal2 0.26 24.28 48.0 24.28 63.6 23.16 63.6
via metal1 metal2 [ring_right 24.5 0.15] $row
wire metal2 0.26 [ring_right 24.5 0.15] $row [ring_right 24.5 0.15] 63.0
via metal3 metal2 30.0 $vddl_y
wire metal2 0.3 30.0 $vddl_y 30.0 $exit_y
via metal2 metal3 30.0 $exit_y
wire metal3 0.4 30.0 $exit_y 16.5 $exit_y
via metal3 metal2 16.5 $exit_y
wire metal2 0.26 16.5 $exit_y 16.5 82.5 14.3 82.5

# LOGIC
# Inverters as pfet over nfet, rings shared along each row so that one contact ties each row's
# wells, every source joined to its ring.
set logic {
    {xkp pfet_01v8 2.2   0.42 1    {}}
    {xip pfet_01v8 4.205 0.84 0.15 {xin 0.42}}
    {xdp pfet_01v8 5.96  0.42 0.5  {xdn 0.42}}
    {xbp pfet_01v8 7.715 0.42 0.15 {xbn 0.42}}
    {xtp pfet_01v8 9.295 1.68 0.15 {xtn 0.84}}
}
foreach entry $logic {
    lassign $entry name kit x w l partner
    mos $name $kit $x $p_row $w $l $rings
    source_to_ring [list $x $p_row $w $l] left
    if {$partner ne ""} {
        lassign $partner nname nw
        mos $nname nfet_01v8 $x $n_row $nw $l $rings
        source_to_ring [list $x $n_row $nw $l] left
        wire metal1 0.23 $x [bottom $p_row $w] $x [top $n_row $nw]
        via metal1 metal2 [right $x $l] $p_row
        via metal1 metal2 [right $x $l] $n_row
        wire metal2 0.26 [right $x $l] $p_row [right $x $l] $n_row
        pad $x [top $p_row $w] up
        pad $x [bottom $n_row $nw] down
    }
}
set m8 [list 10.875 $n_row 2 0.15]
set m1 [list 12.455 $n_row 4 0.15]
mos xm8 nfet_01v8 {*}$m8 $rings
mos xm1 nfet_01v8 {*}$m1 $rings
source_to_ring $m8 right
source_to_ring $m1 left

# Logic ring contacts: the pfet row's to vddl, the nfet row's to the vss rail
wire metal1 0.23 [ring_left 2.2 1] $p_row [ring_left 2.2 1] 70.5
via metal1 metal3 [ring_left 2.2 1] 70.5
wire metal3 0.4 [ring_left 2.2 1] 70.5 15.9 70.5
via metal3 metal2 15.9 70.5
wire metal2 0.26 15.9 70.5 16.5 70.5
wire metal1 0.29 0.35 $n_row [ring_left 4.205 0.15] $n_row
pad [ring_right 9.295 0.15] $p_row ring
pad [ring_right 12.455 0.15] $n_row ring
pad [ring_left 10.875 0.15] $n_row ring

# trkc: clamp to the keeper's drain and the first inverter's gates
via metal2 metal3 7.7 55.0
wire metal3 0.4 7.7 55.0 [right 2.2 1] 55.0
via metal3 metal2 [right 2.2 1] 55.0
wire metal2 0.26 [right 2.2 1] 55.0 [right 2.2 1] $p_row
via metal1 metal2 [right 2.2 1] $p_row
via metal1 metal2 [right 2.2 1] 62.6
wire metal1 0.23 [right 2.2 1] 62.6 4.205 62.6

# trkb: to the keeper from above, and on metal3 below the nfet row to the delay and trkbb
# inverters, xm8 and the dummy
set trkb_y 59.3
wire metal2 0.26 [right 4.205 0.15] $trkb_y [right 4.205 0.15] 67.4 2.2 67.4 2.2 67.03
via metal1 metal2 2.2 67.03
via metal2 metal3 [right 4.205 0.15] $trkb_y
wire metal3 0.4 [right 4.205 0.15] $trkb_y $dmx $trkb_y
foreach device {{5.96 0.42} {9.295 0.84}} {
    lassign $device x w
    via metal3 metal1 $x $trkb_y
    wire metal1 0.23 $x $trkb_y $x [bottom $n_row $w]
}
via metal3 metal1 11.3 58.9
wire metal1 0.29 11.3 58.9 11.3 59.0 10.875 59.0 10.875 59.1
via metal3 metal2 $dmx $trkb_y
pad 10.875 [top $n_row 2] up
pad 2.2 [bottom $p_row 0.42] down

# trkd: to the bdis inverter's gates and up to its delay capacitor
via metal1 metal2 [right 5.96 0.5] 63.0
wire metal1 0.23 [right 5.96 0.5] 63.0 7.715 63.0
wire metal2 0.26 [right 5.96 0.5] $p_row [right 5.96 0.5] 69.0 12.57 69.0 12.57 71.6
via metal2 metal4 12.57 71.6

# bdis: to the bottom plate's pull-down
via metal2 metal3 [right 7.715 0.15] 63.4
wire metal3 0.4 [right 7.715 0.15] 63.4 12.455 63.4
via metal3 metal1 12.455 63.4
wire metal1 0.23 12.455 63.4 12.455 [top $n_row 4]
pad 12.455 [bottom $n_row 4] down


# gx: xm8's drain to the protection device and its capacitor
via metal1 metal2 [left 10.875 0.15] 61.0
wire metal2 0.26 [left 10.875 0.15] 61.0 [left 10.875 0.15] 57.4
via metal2 metal3 [left 10.875 0.15] 57.4
wire metal3 0.4 [left 10.875 0.15] 57.4 [ring_right 24.5 0.15] 57.4
via metal3 metal2 [ring_right 24.5 0.15] 57.4
via metal2 metal4 [ring_right 24.5 0.15] 63.0
device xcgx sky130_fd_pr__cap_mim_m3_1 29.0 63.0 {w 2 l 2}
wire metal4 0.5 [ring_right 24.5 0.15] 63.0 27.8 63.0
via metal2 metal3 30.6 63.0
wire metal2 0.26 30.6 63.0 30.6 [expr {$gy2 - 0.25}]
via metal1 metal2 30.6 [expr {$gy2 - 0.25}]

# bot: up from the deep n-well to xm1's drain and the bottom plate
via metal2 metal3 [ring_left 12.0 0.15] 55.5
wire metal3 0.4 [ring_left 12.0 0.15] 55.5 34.4 55.5
via metal3 metal2 [right 12.455 0.15] 55.5
wire metal2 0.26 [right 12.455 0.15] 55.5 [right 12.455 0.15] 59.0
via metal1 metal2 [right 12.455 0.15] 59.0
via metal3 metal2 34.4 55.5
wire metal2 0.26 34.4 55.5 34.4 69.5
via metal2 metal3 34.4 69.5

# BOOTSTRAP
# The top-plate devices share an n-well on top, outside the deep n-well.
set t_row 62.0
set m9 [list 20.0 $t_row 0.42 0.15]
set m3 [list 21.58 $t_row 0.5 0.15]
set m2 [list 23.16 $t_row 1 0.15]
mos xm9 pfet_01v8 {*}$m9 $rings
mos xm3 pfet_01v8 {*}$m3 $rings
mos xm2 pfet_01v8 {*}$m2 $rings
source_to_ring $m9 left
source_to_ring $m3 left
source_to_ring $m2 right
device xcb sky130_fd_pr__cap_mim_m3_1 26.5 77.0 {w 16 l 16}

# z: xm6p's drain to xm9's drain and xm3's gate
wire metal2 0.26 [right 20.0 0.15] 60.3 [right 20.0 0.15] $t_row
via metal1 metal2 [right 20.0 0.15] $t_row
via metal1 metal2 21.58 60.3
wire metal1 0.23 21.58 60.3 21.58 [bottom $t_row 0.5]

# gate: to xm9's and xm2's gates and xm3's drain
set gate_top 59.7
via metal2 metal3 24.28 $gate_top
wire metal3 0.4 24.28 $gate_top 20.0 $gate_top
via metal3 metal1 20.0 $gate_top
wire metal1 0.23 20.0 $gate_top 20.0 [bottom $t_row 0.42]
via metal1 metal3 [right 21.58 0.15] $t_row
wire metal3 0.4 [right 21.58 0.15] $t_row [right 21.58 0.15] $gate_top
via metal1 metal2 23.16 63.6
wire metal1 0.23 23.16 63.6 23.16 [top $t_row 1]
foreach device [list $m9 $m3] { lassign $device x y w l; pad $x [top $y $w] up }
pad 23.16 [bottom $t_row 1] down
pad [ring_left 23.16 0.15] $t_row ring

# vddl at xm2's source
via metal1 metal2 [left 23.16 0.15] $t_row
wire metal2 0.26 [left 23.16 0.15] $t_row [left 23.16 0.15] $exit_y
via metal2 metal3 [left 23.16 0.15] $exit_y

# top: the shared ring up to the bootstrap's top plate
wire metal1 0.23 [ring_right 23.16 0.15] $t_row [ring_right 23.16 0.15] 66.9
via metal1 metal4 [ring_right 23.16 0.15] 66.9
wire metal4 0.5 [ring_right 23.16 0.15] 66.9 [ring_right 23.16 0.15] 70.0

# INPUT FILTER
# Each resistor sits over an n-well on its far end, tapped 1.4 um beside that end, clear of the
# widened resistor implant.
proc resistor {name x y} {
    device $name sky130_fd_pr__res_high_po_0p35 $x $y {w 0.35 l 8.75 guard 0}
}
proc resistor_well {x y tap_y} {
    rect nwell [expr {$x - 0.675}] [expr {$y - 6.955}] [expr {$x + 1.95}] [expr {$y + 6.955}]
    set tx [expr {$x + 1.4}]
    rect nsubdiff [expr {$tx - 0.25}] [expr {$tap_y - 0.25}] [expr {$tx + 0.25}] [expr {$tap_y + 0.25}]
    rect nsubdiffcont [expr {$tx - 0.085}] [expr {$tap_y - 0.085}] [expr {$tx + 0.085}] [expr {$tap_y + 0.085}]
    rect li [expr {$tx - 0.165}] [expr {$tap_y - 0.165}] [expr {$tx + 0.165}] [expr {$tap_y + 0.165}]
    via li metal1 $tx $tap_y
}
set r_y 79.5
set r_top [expr {$r_y + 5.37}]
set r_bottom [expr {$r_y - 5.37}]
resistor xrin1 2.5 $r_y
resistor xrin2 6.5 $r_y
resistor_well 2.5 $r_y $r_bottom
resistor_well 6.5 $r_y $r_top
wire metal1 0.25 2.5 $r_bottom 6.5 $r_bottom
via metal1 metal2 2.5 $r_top
wire metal2 0.4 2.5 $r_top 2.5 86.5
pin trk metal2 2.3 86.0 2.7 86.5

# trki: the clamp up on metal4 to the filter capacitor and the second resistor
via metal2 metal4 [left 7.0 0.15] 56.6
wire metal4 0.5 [left 7.0 0.15] 56.6 8.9 56.6 8.9 $r_top 6.5 $r_top
via metal4 metal1 6.5 $r_top
wire metal1 0.25 6.5 $r_top 7.9 $r_top
device xcin sky130_fd_pr__cap_mim_m3_1 12.0 82.5 {w 3.2 l 3.2}
wire metal4 0.5 8.9 82.5 11.27 82.5
via metal2 metal3 14.3 82.5
device xcdl sky130_fd_pr__cap_mim_m3_1 13.2 75.6 {w 4.5 l 4.5}
wire metal4 0.5 12.57 71.6 12.57 75.6
via metal2 metal3 15.35 75.6
wire metal2 0.26 15.35 75.6 15.35 72.5 0.35 72.5
via metal1 metal2 0.35 72.5

# INNER SUPPLY
# The load's four devices stack with shared rings under the reservoir capacitor, whose bottom plate
# is vdd; the diode stands beside it.
set loads {{xld4 12.0 vss ld3} {xld3 14.83 ld2 ld3} {xld2 17.66 ld2 ld1} {xld1 20.49 vddl ld1}}
foreach entry $loads {
    lassign $entry name y
    mos $name nfet_01v8 7.5 $y 1.26 10 $rings
    pad [ring_right 7.5 10] $y ring
}
wire metal1 0.29 [left 7.5 10] 12.0 [ring_left 7.5 10] 12.0 0.35 12.0
pad [ring_left 7.5 10] 14.83 ring
pad [ring_left 7.5 10] 17.66 ring
pad [ring_left 7.5 10] 20.49 ring
foreach {side y1 y2} {right 12.0 14.83 left 14.83 17.66 right 17.66 20.49} {
    set x [$side 7.5 10]
    via metal1 metal2 $x $y1
    via metal1 metal2 $x $y2
    wire metal2 0.26 $x $y1 $x $y2
}
wire metal1 0.23 7.5 [bottom 12.0 1.26] 7.5 22.5
wire metal1 0.29 [left 7.5 10] 20.49 7.5 20.49
via metal1 metal2 7.5 22.5
wire metal2 0.26 7.5 22.5 25.72 22.5 25.72 19.5

device xdl sky130_fd_pr__pfet_01v8_lvt 27.0 18.0 {w 6 l 0.35 nf 6 topc 1 botc 1 guard 1 full_metal 1 viagr 1}
foreach k {-3 -1 1 3} { via metal1 metal2 [expr {27.0 + 0.64 * $k}] 16.5 }
foreach k {-2 0 2} { via metal1 metal2 [expr {27.0 + 0.64 * $k}] 19.5 }
wire metal2 0.26 15.6 16.5 35.5 16.5
via metal1 metal2 35.5 16.5
wire metal2 0.26 25.72 19.5 30.0 19.5
wire metal1 0.23 25.4 21.32 28.6 21.32
wire metal1 0.23 25.4 14.68 28.6 14.68
wire metal2 0.26 27.0 19.5 27.0 21.32
via metal1 metal2 27.0 21.32
wire metal1 0.29 29.49 18.0 35.5 18.0
via metal3 metal2 30.0 19.5
wire metal3 0.4 30.0 19.5 30.0 $vddl_y
device xcrp sky130_fd_pr__cap_mim_m3_1 8.5 17.8 {w 14 l 14}
via metal2 metal3 15.6 16.5
via metal3 metal4 30.0 25.5
wire metal4 0.5 30.0 25.5 14.0 25.5 14.0 24.2

# RAILS
# vss down the left edge, vdd down the right, both on metal1 from the straps; the deep n-well's
# ring joins vdd across the guard ring on metal2, and the guard ring joins vss.
rect metal1 0.15 0 0.55 86.0
rect metal1 35.2 9.5 35.8 100
wire metal1 0.29 0.35 41.0 $gx1c 41.0
via metal1 metal2 $tx2 35.0
wire metal2 0.26 $tx2 35.0 35.5 35.0
via metal1 metal2 35.5 35.0

write_cell akips_bootsw
quit -noprompt
