# tahboost_caps layout, drawn by Magic in batch into build/tahboost_caps.gds

# Capacitor arrays: unit W and L in um, columns, rows
# A 30 um unit, the generator's largest, is 1.818 pF. C1 and C2 take 55 units
# (99.99 pF) each and COUT 165 (299.98 pF), all 11 rows high.
set size {
    c1   {30 30  5 11}
    c2   {30 30  5 11}
    cout {30 30 15 11}
}

# Wiring (um)
set bar_width 2.0
set bar_gap 0.4
set array_gap 5.0
set ring_margin 2.0
set tap_length 40.0

set root [file dirname [file dirname [file normalize [info script]]]]
set build $root/build
file delete -force $build/mag_caps
file mkdir $build/mag_caps
cd $build/mag_caps

drc off
units internal
snap internal
load tahboost_caps -silent
box values 0 0 0 0

source $root/layout/drawing.tcl

proc label_port {net layer x0 y0 x1 y1} {
    place_box $x0 $y0 $x1 $y1
    label $net c $layer
    port make
}

# One capacitor: an array of units from the kit's generator with its lower
# left corner at x. The generator joins the top plates of each column on
# metal 4, and its own bottom-plate strips are left out because they would
# cross the top-plate bar. The gaps between units are filled with metal 3
# instead, so the bottom plates form one plate. The bar above the array takes
# the column strips, which reach 0.6 um past the plate, and keeps 0.4 um from
# the plate edge to clear the metal 4 over the bottom-plate contacts.
proc capacitor {name x} {
    global size bar_width bar_gap
    lassign [dict get $size $name] width length columns rows
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $width
    dict set p l $length
    dict set p nx $columns
    dict set p ny $rows
    dict set p bconnect 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 x$name {*}$p

    select cell x$name
    move_to $x 0
    set bbox [cell_bbox x$name]
    set plate [layer_bbox $bbox metal3]
    lassign $plate px0 py0 px1 py1
    rect m3 {*}$plate
    set bar [list $px0 [expr {$py1 + $bar_gap}] $px1 [expr {$py1 + $bar_gap + $bar_width}]]
    rect m4 {*}$bar
    return [list $plate $bar]
}

# Arrays left to right
set x 0
foreach name {c1 c2 cout} {
    lassign [capacitor $name $x] plate($name) bar($name)
    set x [expr {[lindex $plate($name) 2] + $array_gap}]
}

# Substrate tap ring on VSS around the block
# Without a tap the plates' capacitance to the substrate would end on a
# floating node of the extracted netlist.
lassign $plate(c1) left bottom
lassign $bar(cout) - - right top
set rx0 [expr {$left - $ring_margin}]
set ry0 [expr {$bottom - $ring_margin}]
set rx1 [expr {$right + $ring_margin}]
set ry1 [expr {$top + $ring_margin}]
place_box $rx0 $ry0 $rx1 $ry1
sky130::guard_ring_draw psc psd

# The ring meets the COUT plate, which is VSS, through a via stack below it
lassign $plate(cout) cx0 cy0 cx1 cy1
set tap_left [expr {($cx0 + $cx1 - $tap_length) / 2}]
set tap_right [expr {$tap_left + $tap_length}]
place_box $tap_left [expr {$ry0 - 0.085}] $tap_right [expr {$ry0 + 0.085}]
sky130::mcon_draw horz
place_box $tap_left [expr {$ry0 - 0.15}] $tap_right [expr {$ry0 + 0.15}]
sky130::via1_draw
place_box $tap_left [expr {$ry0 - 0.15}] $tap_right [expr {$ry0 + 0.15}]
sky130::via2_draw
rect m3 $tap_left [expr {$ry0 - 0.2}] $tap_right [expr {$cy0 + 0.1}]

# Ports: top plates on their bars, bottom plates at the upper left of their plates
foreach {net layer shape} {
    C1T metal4 bar(c1)  C1B metal3 plate(c1)  C2T metal4 bar(c2)
    C2B metal3 plate(c2)  VOUT metal4 bar(cout)
} {
    lassign [set $shape] x0 - - y1
    label_port $net $layer $x0 [expr {$y1 - 0.3}] [expr {$x0 + 0.3}] $y1
}
label_port VSS metal3 $tap_left [expr {$ry0 - 0.2}] [expr {$tap_left + 0.3}] [expr {$ry0 + 0.1}]

select top cell
gds write $build/tahboost_caps.gds
quit -noprompt
