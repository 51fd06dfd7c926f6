# tahboost_core layout, drawn by Magic in batch into build/tahboost_core.gds

# Device sizes: kind, W and L in um, nf (W is the total over the fingers)
set size {
    swvout_m1   {pfet_01v8_lvt 300 0.5  60}
    swvout_m2   {pfet_01v8_lvt  30 0.5   6}
    swvout_m3   {nfet_01v8_lvt  30 0.5   6}
    swvdd_m1    {pfet_01v8_lvt 240 0.5  48}
    swvdd_m2    {pfet_01v8_lvt  20 0.5   4}
    swvdd_m3    {nfet_01v8_lvt  10 0.5   2}
    swi1        {pfet_01v8_lvt  80 1    16}
    swi2        {pfet_01v8_lvt 240 0.5  48}
    swgnd1      {nfet_01v8_lvt 200 0.5  40}
    swgnd2      {nfet_01v8_lvt 200 0.5  40}
    driver_p1   {pfet_01v8_lvt   4 0.5   1}
    driver_n1   {nfet_01v8_lvt   4 0.5   1}
    driver_p2   {pfet_01v8_lvt  24 0.5   6}
    driver_n2   {nfet_01v8_lvt  24 0.5   6}
}
set kick_cap {22 22}

# Wiring (um)
set wide_nets {VIN VSS VOUT C1T C2T C1B C2B}
set wide 1.0
set narrow 0.5
set track_space 0.4
set row_gap 1.0

set root [file dirname [file dirname [file normalize [info script]]]]
set build $root/build
file delete -force $build/mag
file mkdir $build/mag
cd $build/mag

drc off
units internal
snap internal
load tahboost_core -silent
box values 0 0 0 0

source $root/layout/drawing.tcl

# Channel tracks, bottom to top: nets of the bottom row alone first, so that
# their risers stay short. GATE_GND1 comes first because the kick capacitor
# plate below the channel reaches it directly on metal 3.
set tracks {
    GATE_GND1 VSS MID_GND1 MID_GND2 MID_I1 MID_I2 MID_VDD1 MID_VDD2 P1 P1D P2B
    GATE_GND2 C1B C2B GATE_I1 GATE_I2 IN_VDD1 IN_VDD2 XSWVDD1_G XSWVDD2_G
    XSWVOUT_G C1T C2T VIN VOUT
}
set y $row_gap
foreach net $tracks {
    set width [net_width $net]
    set track($net) [list $y [expr {$y + $width}]]
    set y [expr {$y + $width + $track_space}]
}
set channel_top [expr {$y - $track_space + $row_gap}]

# Risers into the channel: net, x0, x1, the y they start from, and their layer
set risers {}

# One MOS device in its slot: a riser column for the source on the left, the
# device, a riser column for the drain on the right. Bottom-row devices face
# north with their gate contacts on top; top-row devices face south.
proc mos {name kind width length fingers row drain gate source body x {margin 0.3}} {
    global risers channel_top
    set facing [expr {$row eq "bottom" ? "north" : "south"}]
    set type [expr {[string match p* $kind] ? "p" : "n"}]
    set ws [net_width $source]
    set wd [net_width $drain]

    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w [expr {$width / double($fingers)}]
    dict set p l $length
    dict set p nf $fingers
    dict set p topc [expr {$facing eq "north"}]
    dict set p botc [expr {$facing eq "south"}]
    dict set p viagl 100
    dict set p viagr 100
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind} $name {*}$p

    lassign [cell_bbox $name] bx0 by0 bx1 by1
    set left [expr {$x + 0.3 + $ws + $margin}]
    set bottom [expr {$row eq "bottom" ? -($by1 - $by0) : $channel_top}]
    select cell $name
    move_to $left $bottom
    set bbox [cell_bbox $name]
    lassign $bbox bx0 by0 bx1 by1

    lassign [layer_bbox $bbox ${type}diffc] dx0 dy0 dx1 dy1
    lassign [layer_bbox $bbox polycont] px0 py0 px1 py1
    lassign [layer_bbox $bbox [expr {$type eq "p" ? "nsubdiffcont" : "psubdiffcont"}]] rx0 ry0 rx1 ry1
    set pitch [expr {($dx1 - $dx0 - 0.17) / $fingers}]

    # Source bar on the far half of the stripes, drain bar on the near half.
    # Bars over 3 um on a side need 0.28 um to other metal 2, so they get wider
    # gaps, and narrow fingers keep the minimum ones to leave room for a via.
    set middle [expr {($dy0 + $dy1) / 2}]
    set gap 0.07
    set inset 0
    if {($dy1 - $dy0) / 2 - $gap > 2.8} {
        set gap 0.15
        set inset 0.1
    }
    if {$facing eq "north"} {
        set far [list $dy0 [expr {$middle - $gap}]]
        set near [list [expr {$middle + $gap}] [expr {$dy1 - $inset}]]
    } else {
        set far [list [expr {$middle + $gap}] $dy1]
        set near [list [expr {$dy0 + $inset}] [expr {$middle - $gap}]]
    }
    set source_left [expr {$x + 0.3}]
    set drain_right [expr {$bx1 + $margin + $wd}]
    set last_source [expr {$dx0 + 0.085 + 2 * ($fingers / 2) * $pitch}]
    set first_drain [expr {$dx0 + 0.085 + $pitch}]
    rect m2 $source_left {*}[lindex $far 0] [expr {$last_source + 0.2}] [lindex $far 1]
    rect m2 [expr {$first_drain - 0.2}] [lindex $near 0] $drain_right [lindex $near 1]

    # stripe vias
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set xs [expr {$dx0 + 0.085 + $stripe * $pitch}]
        set bar [expr {$stripe % 2 ? $near : $far}]
        via via1 [expr {$xs - 0.13}] [expr {[lindex $bar 0] + 0.05}] [expr {$xs + 0.13}] [expr {[lindex $bar 1] - 0.05}]
    }

    # body tap ring to the source or the drain bar
    if {$body eq "source"} {
        set xr [expr {$rx0 + 0.085}]
        set bar $far
    } else {
        set xr [expr {$rx1 - 0.085}]
        set bar $near
    }
    via via1 [expr {$xr - 0.13}] [expr {[lindex $bar 0] + 0.05}] [expr {$xr + 0.13}] [expr {[lindex $bar 1] - 0.05}]

    # risers: bottom row on metal 2 from the bar up, top row on metal 4 from a stack down
    set columns [list \
        $source [expr {$x + 0.3}] [expr {$x + 0.3 + $ws}] $far \
        $drain [expr {$bx1 + $margin}] $drain_right $near]
    foreach {net c0 c1 bar} $columns {
        lassign $bar b0 b1
        if {$row eq "bottom"} {
            lappend risers [list $net $c0 $c1 $b0 m2]
        } else {
            via via2 $c0 [expr {$b0 + 0.05}] $c1 [expr {$b1 - 0.05}]
            via via3 $c0 [expr {$b0 + 0.05}] $c1 [expr {$b1 - 0.05}]
            lappend risers [list $net $c0 $c1 $b1 m4]
        }
    }
    gate_contact $gate $row $facing $px0 $py0 $px1 $py1
    return [list [expr {$drain_right + 0.3}] $bbox]
}

proc device {name part row drain gate source body x} {
    global size
    lassign [dict get $size $part] kind width length fingers
    lindex [mos $name $kind $width $length $fingers $row $drain $gate $source $body $x] 0
}

# Top row: PMOS switches and their gate control
set x 0
set x [device xswvout_m1 swvout_m1 top VOUT XSWVOUT_G C1T drain $x]
set x [device xswvout_m2 swvout_m2 top XSWVOUT_G C1T VOUT source $x]
set x [device xswvdd1_m1 swvdd_m1 top C1T XSWVDD1_G VIN drain $x]
set x [device xswvdd1_m2 swvdd_m2 top XSWVDD1_G IN_VDD1 C1T source $x]
set x [device xswvdd2_m1 swvdd_m1 top C2T XSWVDD2_G VIN drain $x]
set x [device xswvdd2_m2 swvdd_m2 top XSWVDD2_G IN_VDD2 C2T source $x]
set x [device xswi1 swi1 top C1B GATE_I1 C2T source $x]
set x [device xswi2 swi2 top C2B GATE_I2 VIN source $x]

# Bottom row: M3 of SWvout in a p-well isolated by deep n-well. The n-well ring
# around it must overlap the deep n-well by 0.4 um outside and 1.03 um inside,
# and no other n-well may come within 4.5 um of the deep n-well.
set hole_margin 0.3
set dnwell_inside 1.1
set dnwell_outside 0.5
set isolation [expr {$hole_margin + $dnwell_inside + $dnwell_outside + 0.3}]
lassign [dict get $size swvout_m3] kind width length fingers
lassign [mos xswvout_m3 $kind $width $length $fingers bottom XSWVOUT_G C1T C2T source 0 $isolation] x bbox
lassign $bbox bx0 by0 bx1 by1
set hole [list [expr {$bx0 - $hole_margin}] [expr {$by0 - $hole_margin}] [expr {$bx1 + $hole_margin}] [expr {$by1 + $hole_margin}]]
lassign $hole hx0 hy0 hx1 hy1
set grow [expr {$dnwell_inside + $dnwell_outside}]
rect dnwell [expr {$hx0 - $dnwell_inside}] [expr {$hy0 - $dnwell_inside}] [expr {$hx1 + $dnwell_inside}] [expr {$hy1 + $dnwell_inside}]
rect nwell [expr {$hx0 - $grow}] [expr {$hy0 - $grow}] [expr {$hx1 + $grow}] [expr {$hy1 + $grow}]
rect pwell {*}$hole

# n-tap ring on VOUT, contacted to metal 1 along its top side
set band [expr {$grow / 2}]
place_box [expr {$hx0 - $band}] [expr {$hy0 - $band}] [expr {$hx1 + $band}] [expr {$hy1 + $band}]
sky130::guard_ring_draw nsc nsd
set ring_top [expr {$hy1 + $band}]
set tap_left [expr {$hx0 - $band + 0.3}]
place_box $tap_left [expr {$ring_top - 0.085}] [expr {$hx1 + $band - 0.3}] [expr {$ring_top + 0.085}]
sky130::mcon_draw horz
via via1 $tap_left [expr {$ring_top - 0.13}] [expr {$tap_left + $wide}] [expr {$ring_top + 0.13}]
lappend risers [list VOUT $tap_left [expr {$tap_left + $wide}] [expr {$ring_top - 0.13}] m2]
set x [expr {$x + 4.5}]

# Bottom row: SWvdd gate control and ground switches
set x [device xswvdd1_m3 swvdd_m3 bottom XSWVDD1_G IN_VDD1 VSS source $x]
set x [device xswvdd2_m3 swvdd_m3 bottom XSWVDD2_G IN_VDD2 VSS source $x]
set x [device xswgnd1 swgnd1 bottom C1B GATE_GND1 VSS source $x]
set x [device xswgnd2 swgnd2 bottom C2B GATE_GND2 VSS source $x]

# Kick capacitor: the bottom plate reaches the GATE_GND1 track on metal 3, and
# the top plate leaves on metal 4 to a via stack and a metal-2 riser.
set c [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set c w [lindex $kick_cap 0]
dict set c l [lindex $kick_cap 1]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xswvout_c1 {*}$c
lassign [cell_bbox xswvout_c1] cx0 cy0 cx1 cy1
select cell xswvout_c1
move_to [expr {$x + 2.5}] [expr {-($cy1 - $cy0) - 0.3}]
set bbox [cell_bbox xswvout_c1]
lassign [layer_bbox $bbox metal3] mx0 my0 mx1 my1
lassign [layer_bbox $bbox mimcapcontact] tx0 ty0 tx1 ty1
set stack_right [expr {$mx0 - 2.0}]
set stack_left [expr {$stack_right - $narrow}]
rect m4 $stack_left [expr {$ty1 - 1.0}] $tx0 $ty1
via via3 $stack_left [expr {$ty1 - 1.0}] $stack_right $ty1
via via2 $stack_left [expr {$ty1 - 1.0}] $stack_right $ty1
lappend risers [list XSWVOUT_G $stack_left $stack_right [expr {$ty1 - 1.0}] m2]
set xc [expr {($mx0 + $mx1) / 2}]
lappend risers [list GATE_GND1 [expr {$xc - 1.0}] [expr {$xc + 1.0}] [expr {$my1 - 0.1}] m3]
set x [expr {[lindex $bbox 2] + 1.0}]

# Bottom row: drivers
foreach {driver input output} {
    gnd1 P1 GATE_GND1  gnd2 P1D GATE_GND2  i1 P2B GATE_I1
    i2 P2B GATE_I2  vdd1 P1D IN_VDD1  vdd2 P1D IN_VDD2
} {
    set middle MID_[string toupper $driver]
    set x [device xdrv_${driver}_xp1 driver_p1 bottom $middle $input VIN source $x]
    set x [device xdrv_${driver}_xn1 driver_n1 bottom $middle $input VSS source $x]
    set x [device xdrv_${driver}_xp2 driver_p2 bottom $output $middle VIN source $x]
    set x [device xdrv_${driver}_xn2 driver_n2 bottom $output $middle VSS source $x]
}

# Risers and tracks
foreach net $tracks {
    set xs {}
    foreach riser $risers {
        lassign $riser rnet r0 r1 ry layer
        if {$rnet ne $net} continue
        lassign $track($net) t0 t1
        if {$layer eq "m2"} {
            rect m2 $r0 $ry $r1 $t1
            via via2 $r0 [expr {$t0 + 0.05}] $r1 [expr {$t1 - 0.05}]
        } elseif {$layer eq "m3"} {
            rect m3 $r0 $ry $r1 $t1
        } else {
            rect m4 $r0 $t0 $r1 $ry
            via via3 $r0 [expr {$t0 + 0.05}] $r1 [expr {$t1 - 0.05}]
        }
        lappend xs $r0 $r1
    }
    if {$xs eq {}} continue
    set xs [lsort -real $xs]
    lassign $track($net) t0 t1
    rect m3 [expr {[lindex $xs 0] - 0.1}] $t0 [expr {[lindex $xs end] + 0.1}] $t1
    set left_end($net) [lindex $xs 0]
}

# Ports on their tracks
foreach net {VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B} {
    lassign $track($net) t0 t1
    place_box $left_end($net) $t0 [expr {$left_end($net) + 0.3}] $t1
    label $net c metal3
    port make
}

select top cell
gds write $build/tahboost_core.gds
quit -noprompt
