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
