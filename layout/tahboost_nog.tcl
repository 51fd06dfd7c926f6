# tahboost_nog layout, drawn by Magic in batch into build/tahboost_nog.gds

# Device sizes: kind, W and L in um, one finger each
# Every L is 0.5 um, where the lvt NMOS threshold no longer rises with the
# halo implant and the lvt PMOS leaks a tenth of what it does at 0.35 um.
dict set size mp0  {pfet_01v8_lvt 2    0.5}   ;# CLKB drives the 12 um MP1A
dict set size mn0  {nfet_01v8_lvt 2    0.5}   ;# as MP0
dict set size mp1a {pfet_01v8_lvt 12   0.5}   ;# P1 pull-up, drives the head of R1A
dict set size mp1b {pfet_01v8_lvt 12   0.5}   ;# in series with MP1A, as wide
dict set size mn1a {nfet_01v8_lvt 2.5  0.5}   ;# ends phase 1 against PMOS leakage at 0.3 V
dict set size mn1b {nfet_01v8_lvt 0.42 0.5}   ;# minimum, keeps PH2_DLY light
dict set size mp4a {pfet_01v8_lvt 2    0.5}   ;# P1D falls before P2B at 0.4 V
dict set size mp4b {pfet_01v8_lvt 0.42 0.5}   ;# minimum, keeps P1_TAP light
dict set size mn4a {nfet_01v8_lvt 4.0  0.5}   ;# the delay is the P1_TAP ramp, not P1DB wiring
dict set size mn4b {nfet_01v8_lvt 4.0  0.5}   ;# as MN4A
dict set size mp5  {pfet_01v8_lvt 1    0.5}   ;# P1D rise not timing critical
dict set size mn5  {nfet_01v8_lvt 1.3  0.5}   ;# P1D fall against the P2B fall
dict set size mp6a {pfet_01v8_lvt 12   0.5}   ;# PH2 pull-up, drives the head of R2
dict set size mp6b {pfet_01v8_lvt 12   0.5}   ;# in series with MP6A, as wide
dict set size mn6a {nfet_01v8_lvt 2.5  0.5}   ;# ends phase 2, as MN1A
dict set size mn6b {nfet_01v8_lvt 0.42 0.5}   ;# minimum, keeps P1_DLY light
dict set size mp7  {pfet_01v8_lvt 1    0.5}   ;# slow P2B rise trims the phase-2 dead time
dict set size mn7  {nfet_01v8_lvt 2    0.5}   ;# P2B fall ends the phase-1 dead time

# Delay resistors: length in um of res_high_po_0p35
dict set resistor r1a 250    ;# P1 to the P1D delay tap
dict set resistor r1b 1650   ;# with R1A, the P1D-to-P2B dead time
dict set resistor r2  1900   ;# the P2B-to-P1 dead time

# Wiring (um)
set wide_nets {VIN VSS}
set wide 1.0
set narrow 0.5
set track_space 0.4
set bar_height 1.0
set row_gap 1.0
set column_gap 1.0
set snake_gap 0.5

# Magic extracts a kit snake of nx fingers of length l as nx l + 0.13 (nx - 1)
# - 4.16 um, because its end contacts sit inside the first and last finger and
# each bend adds a little. The finger length is set from that, so that the
# extraction gives the schematic's length. Across its fingers a snake takes
# 0.83 um a finger and 1.18 um more for its guard ring.
set snake_heads 4.16
set snake_bend 0.13
set snake_pitch 0.83
set snake_frame 1.18

set root [file dirname [file dirname [file normalize [info script]]]]
set build $root/build
file delete -force $build/mag_nog
file mkdir $build/mag_nog
cd $build/mag_nog

drc off
units internal
snap internal
load tahboost_nog -silent
box values 0 0 0 0

source $root/layout/drawing.tcl

# Channel tracks, bottom to top. The nets of the NOR1 side and of the NOR2
# side alternate, so that no two phase nets that overlap run side by side.
set tracks {VSS P1 PH2 P1_TAP P1_DLY PH2_DLY P2B CLKB P1D CLK P1DB VIN}
set y $row_gap
foreach net $tracks {
    set width [net_width $net]
    set track($net) [list $y [expr {$y + $width}]]
    set y [expr {$y + $width + $track_space}]
}
set channel_top [expr {$y - $track_space + $row_gap}]

# Risers into the channel: net, x0, x1, the y they start from, and their layer
set risers {}

# A stack of single-finger devices in series, left to right, each given as
# {name part left gate right} with the nets of its left and right stripes.
# The stack sits in a slot with a riser column for its outer left net, which
# must be the body, and one for its outer right net. Neighbours share a side
# of their guard ring, so the devices of a stack must have the same W and L.
# Bottom-row devices face north with their gate contacts on top; top-row
# devices face south.
proc stack {row devices x {margin 0.3}} {
    global risers channel_top size bar_height
    set facing [expr {$row eq "bottom" ? "north" : "south"}]
    set left_net [lindex $devices 0 2]
    set right_net [lindex $devices end 4]
    set wl [net_width $left_net]
    set wr [net_width $right_net]
    set column_left [list [expr {$x + 0.3}] [expr {$x + 0.3 + $wl}]]
    set next_left [expr {$x + 0.3 + $wl + $margin}]
    set stripes {}

    foreach device $devices {
        lassign $device name part left gate right
        lassign [dict get $size $part] kind width length
        set type [expr {[string match p* $kind] ? "p" : "n"}]
        set p [sky130::sky130_fd_pr__${kind}_defaults]
        dict set p w $width
        dict set p l $length
        dict set p nf 1
        dict set p topc [expr {$facing eq "north"}]
        dict set p botc [expr {$facing eq "south"}]
        # Only the body via needs metal on the ring, and metal along the
        # other sides would load the stripes beside them.
        dict set p viagl [expr {[info exists ring_right] ? 0 : 100}]
        dict set p viagr 0
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${kind} $name {*}$p

        # place against the previous device, its ring's left side on the
        # previous ring's right side
        lassign [cell_bbox $name] bx0 by0 bx1 by1
        set ring_type [expr {$type eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
        lassign [layer_bbox [list $bx0 $by0 $bx1 $by1] $ring_type] rx0 ry0 rx1 ry1
        set bottom [expr {$row eq "bottom" ? -($by1 - $by0) : $channel_top}]
        if {[info exists ring_right]} {
            set left [expr {$ring_right - 0.17 - ($rx0 - $bx0)}]
        } else {
            set left $next_left
        }
        select cell $name
        move_to $left $bottom
        set bbox [cell_bbox $name]
        lassign $bbox bx0 by0 bx1 by1
        lassign [layer_bbox $bbox $ring_type] rx0 ry0 rx1 ry1
        if {![info exists ring_left]} {
            set ring_left [expr {$rx0 + 0.085}]
        }
        set ring_right $rx1

        lassign [layer_bbox $bbox ${type}diffc] dx0 dy0 dx1 dy1
        lassign [layer_bbox $bbox polycont] px0 py0 px1 py1

        # Stripe vias at the channel end. The bars cover no more of the
        # stripes than they need, to keep the phase nets light, and narrow
        # devices get bars tall enough for one via.
        set span [expr {$dy1 - $dy0}]
        set half [expr {max(min($span, $bar_height) / 2, 0.18)}]
        set inset [expr {min($half, $span / 2)}]
        set middle [expr {$facing eq "north" ? $dy1 - $inset : $dy0 + $inset}]
        set bar [list [expr {$middle - $half}] [expr {$middle + $half}]]
        foreach xs [list [expr {$dx0 + 0.085}] [expr {$dx1 - 0.085}]] {
            via via1 [expr {$xs - 0.13}] [expr {$middle - $half + 0.05}] [expr {$xs + 0.13}] [expr {$middle + $half - 0.05}]
            lappend stripes $xs
        }

        gate_contact $gate $row $facing $px0 $py0 $px1 $py1
    }

    # Bars on metal 2: the outer left net to the first stripe, each inner net
    # from one device's right stripe to the next device's left stripe, and the
    # last stripe to the outer right net. Their rows span every device.
    set column_right [list [expr {$bx1 + $margin}] [expr {$bx1 + $margin + $wr}]]
    set ends [list [lindex $column_left 0]]
    foreach {left right} $stripes {
        lappend ends [expr {$left + 0.2}] [expr {$right - 0.2}]
    }
    lappend ends [lindex $column_right 1]
    foreach {from to} $ends {
        rect m2 $from [lindex $bar 0] $to [lindex $bar 1]
    }

    # body ring to the left bar
    via via1 [expr {$ring_left - 0.13}] [expr {[lindex $bar 0] + 0.05}] [expr {$ring_left + 0.13}] [expr {[lindex $bar 1] - 0.05}]

    # risers of the outer nets: bottom row on metal 2 from the bar up, top
    # row on metal 4 from a stack down
    lassign $bar b0 b1
    set stack_half [expr {max(($b1 - $b0) / 2 - 0.05, 0.25)}]
    foreach {net column} [list $left_net $column_left $right_net $column_right] {
        lassign $column c0 c1
        if {$row eq "bottom"} {
            lappend risers [list $net $c0 $c1 $b0 m2]
        } else {
            set s0 [expr {$middle - $stack_half}]
            set s1 [expr {$middle + $stack_half}]
            rect m2 $c0 $s0 $c1 $s1
            via via2 $c0 $s0 $c1 $s1
            via via3 $c0 $s0 $c1 $s1
            lappend risers [list $net $c0 $c1 $s1 m4]
        }
    }
    return [expr {[lindex $column_right 1] + 0.3}]
}

# Resistor column: R1A, R1B and R2 stacked, each snake on its side. R1A has
# an even number of fingers, so that both its ends face the NOR1 side, and
# R1B and R2 an odd number, so that each runs from one side to the other.
# The column is as tall as the rows on its left, and the ends and the top
# side of each guard ring reach risers in the gaps on metal 1.
proc snake_column {snakes x} {
    global resistor risers block_y0 block_y1 track_space
    global snake_heads snake_bend snake_frame snake_pitch snake_gap column_gap

    # risers of the left gap, VSS nearest the column, then the right gap's
    set left_nets {}
    set right_nets {}
    foreach {name top_net bottom_net bottom_side} $snakes {
        lappend left_nets $top_net
        lappend ${bottom_side}_nets $bottom_net
    }
    set left_nets [concat [lsort -unique $left_nets] VSS]
    set right_nets [lsort -unique $right_nets]
    foreach net $left_nets {
        set riser($net) [list $x [expr {$x + [net_width $net]}]]
        set x [expr {$x + [net_width $net] + $track_space}]
    }
    set column_left [expr {$x - $track_space + $column_gap}]

    # Fingers: one or two to start with, then two more at a time for the
    # snake with the longest fingers while the column still fits the rows
    set count [expr {[llength $snakes] / 4}]
    set room [expr {$block_y1 - $block_y0 - $count * $snake_frame - ($count - 1) * $snake_gap}]
    set fingers_max [expr {int($room / $snake_pitch)}]
    set used 0
    foreach {name top_net bottom_net bottom_side} $snakes {
        set fingers($name) [expr {$bottom_side eq "left" ? 2 : 1}]
        incr used $fingers($name)
    }
    while {$used + 2 <= $fingers_max} {
        set longest {}
        foreach {name top_net bottom_net bottom_side} $snakes {
            set finger [expr {([dict get $resistor $name] + $snake_heads) / $fingers($name)}]
            if {$longest eq {} || $finger > $longest_finger} {
                set longest $name
                set longest_finger $finger
            }
        }
        incr fingers($longest) 2
        incr used 2
    }

    set top $block_y1
    set column_right $column_left
    foreach {name top_net bottom_net bottom_side} $snakes {
        set length [dict get $resistor $name]
        set finger [expr {($length + $snake_heads - $snake_bend * ($fingers($name) - 1)) / $fingers($name)}]
        set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
        dict set p l [format %.2f $finger]
        dict set p nx $fingers($name)
        dict set p snake 1
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 x$name {*}$p
        select cell x$name
        clockwise 90
        lassign [cell_bbox x$name] bx0 by0 bx1 by1
        select cell x$name
        move_to $column_left [expr {$top - ($by1 - $by0)}]
        set bbox [cell_bbox x$name]
        lassign $bbox bx0 by0 bx1 by1
        set top [expr {$by0 - $snake_gap}]
        set column_right [expr {max($column_right, $bx1)}]

        # end contacts: the first finger's on top at the left, the last
        # finger's at the bottom on either side
        set width [dict get $p w]
        set middle [expr {($bx0 + $bx1) / 2}]
        lassign [layer_bbox [list $bx0 $by0 $middle $by1] xpolycontact] cx0 cy0 cx1 cy1
        set ends [list $top_net $cx0 $cx1 [expr {$cy1 - $width}] $cy1]
        if {$bottom_side eq "right"} {
            lassign [layer_bbox [list $middle $by0 $bx1 $by1] xpolycontact] cx0 cy0 cx1 cy1
        }
        lappend ends $bottom_net $cx0 $cx1 $cy0 [expr {$cy0 + $width}]
        foreach {net x0 x1 y0 y1} $ends {
            place_box $x0 $y0 $x1 $y1
            sky130::mcon_draw horz
            lappend stubs [list $net $x0 $x1 $y0 $y1]
        }

        # guard ring to VSS along the left end of its top side
        lassign [layer_bbox $bbox psubdiffcont] rx0 ry0 rx1 ry1
        place_box $rx0 [expr {$ry1 - 0.17}] [expr {$rx0 + 2.0}] $ry1
        sky130::mcon_draw horz
        lappend stubs [list VSS $rx0 [expr {$rx0 + 2.0}] [expr {$ry1 - 0.17}] $ry1]
    }

    set x [expr {$column_right + $column_gap}]
    foreach net $right_nets {
        set riser($net) [list $x [expr {$x + [net_width $net]}]]
        set x [expr {$x + [net_width $net] + $track_space}]
    }

    # metal 1 from each contact row across the gap to its riser, and its via
    foreach stub $stubs {
        lassign $stub net x0 x1 y0 y1
        lassign $riser($net) r0 r1
        set xv [expr {($r0 + $r1) / 2}]
        set yv [expr {($y0 + $y1) / 2}]
        rect m1 [expr {min($xv - 0.18, $x0)}] [expr {$y0 - 0.03}] [expr {max($xv + 0.18, $x1)}] [expr {$y1 + 0.03}]
        via via1 [expr {$xv - 0.13}] [expr {$yv - 0.13}] [expr {$xv + 0.13}] [expr {$yv + 0.13}]
        lappend risers [list $net $r0 $r1 $yv m2]
    }
    return [expr {$x - $track_space + 0.3}]
}

proc rows {top bottom x} {
    set top_x $x
    foreach devices $top {
        set top_x [stack top $devices $top_x]
    }
    set bottom_x $x
    foreach devices $bottom {
        set bottom_x [stack bottom $devices $bottom_x]
    }
    expr {max($top_x, $bottom_x)}
}

# NOR1 side: clock inverter, NAND and P1D inverter, NOR1 next to the column
set x [rows {
    {{xmp0 mp0 VIN CLK CLKB}}
    {{xmp4a mp4a VIN P1 P1DB}}
    {{xmp4b mp4b VIN P1_TAP P1DB}}
    {{xmp5 mp5 VIN P1DB P1D}}
    {{xmp1a mp1a VIN CLKB NOR1_MID} {xmp1b mp1b NOR1_MID PH2_DLY P1}}
} {
    {{xmn0 mn0 VSS CLK CLKB}}
    {{xmn4b mn4b VSS P1 NAND_MID} {xmn4a mn4a NAND_MID P1_TAP P1DB}}
    {{xmn5 mn5 VSS P1DB P1D}}
    {{xmn1a mn1a VSS CLKB P1}}
    {{xmn1b mn1b VSS PH2_DLY P1}}
} 0]

select top cell
lassign [microns [box values]] block_x0 block_y0 block_x1 block_y1
set x [snake_column {
    r1a P1 P1_TAP left
    r1b P1_TAP P1_DLY right
    r2 PH2_DLY PH2 right
} $x]

# NOR2 side: NOR2 next to the column, P2B inverter
rows {
    {{xmp6a mp6a VIN CLK NOR2_MID} {xmp6b mp6b NOR2_MID P1_DLY PH2}}
    {{xmp7 mp7 VIN PH2 P2B}}
} {
    {{xmn6b mn6b VSS P1_DLY PH2}}
    {{xmn6a mn6a VSS CLK PH2}}
    {{xmn7 mn7 VSS PH2 P2B}}
} $x

# Risers and tracks
foreach net $tracks {
    set xs {}
    foreach riser $risers {
        lassign $riser rnet r0 r1 ry layer
        if {$rnet ne $net} continue
        lassign $track($net) t0 t1
        rect $layer $r0 [expr {min($ry, $t0)}] $r1 [expr {max($ry, $t1)}]
        if {$layer eq "m2"} {
            via via2 $r0 [expr {$t0 + 0.05}] $r1 [expr {$t1 - 0.05}]
        } else {
            via via3 $r0 [expr {$t0 + 0.05}] $r1 [expr {$t1 - 0.05}]
        }
        lappend xs $r0 $r1
    }
    set xs [lsort -real $xs]
    lassign $track($net) t0 t1
    rect m3 [expr {[lindex $xs 0] - 0.1}] $t0 [expr {[lindex $xs end] + 0.1}] $t1
    set left_end($net) [lindex $xs 0]
}

# Ports on their tracks
foreach net {VIN VSS CLK P1 P1D P2B} {
    lassign $track($net) t0 t1
    place_box $left_end($net) $t0 [expr {$left_end($net) + 0.3}] $t1
    label $net c metal3
    port make
}

select top cell
gds write $build/tahboost_nog.gds
quit -noprompt
