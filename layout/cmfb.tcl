# a stale .mag in the working folder is read back by load, so every cell starts empty
proc cmfb_clear {} {
    box [um -1000] [um -1000] [um 1000] [um 1000]
    select area
    delete
    select clear
}

proc cmfb_clamp {name w source drain} {
    return [list fet $name nfet_01v8 $w 0.15 1 pd $source $drain]
}

# tgate_cmfb has the sizes of the clear variant
proc cmfb_draw_switches {} {
    load cmfb_switches
    cmfb_clear
    set clamps [list \
        [cmfb_clamp c1 1 vcm outp] [cmfb_clamp c2 1 vcm outn] [cmfb_clamp c3 1 vcm ap] [cmfb_clamp c4 1 vcm an] \
        [cmfb_clamp c5 0.42 vss cmfb] [cmfb_clamp c6 0.42 vss bp] [cmfb_clamp c7 0.42 vss bn]]
    set rows [list \
        [switches_row phi1 phi1b inv {{g1 clear ap vcm} {g2 clear an vcm} {g3 clear bp cmref} {g4 clear bn cmref}}] \
        [dict create en pd enb {} items $clamps] \
        [switches_row phi2 phi2b inv {{g5 clear ap outp} {g6 clear an outn} {g7 clear bp cmfb} {g8 clear bn cmfb}}]]
    set left {{vdd 1 all} {phi1 1 all} {phi2 1 all} {pd 1 all} {vcm 1 all} {cmref 1 all}}
    set right {{vss 1 all} {outp 1 all} {outn 1 all} {cmfb 1 all} {ap 0 all} {an 0 all} {bp 0 all} {bn 0 all}}

    # each side pin lies on a track of its own net or between the rows, where no other track crosses its line.
    # cmfb takes the empty vdd slot of the clamp row, which becomes the axis of the capacitor array.
    set sides {bn 18.47 an 16.58 outn 15.48 cmfb 14.38 outp 13.28 ap 12.18 bp 10.53}
    switches_draw cmfb_switches $left $right $rows $sides
}

proc cmfb_side {net} {
    lassign $::pin(cmfb_switches,$net,side) layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc cmfb_check {net y low high} {
    if {$y < $low - 0.001 || $y > $high + 0.001} {
        error "the $net side pin at $y misses its capacitor ($low to $high)"
    }
}

proc draw_cmfb {} {
    cmfb_draw_switches
    load cmfb
    cmfb_clear
    lassign $::size(cmfb_switches) switch_width height

    # switches at the origin
    box 0 0 0 0
    getcell cmfb_switches
    identify xswitches
    select clear
    set axis [cmfb_side cmfb]

    # unit geometry of the generator at w = l = 4: metal3 plate 5.86 x 4.4, capm inset by 0.2,
    # top plate contact on metal4 from 0.4 to 4.0, bottom-plate strap on metal4 from 5.36 to 5.84
    set unit_width 5.86
    set unit_height 4.4
    set row_gap 1.2
    set left [expr {$switch_width + 1.2}]
    # capm faces the centre on both columns, and a via3 landing between them must keep 1.34 um from either
    set pad_x [expr {$left + 7.25}]
    set right [expr {$left + 8.65}]
    set width [expr {$right + $unit_width}]

    # rows from the bottom, n units below the axis and p units above it
    set row_y [list \
        [expr {$axis - $row_gap * 1.5 - $unit_height * 2}] \
        [expr {$axis - $row_gap / 2.0 - $unit_height}] \
        [expr {$axis + $row_gap / 2.0}] \
        [expr {$axis + $row_gap * 1.5 + $unit_height}]]
    set units {{xsn1 xrn1} {xsn2 xrn2} {xsp2 xrp2} {xsp1 xrp1}}

    # units, the sense column mirrored so that both columns turn their top plates to the centre
    foreach y $row_y pair $units {
        lassign $pair sense refresh
        device sky130_fd_pr__cap_mim_m3_1 $sense $left $y w 4 l 4
        select cell $sense
        sideways
        select clear
        device sky130_fd_pr__cap_mim_m3_1 $refresh $right $y w 4 l 4
    }
    lassign $row_y y0 y1 y2 y3

    # bottom-plate straps joined in pairs
    foreach {x1 x2} [list [expr {$left + 0.02}] [expr {$left + 0.5}] [expr {$right + 5.36}] [expr {$right + 5.84}]] {
        rect metal4 $x1 [expr {$y0 + 4.0}] $x2 [expr {$y1 + 0.4}]
        rect metal4 $x1 [expr {$y2 + 4.0}] $x2 [expr {$y3 + 0.4}]
    }

    # top plates: one cmfb spine down the sense column, bp and bn joined in pairs
    rect metal4 [expr {$left + 2.5}] [expr {$y0 + 1.0}] [expr {$left + 4.8}] [expr {$y3 + 3.4}]
    rect metal4 [expr {$right + 1.0}] [expr {$y0 + 3.4}] [expr {$right + 3.3}] [expr {$y1 + 1.0}]
    rect metal4 [expr {$right + 1.0}] [expr {$y2 + 3.4}] [expr {$right + 3.3}] [expr {$y3 + 1.0}]

    # sense bottom plates straight on metal3 from their side pins
    foreach net {outn outp} row [list $y1 $y2] {
        set y [cmfb_side $net]
        cmfb_check $net $y [expr {$row + 0.3}] [expr {$row + $unit_height - 0.3}]
        rect metal3 [expr {$switch_width - 0.2}] [expr {$y - 0.3}] [expr {$left + 0.6}] [expr {$y + 0.3}]
    }

    # cmfb on metal4 along the axis, past the straps
    set x [expr {$left - 0.6}]
    rect metal3 [expr {$switch_width - 0.2}] [expr {$axis - 0.3}] [expr {$x + 0.22}] [expr {$axis + 0.3}]
    via via3 $x $axis
    rect metal4 [expr {$x - 0.225}] [expr {$axis - 0.3}] [expr {$left + 4.8}] [expr {$axis + 0.3}]

    # refresh plates on metal2 under the sense column
    set channel_x [expr {$switch_width + 0.5}]
    foreach net {an ap bn bp} row [list $y1 $y2 $y1 $y2] {
        set y [cmfb_side $net]
        rect metal3 [expr {$switch_width - 0.2}] [expr {$y - 0.3}] [expr {$channel_x + 0.205}] [expr {$y + 0.3}]
        via m3contact $channel_x $y
        if {$net in {an ap}} {
            set x [expr {$right + 4.75}]
            cmfb_check $net $y [expr {$row + 0.25}] [expr {$row + $unit_height - 0.25}]
            via m3contact $x $y
        } else {
            set x $pad_x
            cmfb_check $net $y [expr {$row + 0.63}] [expr {$row + $unit_height - 0.63}]
            stack $x $y metal2 metal4
            rect metal3 [expr {$x - 0.22}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
            rect metal4 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$right + 2.0}] [expr {$y + 0.225}]
        }
        rect metal2 [expr {$channel_x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    # top-edge pins of the switches
    foreach net {outp outn vcm cmref cmfb phi1 phi2 pd vdd vss} {
        pin $net {*}$::pin(cmfb_switches,$net)
        set ::pin(cmfb,$net) $::pin(cmfb_switches,$net)
    }

    select top cell
    lassign [lmap value [box values] {expr {$value * 0.005}}] x1 y1 x2 y2
    select clear
    if {abs($x1) > 0.001 || abs($y1) > 0.001 || abs($y2 - $height) > 0.001 || abs($x2 - $width) > 0.001} {
        error "cmfb spans $x1 $y1 $x2 $y2"
    }
    set ::size(cmfb) [switches_round [list $x2 $y2]]
    save cmfb
}
