# aitsinc core layout

# Coordinates are in um. The p half lies above y = 0 and the m half is its mirror image. Each half
# has one row of devices whose guard rings start at ROW from the axis. Gates and drains drop to the
# middle channel, sources and bodies may rise to the outer channel, and the capacitors lie beyond it.
# The bank switches have fingers of 4 um at most, so the bank's outer channel and capacitors sit
# BANK_LOWER nearer the axis than those of the transconductor and boost amplifiers.
set ROW 15.5
set PITCH 0.8
set SHARED0 -3.2
set SIDE0 4.2
set SHIELD 3.5
set OUTER0 34.4
set LOWER 0
set BANK_LOWER 12.0
set CAPS 37.6
set COLUMN 36.0

# In the bank array the gm outputs leave their m3 track for one on m4 at LIFTED, over a vss band of
# m3 from BAND_LOW to BAND_HIGH and between two vss guard lines of m4 GUARD away. Every stub that
# crosses them (share bus, vcm, gates) passes under the band. The guards end the m4 track's
# fringe field, which Magic otherwise follows for up to 8 um past the band's edge onto the stubs.
set LIFTED 10.3
set BAND_LOW 7.0
set BAND_HIGH 13.6
set GUARD 2.4

# Tracks of the middle channel: nets of both halves at their own y, nets of one half at +y or -y.
# In the bank array each share bus (outp, outm) lies between a vss shield at SHIELD, on the side
# of the switching lines, and vcm, on the side of out_p and out_m. Without the shields the band's
# edge tracks, share_a and reset_b_b, would each couple to one share bus alone.
set shared {
    share_a 0.5 share_a_b 1.5 share_b 2.5 share_b_b 3.5 reset_a 4.5 reset_a_b 5.5 reset_b 6.5 reset_b_b 7.5
    vbias_gm 0 rst 1 pcs_g 2 vbp 3 vbn 4 vbpc 5 vbnc 6 vref_ncas 7 vref_pcas 8
}
set sided {
    outp 0 ncas_s 0 vcm 1 pcas_s 1 out 2 gate 3 ncas_g 4 pcas_g 5 bn_out 6 bp_out 7
    tail 8 fold_ref 9 fold_sense 10 mirror 11 load_ref 12 load_sense 13
}
set outer {top 0 vdd 1 vss 2}

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Magic cuts a via3 only where the cut falls on the 0.01 um grid
proc cut_grid {value} {
    return [expr {round($value * 100) / 100.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    if {$layer in {mcon via1 via2 via3}} {
        lappend ::contacts [list $layer $left $bottom $right $top]
        return
    }
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Contacts go in last: metal painted over a stacked contact would split it
proc paint_contacts {} {
    foreach contact $::contacts {
        lassign $contact layer left bottom right top
        box ${left}um ${bottom}um ${right}um ${top}um
        paint $layer
    }
}

# Contacts, each centred on a point; the metal is stretched along y, where the stubs run
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via1 {x y {half 0.18}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
    rect m2 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.165}] [expr {$x + 0.21}] [expr {$y + 0.165}]
}

# Track bookkeeping: a track is drawn at the end over the span of the contacts made on it
proc track_y {net channel side} {
    global shared sided outer PITCH SHARED0 SIDE0 OUTER0 LOWER LIFTED
    set base [regsub {_[pm]$} $net ""]
    set base [regsub {^(bn|bp)[pm]_} $base ""]
    set base [regsub {^top[0-7]$} [string map {outm outp} $base] top]
    set sign [expr {$side eq "p" ? 1 : -1}]
    if {[regexp {^int[0-7](_b)?$} $net]} {
        return direct
    }
    if {$channel eq "lifted"} {
        return [expr {$sign * $LIFTED}]
    }
    if {$channel eq "middle"} {
        if {[dict exists $shared $net]} {
            return [expr {$SHARED0 + $PITCH * [dict get $shared $net]}]
        }
        return [expr {$sign * ($SIDE0 + $PITCH * [dict get $sided $base])}]
    }
    return [expr {$sign * ($OUTER0 - $LOWER + $PITCH * [dict get $outer $base])}]
}

proc land {net x y} {
    global tracks
    dict lappend tracks "$net $y" $x
}

proc draw_tracks {} {
    global tracks
    set spans {}
    dict for {key xs} $tracks {
        lassign $key net y
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        foreach {other oy ol or} $spans {
            if {$oy == $y && $other ne $net && $left < $or + 0.4 && $ol < $right + 0.4} {
                error "tracks $net and $other overlap at y = $y"
            }
        }
        lappend spans $net $y $left $right
        rect m3 $left [expr {$y - 0.17}] $right [expr {$y + 0.17}]
    }
    dict for {key xs} $::lifted {
        lassign $key net y
        rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$y + 0.2}]
    }
}

# The vss band of one half from left to right, cut around each via stack of a lifted track with the
# 0.4 um that wide m3 needs. The strips above and below the holes keep the band in one piece.
proc band {side left right} {
    global BAND_LOW BAND_HIGH
    set s [expr {$side eq "p" ? 1 : -1}]
    set bottom [expr {min($s * $BAND_LOW, $s * $BAND_HIGH)}]
    set top [expr {max($s * $BAND_LOW, $s * $BAND_HIGH)}]
    set cuts {}
    foreach {x y} $::holes {
        if {$y * $s > 0} {
            lappend cuts [list [expr {$x - 0.7}] [expr {$x + 0.7}] $y]
        }
    }
    set from $left
    foreach cut [lsort -real -index 0 $cuts] {
        lassign $cut hole_left hole_right y
        rect m3 $from $bottom $hole_left $top
        rect m3 $hole_left $bottom $hole_right [expr {$y - 0.75}]
        rect m3 $hole_left [expr {$y + 0.75}] $hole_right $top
        set from $hole_right
    }
    rect m3 $from $bottom $right $top
}

# Guard lines of m4 on both sides of a lifted track, each tied to the band at its ends
proc guards {side left right} {
    global LIFTED GUARD
    set s [expr {$side eq "p" ? 1 : -1}]
    set left [cut_grid $left]
    set right [cut_grid $right]
    foreach offset [list -$GUARD $GUARD] {
        set y [expr {$s * ($LIFTED + $offset)}]
        rect m4 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
        via3 $left $y
        via3 $right $y
    }
}

# Vertical m2 from a contact to its net's track; a lifted track is reached through a via2 and via3
# in a hole of the band
proc stub {net channel side x y} {
    set to [track_y $net $channel $side]
    if {$to eq "direct"} {
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] 0
        dict set ::directs $net $x
        return
    }
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $to
    via2 $x $to
    if {$channel eq "lifted"} {
        set x [cut_grid $x]
        via3 $x $to
        rect m3 [expr {$x - 0.22}] [expr {$to - 0.3}] [expr {$x + 0.22}] [expr {$to + 0.3}]
        dict lappend ::lifted "$net $to" $x
        lappend ::holes $x $to
        return
    }
    land $net $x $to
}

# Vertical m4 from a point to a track, with the via at the track
proc riser {net channel side x y} {
    set x [cut_grid $x]
    set to [track_y $net $channel $side]
    rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $to
    via3 $x $to
    land $net $x $to
}

# Contacts from li1 up to m3, then a short m3 jog to the via3 for a riser; returns the via3's y
proc stack {x y} {
    set x [cut_grid $x]
    set y [cut_grid $y]
    mcon $x $y
    via1 $x $y
    via2 $x $y
    set up [expr {$y + ($y > 0 ? 0.8 : -0.8)}]
    rect m3 [expr {$x - 0.21}] $y [expr {$x + 0.21}] $up
    via3 $x $up
    return $up
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Device cells from the kit's generators, one for each size
proc devcell {gen params} {
    global made
    set name [string map {. p " " _ - m + p} "[regsub {sky130_fd_pr__} $gen {}] $params"]
    if {![info exists made($name)]} {
        load $name -silent
        box 0 0 0 0
        sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
        load core
        set made($name) 1
    }
    return $name
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# Width that a transistor takes in a row: gate contact, guard ring and the gap after it
proc mos_width {w l nf gap} {
    set half [expr {$nf * ($l + 0.29) / 2 + 0.655}]
    return [list [expr {$half + 0.75}] [expr {$half + $gap}]]
}

# A transistor of the row of one half. Fingers are joined on m2 (sources on the outer half, drains
# on the inner half) and the gates on m1. Each terminal leaves on m2 toward its channel as `sides`
# says: the drain to the middle channel or the lifted track, the others outer or middle.
proc mos {gen w l nf x side nets sides} {
    global ROW
    set s [expr {$side eq "p" ? 1 : -1}]
    set finger [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.29}]
    set pmos [string match *pfet* $gen]
    set ring [expr {$pmos ? 0.83 : 0.785}]
    set gate_offset [expr {$pmos ? 0.32 : 0.275}]
    set y [expr {$s * ($ROW + $finger / 2 + $ring)}]
    lassign $nets source drain gate body
    lassign $sides source_side gate_side body_side source_columns drain_side straps
    if {$drain_side eq ""} {
        set drain_side middle
    }

    # Source and drain straps; the source takes the even columns, or the odd ones when asked
    set odd [expr {$source_columns eq "odd"}]
    set quarter [expr {$finger < 1.5 ? 0 : $nf > 1 ? $finger / 4 : $finger / 2 - 0.25}]
    set params [list w $finger l $l nf $nf]

    # Straps at the ends of the fingers, and m1 on 20% of each contact column from its strap's end,
    # so that source and drain face each other only in li1. The kit's source columns are the odd
    # ones; a "-" coverage hangs from the top of the column, a "+" stands on its bottom.
    if {$straps eq "ends"} {
        set quarter [expr {$finger / 2 - 0.2}]
        lassign [expr {$s > 0 ? {-20 +20} : {+20 -20}}] outward inward
        if {$odd} {
            lappend params viasrc $outward viadrn $inward
        } else {
            lappend params viasrc $inward viadrn $outward
        }
    }
    place [devcell $gen $params] $x $y
    set source_y [expr {$y + $s * $quarter}]
    set drain_y [expr {$y - $s * $quarter}]
    set columns {}
    set sources {}
    set drains {}
    for {set i 0} {$i <= $nf} {incr i} {
        set column [expr {$x + ($i - $nf / 2.0) * $pitch}]
        lappend columns $column
        if {$i % 2 == $odd} {
            lappend sources $column
            via1 $column $source_y 0.16
        } else {
            lappend drains $column
            via1 $column $drain_y 0.16
        }
    }

    # With the straps at the ends, the drains are joined past the guard ring instead, so that no
    # drain strap crosses a source column
    if {$straps eq "ends"} {
        set strap_y [expr {$y - $s * ($finger / 2 + $ring + 0.4)}]
        foreach column $drains {
            rect m2 [expr {$column - 0.13}] $drain_y [expr {$column + 0.13}] $strap_y
        }
        set drain_y $strap_y
    }
    foreach set [list $sources $drains] strap_y [list $source_y $drain_y] {
        rect m2 [expr {[lindex $set 0] - 0.13}] [expr {$strap_y - 0.18}] \
            [expr {[lindex $set end] + 0.13}] [expr {$strap_y + 0.18}]
    }
    set source_x [lindex $sources 0]
    set drain_x [lindex $drains 0]

    # Gate strap over the contacts of one end, out past the ring on the left
    set gs [expr {$gate_side eq "outer" ? $s : -$s}]
    set gate_y [expr {$y + $gs * ($finger / 2 + $gate_offset)}]
    set gate_x [expr {[lindex $columns 0] - 1.17}]
    set pad [expr {max(($l - 0.04) / 2, 0.145)}]
    rect m1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.115}] \
        [expr {[lindex $columns end] - $pitch / 2 + $pad}] [expr {$gate_y + 0.115}]
    via1 $gate_x $gate_y

    # The other end's contacts are joined too, so that none is a lone scrap of m1. Fingers under
    # 0.3 um get their contacts on alternate ends, so with several of them both straps meet on m2.
    set alternate [expr {$nf > 1 && $l < 0.3}]
    set other_y [expr {$y - $gs * ($finger / 2 + $gate_offset)}]
    set other_x [expr {$alternate ? $gate_x - 0.13 : [lindex $columns 0] - 0.2}]
    rect m1 $other_x [expr {$other_y - 0.115}] \
        [expr {[lindex $columns end] + 0.2}] [expr {$other_y + 0.115}]
    if {$alternate} {
        via1 $gate_x $other_y
        rect m2 [expr {$gate_x - 0.13}] $gate_y [expr {$gate_x + 0.13}] $other_y
    }

    # Body contact on a corner of the guard ring
    set bs [expr {$body_side eq "outer" ? $s : -$s}]
    set body_x [expr {[lindex $columns end] + 0.57}]
    set body_y [expr {$y + $bs * ($finger / 2 + $ring)}]
    mcon $body_x $body_y
    via1 $body_x $body_y

    stub $drain $drain_side $side $drain_x $drain_y
    stub $source $source_side $side $source_x $source_y
    stub $gate $gate_side $side $gate_x $gate_y
    stub $body $body_side $side $body_x $body_y
}

# A row of transistors from x; each entry is generator, w, l, nf, nets (S D G B) and the channels
# of source, gate and body. Returns the x after the row.
proc row {x side devices {gap 2.0}} {
    foreach device $devices {
        lassign $device gen w l nf nets sides
        lassign [mos_width $w $l $nf $gap] left right
        set x [expr {$x + $left}]
        mos sky130_fd_pr__$gen $w $l $nf $x $side $nets $sides
        set x [expr {$x + $right}]
    }
    return $x
}

# A MIM capacitor centred at x over the outer channel, with its bottom plate on m3 and, when
# `strip` is set, on an m4 strip along its right edge. The top plate is reached through a 0.32 um
# strip of m4 along the left edge of the capm (see plate_x): Magic counts m4 over the bottom
# plate as wiring even where the capm lies between them, which over a full plate adds 4%.
proc mim {w l x side strip} {
    global CAPS LOWER
    set s [expr {$side eq "p" ? 1 : -1}]
    set y [expr {$s * ($CAPS - $LOWER + $l / 2.0 + 0.2)}]
    set cover +[expr {32.0 / ($w - 0.4)}]
    place [devcell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l bconnect $strip ccov $cover]] $x $y
    return $y
}

proc plate_x {w x} {
    return [expr {$x - $w / 2.0 - 0.37}]
}

# Bank switches of one bank and one half, beside its capacitor. A reset switch stands between each
# integrate switch and the share switches, and the row starts 4 um into its column, so that the
# first integrate line has as much band on its left as the others.
proc bank {x side bank} {
    global COLUMN CAPS LOWER
    set s [expr {$side eq "p" ? 1 : -1}]
    set group [expr {$bank < 4 ? "a" : "b"}]
    set top top${bank}_$side
    set out out_$side
    set share [expr {$side eq "p" ? "outp" : "outm"}]
    set integrate {outer middle outer odd lifted ends}
    set sharing {outer middle outer odd middle ends}
    set resetting {outer middle outer odd}
    row [expr {$x + 4.0}] $side [list \
        [list nfet_01v8_lvt 4 0.15 2 [list $top $out int$bank vss] $integrate] \
        [list nfet_01v8_lvt 8 0.15 2 [list $top vcm reset_$group vss] $resetting] \
        [list nfet_01v8_lvt 4 0.15 2 [list $top $share share_$group vss] $sharing] \
        [list pfet_01v8_lvt 8 0.35 2 [list $top $share share_${group}_b vdd] $sharing] \
        [list pfet_01v8_lvt 16 0.35 4 [list $top vcm reset_${group}_b vdd] $resetting] \
        [list pfet_01v8_lvt 8 0.35 2 [list $top $out int${bank}_b vdd] $integrate]] 1.2

    # Capacitor: top plate down to the switches, bottom plate onto the vss track
    set centre [expr {$x + $COLUMN / 2}]
    set y [mim 31.47 31.47 $centre $side 0]
    riser $top outer $side [plate_x 31.47 $centre] [expr {$y - $s * 14.5}]
    lappend ::names xbank_$top [plate_x 31.47 $centre] [track_y $top outer $side]
    set vss [track_y vss outer $side]
    rect m3 [expr {$centre - 15}] $vss [expr {$centre + 15}] [expr {$s * ($CAPS - $LOWER + 0.5)}]
}

# Gain-boost amplifiers, one a half
proc boost_n {x side} {
    set p bn${side}_
    set o {outer middle outer}
    set m {middle middle outer}
    return [row $x $side [list \
        [list pfet_01v8 11.2 1 1 [list vdd ${p}tail vbp vdd] $o] \
        [list pfet_01v8_lvt 16 0.35 1 [list ${p}tail ${p}fold_ref vref_ncas ${p}tail] {middle middle middle}] \
        [list pfet_01v8_lvt 16 0.35 1 [list ${p}tail ${p}fold_sense ncas_s_$side ${p}tail] {middle middle middle}] \
        [list nfet_01v8 4.8 1 1 [list vss ${p}fold_ref vbn vss] $o] \
        [list nfet_01v8 4.8 1 1 [list vss ${p}fold_sense vbn vss] $o] \
        [list nfet_01v8 2 1 1 [list ${p}fold_ref ${p}mirror vbnc vss] $m] \
        [list nfet_01v8 2 1 1 [list ${p}fold_sense bn_out_$side vbnc vss] $m] \
        [list pfet_01v8_lvt 2 0.5 1 [list vdd ${p}load_ref ${p}mirror vdd] $o] \
        [list pfet_01v8_lvt 2 0.5 1 [list vdd ${p}load_sense ${p}mirror vdd] $o] \
        [list pfet_01v8_lvt 4 1 1 [list ${p}load_ref ${p}mirror vbpc vdd] $m] \
        [list pfet_01v8_lvt 4 1 1 [list ${p}load_sense bn_out_$side vbpc vdd] $m]]]
}

proc boost_p {x side} {
    set p bp${side}_
    set o {outer middle outer}
    set m {middle middle outer}
    return [row $x $side [list \
        [list nfet_01v8 5.6 1 1 [list vss ${p}tail vbn vss] $o] \
        [list nfet_01v8 12 0.25 1 [list ${p}tail ${p}fold_ref vref_pcas vss] $m] \
        [list nfet_01v8 12 0.25 1 [list ${p}tail ${p}fold_sense pcas_s_$side vss] $m] \
        [list pfet_01v8 9.6 1 1 [list vdd ${p}fold_ref vbp vdd] $o] \
        [list pfet_01v8 9.6 1 1 [list vdd ${p}fold_sense vbp vdd] $o] \
        [list pfet_01v8_lvt 4 1 1 [list ${p}fold_ref ${p}mirror vbpc vdd] $m] \
        [list pfet_01v8_lvt 4 1 1 [list ${p}fold_sense bp_out_$side vbpc vdd] $m] \
        [list nfet_01v8 1 0.5 1 [list vss ${p}load_ref ${p}mirror vss] $o] \
        [list nfet_01v8 1 0.5 1 [list vss ${p}load_sense ${p}mirror vss] $o] \
        [list nfet_01v8 2 1 1 [list ${p}load_ref ${p}mirror vbnc vss] $m] \
        [list nfet_01v8 2 1 1 [list ${p}load_sense bp_out_$side vbnc vss] $m]]]
}

# Input pair of both halves in the p row: ten fingers of 9/2 in one diffusion and one guard ring,
# dummies at the ends, then the p, m, m, p devices in pairs of fingers that share a drain. The
# sources and the dummies' gates are on vss, and the m row stays empty under it.
proc input_pair {x} {
    global ROW
    lassign [mos_width 90 2 10 2.0] left right
    set x [expr {$x + $left}]
    set y [expr {$ROW + 4.5 + 0.785}]
    place [devcell sky130_fd_pr__nfet_01v8 {w 9 l 2 nf 10}] $x $y
    for {set i 0} {$i <= 10} {incr i} {
        lappend columns [expr {$x + ($i - 5) * 2.29}]
    }

    # Sources: every odd column and both ends, strapped over the outer half
    foreach i {0 1 3 5 7 9 10} {
        via1 [lindex $columns $i] [expr {$y + 2.25}] 0.16
    }
    rect m2 [expr {[lindex $columns 0] - 0.13}] [expr {$y + 2.07}] \
        [expr {[lindex $columns 10] + 0.13}] [expr {$y + 2.43}]
    stub vss outer p [lindex $columns 1] [expr {$y + 2.25}]

    # Drains, each to its own half's track
    foreach i {2 4 6 8} side {p m m p} {
        via1 [lindex $columns $i] [expr {$y - 2.25}] 0.16
        stub ncas_s_$side middle $side [lindex $columns $i] [expr {$y - 2.25}]
    }

    # Gates: straps over the inner contacts of fingers 1-2, 3-6 and 7-8
    set gate_y [expr {$y - 4.775}]
    foreach {first last} {1 2 3 6 7 8} side {p m p} {
        rect m1 [expr {[lindex $columns $first] + 0.165}] [expr {$gate_y - 0.115}] \
            [expr {[lindex $columns [expr {$last + 1}]] - 0.165}] [expr {$gate_y + 0.115}]
    }
    foreach finger {1 4 5 8} side {p m m p} {
        set at [expr {[lindex $columns $finger] + 1.145}]
        via1 $at $gate_y
        stub gate_$side middle $side $at $gate_y
    }

    # Dummy gates tied to the next source column at the outer end
    set top [expr {$y + 4.5}]
    rect m1 [expr {[lindex $columns 1] - 0.5}] [expr {$top - 0.2}] [lindex $columns 1] [expr {$top + 0.39}]
    rect m1 [lindex $columns 9] [expr {$top - 0.2}] [expr {[lindex $columns 9] + 0.5}] [expr {$top + 0.39}]

    # Guard ring to vss
    set body_x [expr {[lindex $columns 10] + 0.57}]
    set body_y [expr {$y + 5.285}]
    mcon $body_x $body_y
    via1 $body_x $body_y
    stub vss outer p $body_x $body_y
    return [expr {$x + $right}]
}

# Transconductor of one half: reset switch, the input pair's place, cascodes, current source
proc gm {x side} {
    set x [row $x $side [list \
        [list nfet_01v8_lvt 2 0.15 1 [list vbias_gm gate_$side rst vss] {middle middle outer}]]]
    if {$side eq "p"} {
        set x [input_pair $x]
    } else {
        lassign [mos_width 90 2 10 2.0] left right
        set x [expr {$x + $left + $right}]
    }
    return [row $x $side [list \
        [list nfet_01v8_lvt 16 0.25 2 [list ncas_s_$side out_$side ncas_g_$side vss] {middle middle outer}] \
        [list pfet_01v8_lvt 40 0.35 8 [list pcas_s_$side out_$side pcas_g_$side vdd] {middle middle outer}] \
        [list pfet_01v8 100 2 10 [list vdd pcas_s_$side pcs_g vdd] {outer middle outer}]]]
}

load core -silent
drc off
snap internal
set tracks {}
set directs {}
set contacts {}
set names {}
set lifted {}
set holes {}

# Devices of both halves
foreach side {p m} {
    set x [boost_n 0 $side]
    set gm_x [expr {$x + 2}]
    set x [gm $gm_x $side]
    set bp_x [expr {$x + 2}]
    set x [boost_p $bp_x $side]
    set bank_x [expr {$x + 6}]
    set LOWER $BANK_LOWER
    foreach bank {0 4 5 1 2 6 7 3} column {0 1 2 3 4 5 6 7} {
        bank [expr {$bank_x + $column * $COLUMN}] $side $bank
    }
    set LOWER 0
}
set right [expr {$bank_x + 8 * $COLUMN}]

# Shared lines run the whole array, so that every integrate line crosses the same ones
foreach net {share_a share_a_b share_b share_b_b reset_a reset_a_b reset_b reset_b_b} {
    set y [track_y $net middle p]
    land $net [expr {$bank_x + 0.5}] $y
    land $net [expr {$right - 0.5}] $y
}

# The two vcm tracks joined on m2 beyond both ends of the array
foreach x [list [expr {$bank_x - 1.5}] [expr {$right + 1.0}]] {
    set y [track_y vcm middle p]
    rect m2 [expr {$x - 0.13}] [expr {-$y}] [expr {$x + 0.13}] $y
    foreach to [list $y [expr {-$y}]] {
        via2 $x $to
        land vcm $x $to
    }
}

# Each gm output steps up from its m3 track to the lifted one left of the array, clear of the
# first bank's stubs, and the bands reach the vss supply beyond the right end
set x [cut_grid [expr {$bank_x - 0.3}]]
foreach side {p m} {
    set y [track_y out_$side middle $side]
    set to [track_y out_$side lifted $side]
    land out_$side $x $y
    via3 $x $y
    rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $to
    dict lappend lifted "out_$side $to" $x
    set supply [cut_grid [expr {$right + 4.5}]]
    band $side [expr {$x + 1.0}] [expr {$supply + 0.21}]
    guards $side [expr {$x + 1.3}] [expr {$right + 2.0}]
    via3 $supply [expr {($to > 0 ? 1 : -1) * ($BAND_LOW + $BAND_HIGH) / 2}]
}
puts "core: devices placed, bank array from x = $bank_x to $right"

# Passives of the left region
foreach side {p m} {
    set s [expr {$side eq "p" ? 1 : -1}]

    # Coupling capacitor: top plate is the input pin, bottom plate strip down to the gate track
    set y [mim 44.7 44.7 24 $side 1]
    riser gate_$side middle $side [expr {24 + 23.02}] [expr {$y - $s * 21}]
    set x [plate_x 44.7 24]
    rect m4 [expr {$x - 0.25}] [expr {$y - 1}] [expr {$x + 0.25}] [expr {$y + 1}]
    pin [expr {$side eq "p" ? "inp" : "inm"}] metal4 $x $y

    # Boost compensation: boost_n's to vss, boost_p's to vdd
    set y [mim 12 12 100 $side 0]
    riser bn_out_$side middle $side [plate_x 12 100] [expr {$y - $s * 5}]
    rect m3 94 [track_y vss outer $side] 106 [expr {$s * ($CAPS + 0.5)}]
    set y [mim 16 16 125 $side 1]
    riser vdd outer $side [plate_x 16 125] [expr {$y - $s * 7}]
    riser bp_out_$side middle $side [expr {125 + 8.67}] [expr {$y - $s * 7}]
}

# Gate bias resistors, 1.5 Mohm as one snake of 40 legs. Magic reads such a snake as its legs
# plus 0.9 um, so each leg is 37.48 um for 1500 um in all. The generator puts both contacts at
# one end, 1.08 um in from the legs' ends, and the guard ring 0.5675 um beyond them.
set legs 40
set leg 37.48
set contact_x [expr {($legs - 1) / 2.0 * 0.83}]
set contact_y [expr {$leg / 2 - 1.08}]
set ring [expr {$leg / 2 + 0.5675}]
set resistor [devcell sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $leg nx $legs snake 1]]
foreach side {p m} {
    set s [expr {$side eq "p" ? 1 : -1}]
    set y [expr {$s * ($CAPS + 0.5 + $ring)}]
    box 0 0 0 0
    getcell $resistor [expr {$side eq "p" ? 0 : "v"}] child 0 0 parent 70um ${y}um
    set contact [expr {$y - $s * $contact_y}]
    set up [stack [expr {70 - $contact_x}] $contact]
    riser gate_$side middle $side [expr {70 - $contact_x}] $up
    set up [stack [expr {70 + $contact_x}] $contact]
    riser vbias_gm middle $side [expr {70 + $contact_x}] $up

    # Guard ring to the vss track
    set ring_y [expr {$y - $s * $ring}]
    mcon 60 $ring_y
    via1 60 $ring_y
    stub vss outer $side 60 $ring_y
}

# Supplies of the two halves joined at both ends, and the bank's lower tracks to the others
proc supply {net x lower} {
    global LOWER
    set x [cut_grid $x]
    set LOWER $lower
    set y [track_y $net outer p]
    set LOWER 0
    rect m4 [expr {$x - 0.2}] [expr {-$y}] [expr {$x + 0.2}] $y
    foreach to [list $y [expr {-$y}]] {
        via3 $x $to
        land $net $x $to
    }
}

proc step {net x side} {
    global LOWER BANK_LOWER
    set x [cut_grid $x]
    set from [track_y $net outer $side]
    set LOWER $BANK_LOWER
    set to [track_y $net outer $side]
    set LOWER 0
    rect m4 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $to
    foreach y [list $from $to] {
        via3 $x $y
        land $net $x $y
    }
}

supply vdd -3 0
supply vss -4.5 0
supply vdd [expr {$right + 3}] $BANK_LOWER
supply vss [expr {$right + 4.5}] $BANK_LOWER
foreach side {p m} {
    step vdd [expr {$bank_x - 4}] $side
    step vss [expr {$bank_x - 2.5}] $side
}

# Shields along the switching lines, tied to the vss supply beyond the array
set x [cut_grid [expr {$right + 4.5}]]
foreach y [list $SHIELD -$SHIELD] {
    via3 $x $y
    land vss $x $y
    land vss [expr {$bank_x + 0.5}] $y
}

draw_tracks
paint_contacts
puts "core: tracks drawn"

# Ports: labels on the tracks, on the integrate lines and on the coupling capacitors
set ports {
    vdd vss vcm outp outm rst pcs_g out_p out_m vbias_gm vref_ncas vref_pcas vbp vbn vbpc vbnc
    share_a share_a_b share_b share_b_b reset_a reset_a_b reset_b reset_b_b
    bn_out_p bn_out_m bp_out_p bp_out_m ncas_g_p ncas_g_m pcas_g_p pcas_g_m
}
foreach port $ports {
    set keys [lsort [lsearch -all -inline -glob [dict keys $tracks] "$port *"]]
    if {![llength $keys]} {
        error "no track for port $port"
    }
    lassign [lindex $keys end] net y
    set x [tcl::mathfunc::min {*}[dict get $tracks [lindex $keys end]]]
    pin $port metal3 $x $y
}
dict for {net x} $directs {
    pin $net metal2 $x 0
}

# Names of the bank capacitors' top plates, for the capacitance report
foreach {name x y} $names {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c metal3
}

gds write core.gds
puts "core: wrote core.gds"
quit -noprompt
