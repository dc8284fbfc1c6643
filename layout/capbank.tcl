set capbank_deck [file normalize [file join [file dirname [info script]] .. spice capbank.spice]]

# plates of every unit, keyed by row and column, as spice/capbank.py placed them
proc capbank_sites {} {
    set sites {}
    set channel [open $::capbank_deck]
    foreach line [split [read $channel] \n] {
        if {[regexp {^xc_r(\d+)_c(\d+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1} $line -> row column top bottom]} {
            dict set sites $row $column [list $top $bottom]
        }
    }
    close $channel
    return $sites
}

# a capbank.mag left by an earlier run is read back by load, so start from an empty cell
proc capbank_clear {} {
    box [um -1000] [um -1000] [um 1000] [um 1000]
    select area
    delete
    select clear
}

proc draw_capbank {} {
    load capbank
    capbank_clear
    set sites [capbank_sites]
    set rows [dict size $sites]
    set columns [dict size [dict get $sites 0]]

    # unit footprint from the generator: metal3 plate 5.86 x 4.4, capm inset by 0.2,
    # and its own via3 strap to the bottom plate at x 5.36 to 5.84
    set pitch 9.0
    set unit_width 5.86
    set unit_height 4.4
    set left 11.5
    set bottom 5.4
    set height [expr {$bottom + ($rows - 1) * $pitch + $unit_height}]
    set width [expr {$left + ($columns - 1) * $pitch + $unit_width}]

    set bottom_nets {sp fp sn fn}
    # with the lines in this order along a column, the wiring adds the same capacitance per unit
    # to cs and cf (within 1% on both halves), so the bank keeps its 19/20 ratio
    set line_order {fp sp sn fn}
    set offsets {tp 4 tn 8 sp 12 sn 16 fp 20 fn 24 vss 28}
    set bus_y {sp 0.3 fp 1.5 sn 2.7 fn 3.9}
    set riser_x {sp 1.5 sn 2.5 fp 3.5 fn 4.5 vss 5.5}
    # the tp riser starts 6.6 um higher and ends 4 um higher than the tn riser;
    # placing it 2.6 um further from the pins gives both summing nodes the same wire length
    set top_x {tn 7.0 tp 9.6}
    foreach {net offset} $offsets {
        dict set pin_y $net [expr {$height - $offset}]
    }

    # units
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            device sky130_fd_pr__cap_mim_m3_1 xc_r${row}_c${column} \
                [expr {$left + $column * $pitch}] [expr {$bottom + $row * $pitch}] w 4 l 4
        }
    }

    set line_left [expr {[dict get $top_x tn] - 0.4}]
    set line_right [expr {$left + ($columns - 2) * $pitch + 2.7}]
    set column_top [expr {$bottom + ($rows - 2) * $pitch + 7.0}]

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$bottom + $row * $pitch}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$left + $column * $pitch}]
            lassign [dict get $sites $row $column] top plate

            # dummies tie the top plate to their own bottom strap and join their neighbours
            if {$top eq "vss"} {
                rect metal4 [expr {$x + 3.9}] [expr {$y + 1.7}] [expr {$x + 5.6}] [expr {$y + 2.7}]
                if {$column + 1 < $columns && [lindex [dict get $sites $row [expr {$column + 1}]] 0] eq "vss"} {
                    rect metal3 [expr {$x + 5.5}] [expr {$y + 1.5}] [expr {$x + $pitch + 0.3}] [expr {$y + 2.9}]
                }
                if {$row + 1 < $rows && [lindex [dict get $sites [expr {$row + 1}] $column] 0] eq "vss"} {
                    rect metal3 [expr {$x + 1.5}] [expr {$y + 4.0}] [expr {$x + 2.9}] [expr {$y + $pitch + 0.4}]
                }
                continue
            }

            # top plate up to tp or down to tn
            if {$top eq "tp"} {
                rect metal4 [expr {$x + 1.7}] [expr {$y + 3.6}] [expr {$x + 2.7}] [expr {$y + 5.9}]
            } else {
                rect metal4 [expr {$x + 1.7}] [expr {$y - 1.5}] [expr {$x + 2.7}] [expr {$y + 0.8}]
            }

            # bottom plate down to its line, the outer two through a short stub
            set line_x [expr {$x + 4.65 + 0.7 * [lsearch $line_order $plate]}]
            if {$line_x + 0.205 > $x + $unit_width} {
                rect metal3 [expr {$x + 5.5}] [expr {$y + 1.9}] [expr {$line_x + 0.205}] [expr {$y + 2.5}]
            }
            via m3contact $line_x [expr {$y + 2.2}]
        }
    }

    # top-plate lines, tp above every active row and tn below it
    # every line runs on to the tn riser, so each line crosses the riser of the other net once
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y [expr {$bottom + $row * $pitch}]
        foreach net {tp tn} low [list [expr {$y + 5.1}] [expr {$y - 1.5}]] {
            rect metal4 $line_left $low $line_right [expr {$low + 0.8}]
            via via3 [dict get $top_x $net] [expr {$low + 0.4}]
            dict lappend top_lines $net [expr {$low + 0.4}]
        }
    }

    # top-plate risers to the pins
    foreach net {tp tn} {
        set x [dict get $top_x $net]
        set y [dict get $pin_y $net]
        rect metal3 [expr {$x - 0.4}] [expr {[lindex [dict get $top_lines $net] 0] - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.3}]
        rect metal3 0 [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
    }

    # bottom-plate lines along the right side of every active column, buses below the array
    for {set column 1} {$column < $columns - 1} {incr column} {
        foreach net $bottom_nets {
            set x [expr {$left + $column * $pitch + 4.65 + 0.7 * [lsearch $line_order $net]}]
            rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $column_top
            via m3contact $x [dict get $bus_y $net]
        }
    }
    set bus_right [expr {$left + ($columns - 2) * $pitch + 4.65 + 2.1 + 0.3}]
    foreach net $bottom_nets {
        set y [dict get $bus_y $net]
        set x [dict get $riser_x $net]
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.3}] $bus_right [expr {$y + 0.3}]
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {[dict get $pin_y $net] + 0.3}]
        via m3contact $x $y
    }

    # dummy ring to vss through the lower left unit
    set x [dict get $riser_x vss]
    set y [expr {$bottom + 2.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$left + 0.5}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {[dict get $pin_y vss] + 0.3}]
    via m3contact $x $y

    # left-edge pins
    foreach {net offset} $offsets {
        set y [dict get $pin_y $net]
        if {$net ni {tp tn}} {
            set x [dict get $riser_x $net]
            rect metal3 0 [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
            via m3contact $x $y
        }
        set ::pin(capbank,$net) [list metal3 0 [format %.3f [expr {$y - 0.3}]] 1.2 [format %.3f [expr {$y + 0.3}]]]
        pin $net {*}$::pin(capbank,$net)
    }

    set ::size(capbank) [list [format %.3f $width] [format %.3f $height]]
    save capbank
}
