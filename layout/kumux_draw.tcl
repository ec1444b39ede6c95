# drawing procedures shared by the block scripts, all in microns

proc kumux_rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc kumux_via1 {x y} {
    kumux_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    kumux_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    kumux_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# one of the kit's drawing procedures (sky130::NAME_draw) over an area; they read the box
# in internal units and draw nothing under any other
proc kumux_kit_draw {name x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    set saved [units]
    units internal
    sky130::${name}_draw
    units {*}$saved
}

# via2 and via3 of the kit's minimum size, with the kit's metal surrounds
proc kumux_via2 {x y} {
    kumux_kit_draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc kumux_via3 {x y} {
    kumux_kit_draw via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# gencell places its instance by the bounding box, so the instance is put
# back with the device origin on the given point
proc kumux_generated {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type ${name}_generated {*}$args
    set cell [instance list celldef ${name}_generated]
    select cell ${name}_generated
    delete
    box $x $y $x $y
    getcell $cell child 0 0
    identify $name
    select clear
}

# the instance's own origin goes on (x, y); flipped left to right, that origin is its
# lower-right corner
proc kumux_place {cell name x y {orientation {}}} {
    box $x $y $x $y
    getcell $cell {*}$orientation child 0 0
    identify $name
    select clear
}

# a pin of a placed subcell, moved into the parent, flipped left to right when mirror is set
proc kumux_subcell_pin {cell pin x y {mirror {}}} {
    lassign [dict get $::kumux_pins($cell) $pin] layer x1 y1 x2 y2
    if {$mirror eq ""} {
        return [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return [list $layer [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]
}

# each pin drawn and labelled on its own shape, the caller's units put back and the pin
# table kept for the cells above
proc kumux_finish {cell pins units} {
    dict for {name shape} $pins {
        kumux_rect {*}$shape
        label $name center [lindex $shape 0]
    }
    select clear
    box 0 0 0 0
    units {*}$units
    set ::kumux_pins($cell) $pins
}

proc kumux_cell_size {cell} {
    set parent [cellname list self]
    load $cell
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load $parent
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# the block scripts of the subcells, each sourced once, with their pin tables
proc kumux_require {parent cells} {
    foreach cell $cells {
        if {[cellname list exists $cell] == 0} {
            uplevel #0 [list source [file join [file dirname [info script]] $cell.tcl]]
        }
        if {![info exists ::kumux_pins($cell)]} {
            error "$parent: $cell is loaded but its pins are unknown"
        }
    }
}
