# drawing primitives shared by the layout scripts; coordinates in microns

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc erase_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# cut sizes and metal enclosures that meet both Magic's and KLayout's rules
array set via_rule {
    viali      {0.17 locali metal1 0.08 0.06}
    m2contact  {0.26 metal1 metal2 0.06 0.04}
    m3contact  {0.28 metal2 metal3 0.06 0.065}
    via3       {0.32 metal3 metal4 0.06 0.065}
    via4       {1.18 metal4 metal5 0.12 0.12}
}

# a via of one cut centred at x y, with its lower and upper metals
proc via {type x y} {
    global via_rule
    lassign $via_rule($type) size lower upper below above
    set half [expr {$size / 2.0}]
    rect $lower [expr {$x - $half - $below}] [expr {$y - $half - $below}] \
        [expr {$x + $half + $below}] [expr {$y + $half + $below}]
    rect $upper [expr {$x - $half - $above}] [expr {$y - $half - $above}] \
        [expr {$x + $half + $above}] [expr {$y + $half + $above}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from one metal up to another at x y, e.g. stack x y metal1 metal3
proc stack {x y from to} {
    set order {locali metal1 metal2 metal3 metal4 metal5}
    set contacts {viali m2contact m3contact via3 via4}
    for {set level [lsearch $order $from]} {$level < [lsearch $order $to]} {incr level} {
        via [lindex $contacts $level] $x $y
    }
}

# a port label on metal, in the cell being edited
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# a device from the kit's generator, placed with its lower left corner at x y; returns the instance name
proc device {type name x y args} {
    box [um 0] [um 0] [um 0] [um 0]
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    move to [um $x] [um $y]
    select clear
    return $name
}
