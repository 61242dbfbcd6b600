source layout/akips_kit.tcl
addpath build/layout
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

start_cell akips_channel

# CELLS
# Left to right as the signal flows: the electrode at the left end, then the front end, the hold path
# and the follower, the shared aout line, and the logic behind its substrate ring at the right end.
# Cells stand 1 um apart, where the channel joins their edge pins.
set gap 1.0
set cells {
    {xpre   akips_preamp}
    {xbias  akips_bias}
    {xdisc  akips_disc}
    {xdac   akips_thdac}
    {xpd    akips_peakdet}
    {xsw    akips_bootsw}
    {xhold  akips_holdcap}
    {xbuf   akips_buffer}
}
set x 0.0
foreach entry $cells {
    lassign $entry name cell
    box [i $x] 0 [i $x] 0
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set left($name) $x
    set right($name) [expr {$x + ($x2 - $x1) / 200.0}]
    set x [expr {$right($name) + $gap}]
    select clear
}

# BAND PINS
# Where each cell brings a band net to the band's edge, from the cell scripts.
set quiet_pins {
    xpre  {out 64.485 ib_pre 37.3 ib_fb 24.125}
    xbias {ib_pre 2.6 ib_buf 3.8 ib_disc 5.3 ib_dac 7.1 ib_pd 8.6 ib_fb 12.59}
    xdisc {vin 3.75 ib_disc 5.8}
    xdac  {ib_dac 3.9}
    xpd   {in 28.45 ib_pd 0.6}
    xbuf  {ib_buf 6.8}
}
set digital_pins {
    xdisc {hit 21.615 rst_n 30.085}
    xdac  {thr0 9.0 thr1 10.5 thr2 12.0 thr3 13.5 thr4 15.0 thr5 16.5}
    xpd   {off 2.0 rst 3.9}
    xsw   {trk 2.5}
    xbuf  {boost 21.8 sel 23.45}
}

# Pin names of the cells that the channel's nets take
set channel_net {vin out in out hit hit_core rst rst_n off pd_off rst pd_rst sel rd}
proc channel_net {net} {
    global channel_net
    if {[dict exists $channel_net $net]} { return [dict get $channel_net $net] }
    return $net
}

# QUIET TRACKS
# One metal3 track a net, the preamplifier output farthest from the straps.
set quiet_order {ib_buf ib_pd ib_dac ib_disc ib_fb ib_pre out}
set digital_order {shield thr0 thr1 thr2 thr3 thr4 thr5 rst_n pd_rst pd_off trk rd boost hit_core}
set k 0
foreach net $quiet_order { set track($net) [expr {3.4 + 0.8 * $k}]; incr k }
set k 0
foreach net $digital_order { set track($net) [expr {87.2 + 0.7 * $k}]; incr k }

# Each pin drops on metal2 to its net's track; each track is drawn at the end, from its first pin
# to its last.
proc band_stubs {pins edge} {
    global left track span
    foreach {name list} $pins {
        foreach {pin x} $list {
            set net [channel_net $pin]
            set px [expr {$left($name) + $x}]
            wire metal2 0.3 $px $edge $px $track($net)
            via metal2 metal3 $px $track($net)
            lappend span($net) $px
        }
    }
}
band_stubs $quiet_pins [lindex $strip(quiet) 1]
band_stubs $digital_pins [lindex $strip(digital) 0]

# EDGE JOINS
# Input node to the input gate, storage to the loop's feedback input, and the hold path across the
# gaps, each a short metal2 bar.
proc join_gap {from to y} {
    global left right
    wire metal2 0.6 [expr {$right($from) - 0.5}] $y [expr {$left($to) + 0.5}] $y
}
set xg [expr {$right(xpre) + 0.5}]
rect metal2 [expr {$right(xpre) - 1.0}] 47.7 [expr {$xg + 0.3}] 48.3
rect metal2 [expr {$right(xpre) - 1.0}] 49.7 [expr {$xg + 0.3}] 50.3
rect metal2 [expr {$xg - 0.3}] 47.7 [expr {$xg + 0.3}] 50.3
join_gap xdisc xdac 50.0
join_gap xdisc xdac 52.0
set xs [expr {$right(xpd) + 0.6}]
rect metal2 [expr {$right(xpd) - 1.0}] 41.7 [expr {$xs + 0.3}] 42.3
rect metal2 [expr {$xs - 0.3}] 39.7 [expr {$xs + 0.3}] 42.3
join_gap xpd xsw 40.0
join_gap xsw xhold 40.0
join_gap xhold xbuf 40.0

# The preamplifier's load well and the bias cell's mirror well, both on vdd, end 1 um apart at the
# cells' edges, under the 1.27 um that two wells must keep; they are joined across the gap.
rect nwell [expr {$right(xpre) - 0.1}] 71.5 [expr {$left(xbias) + 0.1}] 85.32

# The follower's output, named in the channel for the benches that read it
rect metal2 [expr {$right(xbuf) - 1.0}] 45.95 $right(xbuf) 46.55
box [i [expr {$right(xbuf) - 1.0}]] [i 45.95] [i $right(xbuf)] [i 46.55]
label fol c metal2

# SHARED AOUT LINE
# A metal4 line across the strip, pinned at both long edges, where the other channels' lines abut.
set aout_x [expr {$right(xbuf) + 1.0}]
wire metal2 0.6 [expr {$right(xbuf) - 0.5}] 40.0 $aout_x 40.0
via metal2 metal4 $aout_x 40.0
rect metal4 [expr {$aout_x - 0.5}] 0 [expr {$aout_x + 0.5}] $strip(height)
pin aout metal4 [expr {$aout_x - 0.5}] 0 [expr {$aout_x + 0.5}] 1.0
pin aout metal4 [expr {$aout_x - 0.5}] [expr {$strip(height) - 1.0}] [expr {$aout_x + 0.5}] $strip(height)

# LOGIC
# The kit buffers in one column of rows, each a tap and a buffer, rows flipped in turn so they share
# rails. Inputs arrive from the right edge on metal3; outputs leave left on metal3 to their own metal2
# riser, which climbs to the net's digital track. hit comes down from its track the same way.
set logic_left [expr {$aout_x + 1.5}]
set risers_x $logic_left
set cells_x [expr {$risers_x + 7.4}]
set row_y 30.0
set row_h 2.72
set buffers {
    {xb_t0   buf_1 thr0      thr0       in}
    {xb_t1   buf_1 thr1      thr1       in}
    {xb_t2   buf_1 thr2      thr2       in}
    {xb_t3   buf_1 thr3      thr3       in}
    {xb_t4   buf_1 thr4      thr4       in}
    {xb_t5   buf_1 thr5      thr5       in}
    {xb_rst  buf_2 rst_n     rst_n_in   in}
    {xb_pdr  buf_2 pd_rst    pd_rst_in  in}
    {xb_pdo  buf_2 pd_off    pd_off_in  in}
    {xb_trk  buf_2 trk       trk_in     in}
    {xb_rd   buf_2 rd        rd_in      in}
    {xb_boost buf_2 boost    boost_in   in}
    {xb_hit  buf_2 hit_core  hit        out}
}
# Pin centres in a cell drawn upright, on li, from the kit's LEF
set pin_a(buf_1) {0.275 1.17}
set pin_x(buf_1) {1.16 2.0}
set pin_a(buf_2) {0.2625 1.17}
set pin_x(buf_2) {1.1875 2.0}

# A contact onto a kit cell's li pin, with no li of its own beside the cell's, and the via up to metal3
# dx beside it: Magic writes no li contact under a via1 stacked on it.
proc cell_pin {x y dx} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    wire metal1 0.29 $x $y [expr {$x + $dx}] $y
    via metal1 metal3 [expr {$x + $dx}] $y
    return [expr {$x + $dx}]
}
set edge [expr {$cells_x + 0.46 + 1.84 + 2.8}]
set k 0
foreach entry $buffers {
    lassign $entry name kind core port direction
    set y0 [expr {$row_y + $k * $row_h}]
    set flip [expr {$k % 2}]
    box [i $cells_x] [i $y0] [i $cells_x] [i $y0]
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1
    identify ${name}_tap
    if {$flip} { select cell ${name}_tap; upsidedown; select clear }
    box [i [expr {$cells_x + 0.46}]] [i $y0] [i [expr {$cells_x + 0.46}]] [i $y0]
    getcell sky130_fd_sc_hd__$kind
    identify $name
    if {$flip} { select cell $name; upsidedown; select clear }
    lassign $pin_a($kind) pax pay
    lassign $pin_x($kind) pxx pxy
    set ay [expr {$flip ? $y0 + $row_h - $pay : $y0 + $pay}]
    set xy [expr {$flip ? $y0 + $row_h - $pxy : $y0 + $pxy}]
    set ax [expr {$cells_x + 0.46 + $pax}]
    set xx [expr {$cells_x + 0.46 + $pxx}]
    set ax [cell_pin $ax $ay -0.45]
    set xx [cell_pin $xx $xy 0.45]
    set riser [expr {$risers_x + 0.5 * $k}]
    if {$direction eq "in"} {
        wire metal3 0.3 $ax $ay $edge $ay
        pin $port metal3 [expr {$edge - 0.8}] [expr {$ay - 0.15}] $edge [expr {$ay + 0.15}]
        wire metal3 0.3 $xx $xy $riser $xy
    } else {
        wire metal3 0.3 $ax $ay $riser $ay
        wire metal3 0.3 $xx $xy $edge $xy
        pin $port metal3 [expr {$edge - 0.8}] [expr {$xy - 0.15}] $edge [expr {$xy + 0.15}]
        set xy $ay
    }
    via metal2 metal3 $riser $xy
    wire metal2 0.3 $riser $xy $riser $track($core)
    via metal2 metal3 $riser $track($core)
    lappend span($core) $riser
    incr k
}
set logic_top [expr {$row_y + $k * $row_h}]

# Rails: every row's vss and vdd rail to a metal2 bar, down to the vss strap and up to the vdd strap
set cells_right [expr {$cells_x + 0.46 + 1.84}]
set vss_bar [expr {$cells_x - 0.6}]
set vdd_bar [expr {$cells_right + 0.6}]
for {set r 0} {$r <= $k} {incr r} {
    set y [expr {$row_y + $r * $row_h}]
    rect metal1 [expr {$vss_bar - 0.2}] [expr {$y - 0.24}] [expr {$vdd_bar + 0.2}] [expr {$y + 0.24}]
    via metal1 metal2 [expr {$r % 2 ? $vdd_bar : $vss_bar}] $y
}
wire metal2 0.4 $vss_bar [lindex $strip(vss) 1] $vss_bar [expr {$row_y + 2 * (($k - 1) / 2) * $row_h}]
wire metal2 0.4 $vdd_bar [expr {$row_y + $row_h}] $vdd_bar [lindex $strip(vdd) 0]

# Substrate ring on vss around the logic, 1 um outside its cells and rails
set ring [list [expr {$vss_bar - 1.2}] [expr {$row_y - 1.5}] [expr {$vdd_bar + 1.2}] [expr {$logic_top + 1.5}]]
lassign $ring rx1 ry1 rx2 ry2
substrate_ring $rx1 $ry1 $rx2 $ry2
wire metal1 0.4 $rx1 $ry1 $rx1 [lindex $strip(vss) 1]

# The digital shield track runs under the control tracks from the discriminator to the logic, tied
# to vss in the gap before the discriminator.
set shield_x [expr {$left(xdisc) - 0.5}]
via metal3 metal1 $shield_x $track(shield)
wire metal1 0.4 $shield_x $track(shield) $shield_x [lindex $strip(vss) 1]
lappend span(shield) $shield_x $rx1

# TRACKS
foreach net [array names span] {
    set xs [lsort -real $span($net)]
    wire metal3 0.4 [lindex $xs 0] $track($net) [lindex $xs end] $track($net)
}

# STRAPS AND PORTS
# The cells' straps carry their own vias; the channel's add the logic's.
set width [expr {$edge + 0.5}]
straps $width 0
straps $width 1 $aout_x
pin in metal3 0 43.5 1.0 44.1

# OUTPUT
# The channel keeps its cells as subcells; its LEF hides everything but the pins.
select top cell
puts "akips_channel: [lmap v [box values] {expr {$v / 200.0}}] um"
cd build/layout
save akips_channel
gds write akips_channel.gds
lef write akips_channel -hide
quit -noprompt
