# Drawing helpers shared by the block scripts

# Coordinates are in um here and go to Magic in internal units, on its grid.
# The kit's drawing routines expect internal units as well.
proc place_box {x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {round([magic::u2i $value])}}]
}

proc move_to {x y} {
    move to {*}[lmap value [list $x $y] {expr {round([magic::u2i $value])}}]
}

proc microns {values} {
    lmap value $values {magic::i2u $value}
}

proc rect {layer x0 y0 x1 y1} {
    place_box $x0 $y0 $x1 $y1
    paint $layer
}

# via1, via2 or via3 through the kit's own drawing routine, which adds the metal enclosure
proc via {kind x0 y0 x1 y1} {
    place_box $x0 $y0 $x1 $y1
    sky130::${kind}_draw
}

proc net_width {net} {
    global wide_nets wide narrow
    expr {[lsearch -exact $wide_nets $net] >= 0 ? $wide : $narrow}
}

proc cell_bbox {name} {
    select cell $name
    microns [box values]
}

proc layer_bbox {bbox layer} {
    select clear
    place_box {*}$bbox
    select area $layer
    set result [microns [select bbox]]
    select clear
    return $result
}

# Gate bar over a device's poly contacts with its via on the outer side, and
# the gate's riser: on metal 2 from the via for the bottom row, on metal 4 from
# a via stack for the top row. The stack sits off the gate bar, away from the
# source and drain bars, and is large enough for the minimum metal-3 area.
proc gate_contact {gate row facing px0 py0 px1 py1} {
    global risers
    rect m1 [expr {$px0 - 0.06}] [expr {$py0 - 0.03}] [expr {$px1 + 0.06}] [expr {$py1 + 0.03}]
    set xg [expr {($px0 + $px1) / 2}]
    if {$facing eq "north"} {
        set gate_via [list [expr {$xg - 0.13}] $py0 [expr {$xg + 0.13}] [expr {$py0 + 0.26}]]
    } else {
        set gate_via [list [expr {$xg - 0.13}] [expr {$py1 - 0.26}] [expr {$xg + 0.13}] $py1]
    }
    via via1 {*}$gate_via

    set wg [net_width $gate]
    set g0 [expr {$xg - $wg / 2}]
    set g1 [expr {$xg + $wg / 2}]
    if {$row eq "bottom"} {
        lappend risers [list $gate $g0 $g1 [lindex $gate_via 1] m2]
    } else {
        set yc [expr {$py1 - 0.2}]
        via via2 [expr {$xg - 0.25}] [expr {$yc - 0.25}] [expr {$xg + 0.25}] [expr {$yc + 0.25}]
        via via3 [expr {$xg - 0.25}] [expr {$yc - 0.25}] [expr {$xg + 0.25}] [expr {$yc + 0.25}]
        lappend risers [list $gate $g0 $g1 [expr {$yc + 0.25}] m4]
    }
}
