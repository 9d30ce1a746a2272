# Drawing words shared by the layout scripts (sourced from the project's root); coordinates in um.
# rect: a painted box; at: a box centred on a point, for the kit's via procedures; device: a kit generator
# drawn into a cell of its own (the generators draw at the cell's origin); place: an instance of such a cell.
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc at {x y w h} {             ;# a box of w x h centred on (x, y), for the kit's via procedures
    box values [expr {$x - $w/2.0}]um [expr {$y - $h/2.0}]um [expr {$x + $w/2.0}]um [expr {$y + $h/2.0}]um
}
proc device {cell gen params} {  ;# a kit generator drawn into a cell of its own, origin at its centre
    load $cell
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
}
proc place {cell x y} { getcell $cell child 0 0 parent ${x}um ${y}um }
