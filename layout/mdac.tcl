# multiplying stage: two capacitor banks mirrored about the amplifier, one row of cells under a wiring channel
# run by `make layout`: magic -dnull -noconsole -rcfile <kit magicrc> layout/mdac.tcl

set here [file dirname [file normalize [info script]]]
foreach part {draw capbank ota switches cmfb} {
    source [file join $here $part.tcl]
}
set build [file join [file dirname $here] build gds]
file mkdir $build
cd $build

# magic's load reads a cell saved by an earlier run back in, so every run starts from no saved cell
file delete {*}[glob -nocomplain *.mag]

# cells
draw_capbank
draw_cmfb
draw_ota
draw_bank_switches
draw_reset_switches
draw_input_switches

load mdac
snap internal

# row, left to right; bank a is the mirror image of bank b
set gap_bank 2.0
set gap 4.0
set row {
    {xbank_a capbank mirror}
    {xswitch_a bank_switches mirror}
    {xinput input_switches normal}
    {xreset reset_switches normal}
    {xota ota normal}
    {xcmfb cmfb normal}
    {xspare {} normal}
    {xswitch_b bank_switches normal}
    {xbank_b capbank normal}
}

# the input switches sit beside bank a only, so bank b gets an empty site of the same width
set ::size() [list [lindex $::size(input_switches) 0] 0]

set top 0.0
foreach item $row {
    set top [expr {max($top, [lindex $::size([lindex $item 1]) 1])}]
}

proc place {name cell x top mirror} {
    lassign $::size($cell) width height
    set y [expr {$top - $height}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    if {$mirror eq "mirror"} {
        sideways
        select cell $name
        move to [um $x] [um $y]
    }
    select clear
    foreach key [array names ::pin $cell,*] {
        set net [join [lrange [split $key ,] 1 end] ,]
        lassign $::pin($key) layer x1 y1 x2 y2
        if {$mirror eq "mirror"} {
            lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
        }
        set ::placed($name,$net) [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
}

set x 0.0
foreach item $row {
    lassign $item name cell mirror
    set width [lindex $::size($cell) 0]
    if {$cell ne ""} {
        place $name $cell $x $top $mirror
    }
    set step [expr {$name in {xbank_a xswitch_b} ? $gap_bank : $gap}]
    set right($name) [expr {$x + $width}]
    set x [expr {$x + $width + $step}]
}
set width [expr {$x - $gap}]

# array to switches, straight metal3 at the shared pin heights
foreach {bank switches prefix} {xbank_a xswitch_a a xbank_b xswitch_b b} {
    foreach plate {tp tn sp sn fp fn vss} {
        lassign $placed($bank,$plate) layer bx1 by1 bx2 by2
        set side [expr {[info exists placed($switches,$plate,side)] ? "$plate,side" : $plate}]
        lassign $placed($switches,$side) layer sx1 sy1 sx2 sy2
        set x1 [expr {min($bx1, $sx1)}]
        set x2 [expr {max($bx2, $sx2)}]
        rect metal3 $x1 $by1 $x2 $by2
        if {$plate ne "vss"} {
            box [um $x1] [um $by1] [um $x2] [um $by2]
            label $prefix$plate FreeSans 0.2 0 0 0 c metal3
        }
    }
}

# channel nets: the mdac net of each cell pin
array set net_of {
    xswitch_a {top a_top amp a_amp sout a_sout fout a_fout dacp a_dacp dacn a_dacn clr a_clr
               sp asp sn asn fp afp fn afn}
    xswitch_b {top b_top amp b_amp sout b_sout fout b_fout dacp b_dacp dacn b_dacn clr b_clr
               sp bsp sn bsn fp bfp fn bfn}
    xinput    {en a_in sp asp fp afp sn asn fn afn}
    xreset    {rst ota_rst}
    xota      {inp xinp inn xinn}
    xcmfb     {outp fbp outn fbn}
}

# tracks from the cells upwards; nets of bank a and bank b share a track, one on each side of the amplifier.
# bank b's bottom plates run to the empty site as far as bank a's run to the input switches, so the two
# banks' plate nets carry equal wire.
# the summing nodes lie between two quiet reference tracks, away from the residue, because 25 fF from xinn
# to fbp acted as an unsampled feedback capacitor and cost 1.5 % of gain
set tracks {
    {vrefp} {xinp} {xinn} {vcm} {vrefn}
    {fbp} {fbn} {outp} {outn} {ibias} {cmfb} {cmref} {pd}
    {asp bsp} {asn bsn} {afp bfp} {afn bfn}
    {vinp} {vinn}
    {a_top b_top} {a_amp b_amp} {a_sout b_sout} {a_fout b_fout} {a_dacp b_dacp} {a_dacn b_dacn} {a_clr b_clr}
    {a_in} {ota_rst} {phi1} {phi2}
    {vdd} {vss}
}
set ports {vinp vinn vrefp vrefn vcm outp outn fbp fbn ibias pd
    a_top a_amp a_in a_sout a_fout a_dacp a_dacn a_clr
    b_top b_amp b_sout b_fout b_dacp b_dacn b_clr ota_rst phi1 phi2 vdd vss}

# cell pins by mdac net
foreach key [array names placed] {
    lassign [split $key ,] name net where
    if {$name in {xbank_a xbank_b} || $where eq "side"} continue
    if {[lindex $placed($key) 0] ne "metal2"} continue
    set map [expr {[info exists net_of($name)] ? $net_of($name) : {}}]
    if {[dict exists $map $net]} {
        set net [dict get $map $net]
    }
    lappend stubs($net) $placed($key)
}

# bank b's mirror of the plate wires to the input switches
foreach plate {sp sn fp fn} {
    foreach item $stubs(a$plate) {
        lassign $item layer x1 y1 x2 y2
        if {$x2 > $right(xswitch_a)} {
            lappend stubs(b$plate) [list virtual [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2]
        }
    }
}

set pitch 1.0
set line 0.5
set power_line 3.0
set y [expr {$top + 1.5}]
foreach track $tracks {
    set thick [expr {[lindex $track 0] in {vdd vss} ? $power_line : $line}]
    set y [expr {$y + $thick / 2.0}]
    foreach net $track {
        if {![info exists stubs($net)]} {
            set stubs($net) {}
        }
        set xs {}
        foreach item $stubs($net) {
            lassign $item layer x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2.0}]
            lappend xs $xc
            if {$layer eq "virtual"} continue
            set half [expr {min(($x2 - $x1) / 2.0, $thick / 2.0, 1.0)}]
            rect metal2 [expr {$xc - max($half, 0.25)}] [expr {$y2 - 0.5}] [expr {$xc + max($half, 0.25)}] $y
            for {set offset [expr {-$half + 0.25}]} {$offset <= $half - 0.25 + 1e-6} {set offset [expr {$offset + 0.6}]} {
                via m3contact [expr {$xc + $offset}] $y
            }
        }
        # a net with no pin keeps to its own bank's edge, so it never meets its track partner
        set edge [expr {[string match b_* $net] ? $width : 0.0}]
        set left [expr {[llength $xs] ? [tcl::mathfunc::min {*}$xs] : $edge}]
        set right_end [expr {[llength $xs] ? [tcl::mathfunc::max {*}$xs] : $edge}]
        # ports reach the edge on their own bank's side
        if {$net in $ports && ![string match b_* $net]} {
            set left 0.0
        }
        if {$net in $ports && ![string match a_* $net]} {
            set right_end $width
        }
        rect metal3 [expr {$left - 0.5}] [expr {$y - $thick / 2.0}] [expr {$right_end + 0.5}] [expr {$y + $thick / 2.0}]
        box [um [expr {$left - 0.5}]] [um [expr {$y - $thick / 2.0}]] [um [expr {$left + 0.5}]] [um [expr {$y + $thick / 2.0}]]
        label $net FreeSans 0.2 0 0 0 c metal3
        if {$net in $ports} {
            port make
        }
    }
    set y [expr {$y + $thick / 2.0 + $pitch - $line}]
}

select top cell
save mdac
gds write mdac.gds
quit -noprompt
