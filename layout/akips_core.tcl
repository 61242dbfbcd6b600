set out build/layout
file mkdir $out/devices
addpath $out/devices

# DEVICE SIZES
# One entry a device: instance, kit device, parameters, nets, copies.
# Nets are drain gate source body for a MOS, top and bottom plate for a MIM, the two ends for a
# resistor, and its body if it has one, which is drawn as an n-well tapped beside the far end.
set holdcap_unit {w 11 l 11}

# The control logic sits at the left end of the row and the bootstrap at the right, so that
# the control nets' tracks end where the boosted nodes' tracks begin. The switch and its dummy
# come first in the deep n-well, so that a and b run beside no node that moves at the opening.
set bootsw_devices {
    {xcrp  mim  {w 14 l 14}          {vddl vdd}}
    {xdl   pfet_lvt {w 12 l 0.35 nf 1} {vddl vddl vdd vdd} 3}
    {xld1  nfet {w 1.26 l 10 nf 1}   {vddl vddl ld1 vss}}
    {xld2  nfet {w 1.26 l 10 nf 1}   {ld1 vddl ld2 vss}}
    {xld3  nfet {w 1.26 l 10 nf 1}   {ld2 vddl ld3 vss}}
    {xld4  nfet {w 1.26 l 10 nf 1}   {ld3 vddl vss vss}}
    {xrin1 res  {w 0.35 l 8.75}      {trk trkm trkm}}
    {xrin2 res  {w 0.35 l 8.75}      {trkm trki trki}}
    {xcin  mim  {w 3.2 l 3.2}        {trki vddl}}
    {dnw {
        {xcl   nfet_lvt {w 0.84 l 0.15 nf 1} {trki vddl trkc trkc}}
    } vdd}
    {xkp   pfet {w 0.42 l 1 nf 1}    {trkc trkb vddl vddl}}
    {xip   pfet {w 0.84 l 0.15 nf 1} {trkb trkc vddl vddl}}
    {xtp   pfet {w 1.68 l 0.15 nf 1} {trkbb trkb vddl vddl}}
    {xdp   pfet {w 0.42 l 0.5 nf 1}  {trkd trkb vddl vddl}}
    {xbp   pfet {w 0.42 l 0.15 nf 1} {bdis trkd vddl vddl}}
    {xcdl  mim  {w 4.5 l 4.5}        {trkd vss}}
    {xbn   nfet {w 0.42 l 0.15 nf 1} {bdis trkd vss vss}}
    {xdn   nfet {w 0.42 l 0.5 nf 1}  {trkd trkb vss vss}}
    {xin   nfet {w 0.42 l 0.15 nf 1} {trkb trkc vss vss}}
    {xtn   nfet {w 0.84 l 0.15 nf 1} {trkbb trkb vss vss}}
    {xm8   nfet {w 2 l 0.15 nf 1}    {gx trkb vss vss}}
    {dnw {
        {xdm   nfet {w 2.5 l 0.15 nf 1}  {b trkb b a}}
        {xsw   nfet {w 2 l 0.15 nf 1}    {a gate b a}}
        {xm5   nfet {w 1 l 0.15 nf 1}    {bot gate a bot}}
        {xm6   nfet {w 0.84 l 0.15 nf 1} {zx trkbb bot bot}}
        {xm6p  nfet {w 0.84 l 0.15 nf 1} {z vddl zx zx}}
        {xm7p  nfet {w 2 l 0.15 nf 1}    {gate vddl gx gx}}
    } vdd}
    {xm1   nfet {w 4 l 0.15 nf 1}    {bot bdis vss vss}}
    {xcgx  mim  {w 2 l 2}            {gx vss}}
    {xm2   pfet {w 1 l 0.15 nf 1}    {top gate vddl top}}
    {xm3   pfet {w 0.5 l 0.15 nf 1}  {gate z top top}}
    {xm9   pfet {w 0.42 l 0.15 nf 1} {z gate top top}}
    {xcb   mim  {w 16 l 16}          {top bot}}
}

# The input pair is split in halves, drawn as dummy, A, B, B, A, dummy, which the match merges again.
set input_pair {w 10 l 0.5 nf 1}
set input_half [dict replace $input_pair w [expr {[dict get $input_pair w] / 2.0}]]

# The tail source is drawn as four parallel quarters, so the row is no taller than the storage
# capacitors and the stubs stay short. The match merges them again.
# Ordered so that store runs from the bleed over its capacitors to the reset switch and the
# charger, and the charger gate's devices sit together, since that node must stay fast.
set peakdet_devices [list \
    {xrsk  nfet {w 1 l 2 nf 1}   {rsx nref vss vss} 20} \
    {xbd   nfet {w 1 l 2 nf 1}   {nref nref vss vss}} \
]
set bleed {w 0.42 l 10 nf 1}
for {set i 16} {$i >= 1} {incr i -1} {
    set upper [expr {$i > 1 ? "bl[expr {$i - 1}]" : "store"}]
    set lower [expr {$i < 16 ? "bl$i" : "vss"}]
    lappend peakdet_devices [list xbl$i nfet $bleed [list $upper nref $lower vss]]
}
lappend peakdet_devices \
    {xcs1  mim  {w 11 l 11}      {store vss}} \
    {xcs2  mim  {w 11 l 11}      {store vss}} \
    {xcs3  mim  {w 11 l 11}      {store vss}} \
    {xcs4  mim  {w 11 l 11}      {store vss}} \
    {xcs5  mim  {w 11 l 11}      {store vss}} \
    {xrs   nfet {w 1 l 0.15 nf 1} {store rst rsx vss}} \
    {xcc   pfet_hvt {w 0.63 l 0.35 nf 1} {store gate vdd vdd} 2} \
    {xcd   pfet_hvt {w 0.63 l 0.35 nf 1} {gate gate vdd vdd}} \
    {xpmo  pfet {w 2 l 1 nf 1}   {gate m1 vdd vdd}} \
    {xoff  pfet {w 1 l 0.15 nf 1} {gate offb vdd vdd}} \
    {xn2o  nfet {w 6 l 1 nf 1}   {gate d2 vss vss}} \
    {xrf   nfet {w 0.42 l 1 nf 1} {gate rst rfx vss}} \
    {xrfk  nfet {w 6 l 2 nf 1}   {rfx nref vss vss}} \
    {xn1o  nfet {w 6 l 1 nf 1}   {m1 d1 vss vss}} \
    {xn1   nfet {w 6 l 1 nf 1}   {d1 d1 vss vss}} \
    {xn2   nfet {w 6 l 1 nf 1}   {d2 d2 vss vss}} \
    {xoin  nfet {w 0.42 l 0.15 nf 1} {offb off vss vss}} \
    {xpm   pfet {w 2 l 1 nf 1}   {m1 m1 vdd vdd}} \
    {xoi   pfet {w 0.84 l 0.15 nf 1} {offb off vdd vdd}} \
    {xbp   pfet {w 2 l 2 nf 1}   {ib_pd ib_pd vdd vdd}} \
    {xbn   pfet {w 1 l 2 nf 1}   {nref ib_pd vdd vdd}} \
    {xbt   pfet {w 12 l 2 nf 1}  {tail ib_pd vdd vdd} 4} \
    [list xpd1 pfet_lvt $input_half {tail tail tail tail}] \
    [list xp1a pfet_lvt $input_half {d1 filt tail tail}] \
    [list xp2a pfet_lvt $input_half {d2 sense tail tail}] \
    [list xp2b pfet_lvt $input_half {d2 sense tail tail}] \
    [list xp1b pfet_lvt $input_half {d1 filt tail tail}] \
    [list xpd2 pfet_lvt $input_half {tail tail tail tail}] \
    {xrf1  res  {w 0.35 l 26.25} {in filt}} \
    {xcf   mim  {w 10 l 10}      {filt vss}}

set ports(akips_holdcap) {top vss}
set ports(akips_bootsw) {vdd vss a b trk}
set ports(akips_peakdet) {vdd vss in store sense rst off ib_pd}

# TRACK ORDER
# Each channel stacks its tracks in groups outward from the row, * standing for the nets not
# named. The switching nets take the outer tracks beyond a vss track, so that none of them runs
# beside a held node, and the fast nodes take the inner tracks, which have the shortest stubs.
set track_groups(akips_holdcap) {*}
set track_groups(akips_bootsw) {{a b} bot gate {vddl vdd} * top vss {trk trkm trki trkc trkb trkbb trkd bdis}}
set track_groups(akips_peakdet) {{gate store} * vss {rst off offb}}

# Body taps of these nets go down to the lower channel, which their other terminals use, so that
# they do not run beside the device's own gate stub.
set bottom_taps(akips_holdcap) {}
set bottom_taps(akips_bootsw) {a bot zx gx}
set bottom_taps(akips_peakdet) {vdd}

set labels(akips_bootsw) {trkm}

# UNITS
# Geometry is kept in Magic's internal units of 5 nm.
proc i {microns} { return [expr {int(round($microns * 200.0))}] }

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

proc paint_at {layer xc yc width height} {
    set hw [expr {$width / 2}]
    set hh [expr {$height / 2}]
    paint_box $layer [expr {$xc - $hw}] [expr {$yc - $hh}] [expr {$xc + $hw}] [expr {$yc + $hh}]
}

# DEVICE GENERATION
set kit_name(nfet) sky130_fd_pr__nfet_01v8
set kit_name(nfet_lvt) sky130_fd_pr__nfet_01v8_lvt
set kit_name(pfet) sky130_fd_pr__pfet_01v8
set kit_name(pfet_lvt) sky130_fd_pr__pfet_01v8_lvt
set kit_name(pfet_hvt) sky130_fd_pr__pfet_01v8_hvt
set kit_name(mim) sky130_fd_pr__cap_mim_m3_1
set kit_name(res) sky130_fd_pr__res_high_po_0p35

proc generator_options {kind} {
    switch -glob $kind {
        nfet* - pfet* { return {guard 1 topc 1 botc 0 viagl 1 full_metal 1} }
        res { return {guard 0 full_metal 1} }
        default { return {} }
    }
}

# Rectangles of one layer, merged into touching groups, as bounding boxes.
proc groups {rects} {
    set n [llength $rects]
    for {set a 0} {$a < $n} {incr a} { set parent($a) $a }
    proc root {array_name a} {
        upvar $array_name parent
        while {$parent($a) != $a} { set a $parent($a) }
        return $a
    }
    for {set a 0} {$a < $n} {incr a} {
        lassign [lindex $rects $a] ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
            lassign [lindex $rects $b] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set parent([root parent $a]) [root parent $b]
            }
        }
    }
    set boxes [dict create]
    for {set a 0} {$a < $n} {incr a} {
        set r [root parent $a]
        lassign [lindex $rects $a] x1 y1 x2 y2
        if {[dict exists $boxes $r]} {
            lassign [dict get $boxes $r] u1 v1 u2 v2
            dict set boxes $r [list [expr {min($u1,$x1)}] [expr {min($v1,$y1)}] [expr {max($u2,$x2)}] [expr {max($v2,$y2)}]]
        } else {
            dict set boxes $r [list $x1 $y1 $x2 $y2]
        }
    }
    return [dict values $boxes]
}

proc center_x {b} { return [expr {([lindex $b 0] + [lindex $b 2]) / 2}] }
proc center_y {b} { return [expr {([lindex $b 1] + [lindex $b 3]) / 2}] }

# Generates a device once for each size and reads its terminals back from the saved cell.
proc device_cell {kind params} {
    global kit_name out cache editing
    set key [list $kind $params]
    if {[info exists cache($key)]} { return $cache($key) }

    load akips_scratch
    box 0 0 0 0
    magic::gencell sky130::$kit_name($kind) scratch_device {*}$params {*}[generator_options $kind]
    set def [instance list celldef scratch_device]
    select cell scratch_device
    delete
    load $def
    save $out/devices/$def
    load $editing

    set layer ""
    array set rects {metal1 {} metal3 {} metal4 {} all {}}
    set file [open $out/devices/$def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "checkpaint"} { continue }
            lappend rects(all) [list $x1 $y1 $x2 $y2]
            if {[info exists rects($layer)]} { lappend rects($layer) [list $x1 $y1 $x2 $y2] }
        }
    }
    close $file

    set xs {}; set ys {}
    foreach r $rects(all) { lappend xs [lindex $r 0] [lindex $r 2]; lappend ys [lindex $r 1] [lindex $r 3] }
    set bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]

    # Terminals: {index side x y style}, index into the entry's nets.
    set pins {}
    switch -glob $kind {
        nfet* - pfet* {
            set parts [lsort -command {apply {{a b} {expr {[center_x $a] < [center_x $b] ? -1 : 1}}}} [groups $rects(metal1)]]
            set guard [lindex $parts 0]
            set rest [lrange $parts 1 end]
            set stripe_top [tcl::mathfunc::min {*}[lmap b $rest {lindex $b 3}]]
            set stripe 0
            foreach b $rest {
                if {[lindex $b 1] > $stripe_top} {
                    lappend pins [list 1 top [center_x $b] [lindex $b 1] gate]
                } else {
                    lappend pins [list [expr {$stripe % 2 ? 2 : 0}] bottom [center_x $b] [lindex $b 1] stripe]
                    incr stripe
                }
            }
            lappend pins [list 3 top [center_x $guard] [center_y $guard] tap]
        }
        res {
            set parts [lsort -command {apply {{a b} {expr {[center_y $a] > [center_y $b] ? -1 : 1}}}} [groups $rects(metal1)]]
            lappend pins [list 0 top [center_x [lindex $parts 0]] [center_y [lindex $parts 0]] tap]
            lappend pins [list 1 bottom [center_x [lindex $parts 1]] [center_y [lindex $parts 1]] tap]
        }
        mim {
            set plates [lsort -command {apply {{a b} {
                expr {([lindex $a 2]-[lindex $a 0])*([lindex $a 3]-[lindex $a 1]) > ([lindex $b 2]-[lindex $b 0])*([lindex $b 3]-[lindex $b 1]) ? -1 : 1}}}} [groups $rects(metal4)]]
            set plate [lindex $plates 0]
            lappend pins [list 0 top [center_x $plate] [lindex $bbox 3] plate]
            lappend pins [list 1 bottom [center_x $plate] [lindex $bbox 1] bottom_plate]
        }
    }
    set cache($key) [list $def $bbox $pins]
    return $cache($key)
}

# Places a device with the lower left of its geometry at x y, and returns its terminals in place.
proc place {inst kind params x y} {
    lassign [device_cell $kind $params] def bbox pins
    lassign $bbox bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    box 0 0 0 0
    getcell $def child 0 0 parent [expr {$ox / 2.0}] [expr {$oy / 2.0}]
    identify $inst
    set placed {}
    foreach p $pins {
        lassign $p index side px py style
        lappend placed [list $index $side [expr {$px + $ox}] [expr {$py + $oy}] $style]
    }
    return [list [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] $placed [expr {$oy + $by2}]]
}

# PIN STUBS
# Each terminal goes up or down on metal2 to its net's track, metal3 in the channel above or
# below the row. Both ends of a stub are returned for the router.
proc via1_at {x y} {
    paint_at metal1 $x $y [i 0.28] [i 0.5]
    paint_at metal2 $x $y [i 0.28] [i 0.5]
    paint_at via1 $x $y [i 0.26] [i 0.26]
}

proc via2_at {x y} {
    paint_at metal2 $x $y [i 0.3] [i 0.5]
    paint_at metal3 $x $y [i 0.46] [i 0.4]
    paint_at via2 $x $y [i 0.28] [i 0.28]
}

proc terminal {style x y} {
    switch $style {
        stripe {
            set y [expr {$y + [i 0.05]}]
            via1_at $x $y
        }
        gate {
            set y [expr {$y + [i 0.16]}]
            paint_at metal1 $x $y [i 0.5] [i 0.32]
            paint_box metal2 [expr {$x - [i 0.16]}] [expr {$y - [i 0.16]}] [expr {$x + [i 0.16]}] [expr {$y + [i 0.4]}]
            paint_at via1 $x $y [i 0.26] [i 0.26]
        }
        tap { via1_at $x $y }
        plate {
            # The top plate is carried on metal4 clear of the bottom plate before it drops to metal2,
            # past the 1.34 um that metal3 must keep from the MIM.
            set drop [expr {$y + [i 1.65]}]
            paint_box metal4 [expr {$x - [i 0.3]}] [expr {$y - [i 0.6]}] [expr {$x + [i 0.3]}] [expr {$drop + [i 0.3]}]
            paint_at metal3 $x $drop [i 0.5] [i 0.5]
            paint_at via3 $x $drop [i 0.32] [i 0.32]
            via2_at $x $drop
            set y $drop
        }
        bottom_plate {
            set drop [expr {$y - [i 0.6]}]
            paint_box metal3 [expr {$x - [i 0.3]}] [expr {$drop - [i 0.25]}] [expr {$x + [i 0.3]}] [expr {$y + [i 0.3]}]
            via2_at $x $drop
            set y $drop
        }
    }
    return $y
}

# ROW AND CHANNELS
proc well_class {entry} {
    lassign $entry inst kind params nets
    switch -glob $kind {
        pfet* { return "$kind:[lindex $nets 3]" }
        nfet { return nfet }
        res { return [expr {[llength $nets] > 2 ? "res_well" : "res"}] }
        default { return $kind }
    }
}

proc gap_between {left right} {
    if {$left eq "dnw" || $right eq "dnw"} { return [i 5.0] }
    if {$left eq $right && [string match pfet* $left]} { return [i -0.04] }
    if {$left eq "nfet" && $right eq "nfet"} { return [i 0.8] }
    if {$left eq "res_well" || $right eq "res_well"} { return [i 2.0] }
    return [i 1.4]
}

# A p-well of its own for each body net: one deep n-well, cut into holes by n-well strips.
proc tap_side {net side style} {
    global bottom_taps editing
    if {$style eq "tap" && $net in $bottom_taps($editing)} { return bottom }
    return $side
}

proc draw_dnw {entries well_net x pins_name} {
    upvar $pins_name pins
    set ring [i 1.03]
    set margin [i 0.6]
    set strip [i 1.0]
    set left [expr {$x + [i 0.4]}]
    set inner [expr {$left + $ring + $margin}]
    set y0 [i 0.4]
    set bottom [expr {$y0 + $ring + $margin}]
    set top $bottom
    set strips {}
    set previous ""
    foreach entry $entries {
        lassign $entry inst kind params nets
        set body [lindex $nets 3]
        if {$previous ne "" && $body ne $previous} {
            set inner [expr {$inner + $margin}]
            lappend strips $inner
            set inner [expr {$inner + $strip + $margin}]
        } elseif {$previous ne ""} {
            set inner [expr {$inner + [i 0.3]}]
        }
        set placed [place $inst $kind $params $inner $bottom]
        lassign $placed width height terminals
        foreach t $terminals {
            lassign $t index side tx ty style
            set net [lindex $nets $index]
            lappend pins [list $net [tap_side $net $side $style] $tx $ty $style]
        }
        set inner [expr {$inner + $width}]
        set top [expr {max($top, $bottom + $height)}]
        set previous $body
    }
    set right [expr {$inner + $margin + $ring}]
    set ceiling [expr {$top + $margin + $ring}]

    box ${left}i ${y0}i ${right}i ${ceiling}i
    sky130::deep_nwell_draw
    foreach sx $strips {
        paint_box nwell $sx [expr {$y0 + [i 0.5]}] [expr {$sx + $strip}] [expr {$ceiling - [i 0.5]}]
    }

    # Tap of the n-well ring, on its top side
    set tx [expr {$left + [i 0.6]}]
    set ty [expr {$ceiling + [i 0.03]}]
    paint_at mcon $tx $ty [i 0.17] [i 0.17]
    paint_at metal1 $tx $ty [i 0.32] [i 0.5]
    lappend pins [list $well_net top $tx [expr {$ty - [i 0.2]}] stripe]
    return [list [expr {$right + [i 0.4] - $x}] [expr {$ceiling + [i 0.4]}]]
}

# Body of a resistor: an n-well over the whole resistor, tapped right of its lower end. The tap
# centre stands 1.4 um from the resistor's, because the rpm implant of a narrow resistor is
# widened to 1.27 um and n+ diffusion must keep 0.525 um from it.
proc resistor_well {x width height terminals} {
    set margin [i 0.5]
    set bottom_end [lindex [lsearch -inline -index 1 $terminals bottom] 3]
    set tx [expr {$x + $width / 2 + [i 1.4]}]
    set ty $bottom_end
    set right [expr {$tx + [i 0.25] + [i 0.3]}]
    paint_box nwell [expr {$x - $margin}] [expr {-$margin}] $right [expr {$height + $margin}]
    paint_at nsd $tx $ty [i 0.5] [i 0.5]
    paint_at nsc $tx $ty [i 0.17] [i 0.17]
    paint_at li $tx $ty [i 0.33] [i 0.33]
    paint_at mcon $tx $ty [i 0.17] [i 0.17]
    return [list [list 2 bottom $tx $ty tap] [expr {$right - $x - $width}]]
}

proc add_gap {x gap} {
    global slots
    if {$gap >= [i 0.8]} { lappend slots [expr {$x + $gap / 2}] }
    return [expr {$x + $gap}]
}

proc draw_row {cell devices} {
    global editing slots
    set slots {}
    set editing $cell
    cellname create $cell
    load $cell
    set pins {}
    set x 0
    set top 0
    set previous ""
    foreach entry $devices {
        if {[lindex $entry 0] eq "dnw"} {
            if {$previous ne ""} { set x [add_gap $x [gap_between $previous dnw]] }
            lassign [draw_dnw [lindex $entry 1] [lindex $entry 2] $x pins] width height
            set x [expr {$x + $width}]
            # A long resistor may stand into the upper channel, whose tracks pass over it on metal3.
            if {$kind ne "res"} { set top [expr {max($top, $height)}] }
            set previous dnw
            continue
        }
        lassign $entry inst kind params nets copies
        if {$copies eq ""} { set copies 1 }
        for {set copy 1} {$copy <= $copies} {incr copy} {
            set name [expr {$copies > 1 ? "${inst}_$copy" : $inst}]
            set class [well_class $entry]
            if {$previous ne ""} { set x [add_gap $x [gap_between $previous $class]] }
            lassign [place $name $kind $params $x 0] width height terminals
            if {$class eq "res_well"} {
                lassign [resistor_well $x $width $height $terminals] tap extra
                lappend terminals $tap
                set width [expr {$width + $extra}]
            }
            foreach t $terminals {
                lassign $t index side tx ty style
                set net [lindex $nets $index]
            lappend pins [list $net [tap_side $net $side $style] $tx $ty $style]
            }
            set x [expr {$x + $width}]
            # A long resistor may stand into the upper channel, whose tracks pass over it on metal3.
            if {$kind ne "res"} { set top [expr {max($top, $height)}] }
            set previous $class
        }
    }
    route $cell $pins $x $top
}

# Left-edge track assignment in each channel, then stubs, tracks and the columns that join
# a net's two channels. A column takes the free gap between devices nearest to its net's
# terminals, or else a place past the right end of the row.
proc route {cell pins row_right row_top} {
    global ports slots track_groups labels
    set pitch [i 1.0]
    set sides [dict create]
    set columns [dict create]
    set track_y [dict create]
    foreach p $pins {
        lassign $p net side
        dict lappend sides $net $side
    }
    set column [expr {$row_right + [i 1.5]}]
    foreach net [lsort [dict keys $sides]] {
        set used [lsort -unique [dict get $sides $net]]
        if {[llength $used] == 2} {
            set xs [lsort -integer [lmap p $pins {expr {[lindex $p 0] eq $net ? [lindex $p 2] : [continue]}}]]
            set middle [lindex $xs [expr {[llength $xs] / 2}]]
            set best -1
            for {set k 0} {$k < [llength $slots]} {incr k} {
                if {$best < 0 || abs([lindex $slots $k] - $middle) < abs([lindex $slots $best] - $middle)} { set best $k }
            }
            if {$best >= 0 && abs([lindex $slots $best] - $middle) < [i 40]} {
                dict set columns $net [lindex $slots $best]
                set slots [lreplace $slots $best $best]
            } else {
                dict set columns $net $column
                set column [expr {$column + [i 0.8]}]
            }
        }
    }

    foreach side {top bottom} {
        set spans [dict create]
        foreach p $pins {
            lassign $p net pside x
            if {$pside ne $side} { continue }
            dict lappend spans $net $x
        }
        dict for {net x} $columns { dict lappend spans $net $x }
        set order [lsort -command {apply {{a b} {
            expr {[lindex $a 1] < [lindex $b 1] ? -1 : 1}}}} [lmap net [dict keys $spans] {
                list $net [tcl::mathfunc::min {*}[dict get $spans $net]] [tcl::mathfunc::max {*}[dict get $spans $net]]}]]
        set groups $track_groups($cell)
        set ends [lrepeat [llength $groups] {}]
        set assigned {}
        foreach span $order {
            lassign $span net x1 x2
            set band [lsearch -exact $groups *]
            for {set g 0} {$g < [llength $groups]} {incr g} {
                if {$net in [lindex $groups $g]} { set band $g; break }
            }
            set band_ends [lindex $ends $band]
            set track -1
            for {set k 0} {$k < [llength $band_ends]} {incr k} {
                if {[lindex $band_ends $k] + [i 1.0] <= $x1} { set track $k; break }
            }
            if {$track < 0} { set track [llength $band_ends]; lappend band_ends 0 }
            set x2 [expr {max($x2, $x1 + [i 0.4])}]
            lset band_ends $track $x2
            lset ends $band $band_ends
            lappend assigned [list $net $band $track $x1 $x2]
        }
        set first {}
        set count 0
        foreach band_ends $ends {
            lappend first $count
            incr count [llength $band_ends]
        }
        foreach a $assigned {
            lassign $a net band track x1 x2
            set track [expr {[lindex $first $band] + $track}]
            if {$side eq "top"} {
                set y [expr {$row_top + [i 2.5] + $track * $pitch}]
            } else {
                set y [expr {-[i 2.5] - $track * $pitch}]
            }
            dict set track_y $side $net $y
            paint_box metal3 [expr {$x1 - [i 0.25]}] [expr {$y - [i 0.2]}] [expr {$x2 + [i 0.25]}] [expr {$y + [i 0.2]}]
        }
    }

    foreach p $pins {
        lassign $p net side x y style
        set y [terminal $style $x $y]
        set ty [dict get $track_y $side $net]
        paint_box metal2 [expr {$x - [i 0.1]}] [expr {min($y, $ty)}] [expr {$x + [i 0.1]}] [expr {max($y, $ty)}]
        via2_at $x $ty
    }
    dict for {net x} $columns {
        set y1 [dict get $track_y top $net]
        set y2 [dict get $track_y bottom $net]
        paint_box metal2 [expr {$x - [i 0.1]}] $y2 [expr {$x + [i 0.1]}] $y1
        via2_at $x $y1
        via2_at $x $y2
    }

    set index 1
    foreach net $ports($cell) {
        set side [expr {[dict exists $track_y top $net] ? "top" : "bottom"}]
        set y [dict get $track_y $side $net]
        set x [tcl::mathfunc::min {*}[lmap p $pins {expr {[lindex $p 0] eq $net && [lindex $p 1] eq $side ? [lindex $p 2] : 1e12}}]]
        box ${x}i [expr {$y - [i 0.2]}]i ${x}i [expr {$y + [i 0.2]}]i
        label $net c metal3
        port make $index
        incr index
    }

    # Internal nets named in the schematic
    if {[info exists labels($cell)]} {
        foreach net $labels($cell) {
            set side [expr {[dict exists $track_y top $net] ? "top" : "bottom"}]
            set y [dict get $track_y $side $net]
            set x [tcl::mathfunc::min {*}[lmap p $pins {expr {[lindex $p 0] eq $net && [lindex $p 1] eq $side ? [lindex $p 2] : 1e12}}]]
            box ${x}i [expr {$y - [i 0.2]}]i ${x}i [expr {$y + [i 0.2]}]i
            label $net c metal3
        }
    }
}

# HOLD CAPACITOR
# Four units in the middle of a four by four array, in a ring of dummies with both plates on vss.
# The bottom plates share one metal3 sheet, and the units' top plates meet on metal5.
proc draw_holdcap {} {
    global holdcap_unit editing
    set editing akips_holdcap
    cellname create akips_holdcap
    load akips_holdcap
    lassign [device_cell mim $holdcap_unit] def bbox pins
    lassign $bbox bx1 by1 bx2 by2
    set pitch_x [expr {$bx2 - $bx1 + [i 1.2]}]
    set pitch_y [expr {$by2 - $by1 + [i 1.2]}]
    set units {{1 1 xc1} {2 1 xc2} {1 2 xc3} {2 2 xc4}}
    foreach row {0 1 2 3} {
        foreach col {0 1 2 3} {
            set name dummy_${col}_$row
            foreach u $units {
                if {[lindex $u 0] == $col && [lindex $u 1] == $row} { set name [lindex $u 2] }
            }
            set ox [expr {$col * $pitch_x - $bx1}]
            set oy [expr {$row * $pitch_y - $by1}]
            box 0 0 0 0
            getcell $def child 0 0 parent [expr {$ox / 2.0}] [expr {$oy / 2.0}]
            identify $name
            set centre($col,$row) [list $ox $oy]
            if {[string match dummy* $name]} {
                # Top plate onto its own bottom plate's metal4 strip
                paint_box metal4 [expr {$ox + [i 4.0]}] [expr {$oy - [i 1.0]}] [expr {$ox + $bx2}] [expr {$oy + [i 1.0]}]
            }
        }
    }
    paint_box metal3 0 0 [expr {4 * $pitch_x - [i 1.2]}] [expr {4 * $pitch_y - [i 1.2]}]

    set plate_x [expr {-[i 1.5]}]
    foreach u $units {
        lassign $u col row name
        lassign $centre($col,$row) ox oy
        paint_at via4 [expr {$ox + $plate_x}] $oy [i 1.4] [i 1.4]
    }
    lassign $centre(1,1) x1 y1
    lassign $centre(2,2) x2 y2
    paint_box metal5 [expr {$x1 + $plate_x - [i 1.0]}] [expr {$y1 - [i 1.0]}] [expr {$x2 + $plate_x + [i 1.0]}] [expr {$y1 + [i 1.0]}]
    paint_box metal5 [expr {$x1 + $plate_x - [i 1.0]}] [expr {$y2 - [i 1.0]}] [expr {$x2 + $plate_x + [i 1.0]}] [expr {$y2 + [i 1.0]}]
    paint_box metal5 [expr {$x1 + $plate_x - [i 1.0]}] [expr {$y1 - [i 1.0]}] [expr {$x1 + $plate_x + [i 1.0]}] [expr {$y2 + [i 1.0]}]

    box [expr {$x1 + $plate_x}]i ${y1}i [expr {$x1 + $plate_x}]i ${y1}i
    label top c metal5
    port make 1
    # Substrate tap beside the sheet, clear of the MIMs
    set tx [i -1.0]
    set ty [i 1.0]
    paint_at psd $tx $ty [i 0.5] [i 0.5]
    paint_at psc $tx $ty [i 0.17] [i 0.17]
    paint_at li $tx $ty [i 0.33] [i 0.33]
    paint_at mcon $tx $ty [i 0.17] [i 0.17]
    paint_at metal1 $tx $ty [i 0.4] [i 0.4]
    paint_at via1 $tx $ty [i 0.26] [i 0.26]
    paint_at metal2 $tx $ty [i 0.5] [i 0.5]
    paint_at via2 $tx $ty [i 0.28] [i 0.28]
    paint_box metal3 [expr {$tx - [i 0.3]}] [expr {$ty - [i 0.3]}] [i 0.1] [expr {$ty + [i 0.3]}]

    box [i 2.0]i [i 2.0]i [i 2.0]i [i 2.0]i
    label vss c metal3
    port make 2
}

# DRAW AND WRITE
cellname create akips_scratch
draw_holdcap
draw_row akips_bootsw $bootsw_devices
draw_row akips_peakdet $peakdet_devices

cd $out
# The GDS is written flat. Magic drops a resistor's implant (rpm) when it writes the same
# subcell a second time, and the resistor then extracts as a generic poly one.
foreach cell {akips_holdcap akips_bootsw akips_peakdet} {
    load $cell
    save $cell
    cellname rename $cell ${cell}_placed
    flatten $cell
    load $cell
    gds write $cell.gds
}
quit -noprompt
