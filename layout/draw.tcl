drc off
random seed 1
set out build/layout
file mkdir $out

# KEA_CMP SIZES (um): total width, fingers, length
set cmp_tail       {8 2 0.13}    ;# 4 um fingers, the height of the input row
set cmp_input      {4 1 0.25}
set cmp_latch_n    {2 2 0.13}
set cmp_load       {0.3 1 0.13}
set cmp_inv_p      {1.4 1 0.13}
set cmp_inv_n      {0.6 1 0.13}
set cmp_precharge  {2 1 0.13}
set cmp_preset     {1.6 1 0.13}
set cmp_equal      {1.5 1 0.13}
set cmp_ref_p      {12 6 0.13}
set cmp_ref_n      {1 1 0.13}
set cmp_drive_p    {2.5 1 0.13}
set cmp_drive_n    {1.5 1 0.13}
set cmp_keep       {0.15 1 0.5}
set cmp_inv2_p     {0.22 1 0.13}
set cmp_inv2_n     {0.8 1 0.13}
# NMOS trim varactor unit (width, length); units of xb's bits 0 to 3; xa's fixed half, always on
# and always off. Up to four units are drawn as one finger, no taller than the input row, which
# keeps the bank and xa's (xb's) Metal2 over it short.
set cmp_trim_unit {0.5 0.2}
set cmp_trim_bits {1 2 4 8}
set cmp_fixed_on  7
set cmp_fixed_off 8
set cmp_trim_half 0.5   ;# units of the cal step's half unit on xa (on outside cal) and its match on xb
set cmp_trim_per_finger 4

# DRAWING PRIMITIVES
# Each device leaves by Metal2 straps below it (drain, source, bulk) and above it (gate), each to
# its net's Metal3 track in the channel beside the device's column.
# coordinates on the 5 nm grid
proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc setbox {x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
}

proc draw_rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc draw_via {n x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    setbox [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    # the kit's via procedures read the box in internal units
    units internal
    if {$n == 1} {
        sg13g2::via1_draw horz
    } else {
        sg13g2::via${n}_draw
    }
    units microns
}

# Pins wait in ::pins (net y x_from) until the cell's tracks are drawn.
proc add_pin {net y x} {
    lappend ::pins [list $net $y $x]
}

# An internal net's name for the extraction (layout/extract.tcl), written beside the GDS and not
# into it, so that the GDS carries the ports only.
proc name_net {net layer x y} {
    lappend ::names [list $net $layer [snap $x] [snap $y]]
}

proc write_names {path} {
    set fh [open $path w]
    foreach name $::names {puts $fh $name}
    close $fh
}

# One device of the column: TYPE nmos or pmos, W a finger, NF fingers, lower edge of its
# diffusion at Y. D G S B are its nets. Returns the y where the next device may start.
# With ::dir 1 the column's west edge is ::colx and its channel lies east; with ::dir -1 the
# device is the mirror image: east edge at ::colx, channel west.
proc draw_fet {name type w l nf y d g s b} {
    set dir $::dir
    if {$type eq "pmos"} {set dev sg13g2::sg13_lv_pmos; set margin 0.46} else {set dev sg13g2::sg13_lv_nmos; set margin 0.15}
    set pitch [expr {$l + 0.38}]
    set width [expr {2 * $margin + $nf * $pitch}]
    if {$dir > 0} {set x0 $::colx} else {set x0 [expr {$::colx - $width}]}

    # generator cell, placed by its lower edge: poly end (NMOS) or n-well (PMOS) below the diffusion
    if {$type eq "pmos"} {set below 0.31} else {set below 0.18}
    setbox $x0 [expr {$y - $below}] $x0 [expr {$y - $below}]
    magic::gencell $dev $name w $w l $l nf $nf topc 1 botc 0 conn_gates 1 \
        viagate 0 viasrc 0 viadrn 0 guard 0 doports 0
    select cell $name
    if {$dir < 0} {sideways}
    lassign [box values] llx lly urx ury
    select clear
    if {abs($ury - ($y + $w + 0.37)) > 0.003 || abs($llx - $x0) > 0.003} {
        error "$name: generator cell at $llx $ury, not $x0 [expr {$y + $w + 0.37}]"
    }
    set ytop [expr {$y + $w}]
    set ::devy($name) $y
    set xc [expr {$x0 + $width / 2.0}]

    # source and drain columns (the drain first, from the side away from the channel): Metal1
    # down to their Via1, Metal2 strap towards the channel
    set yd [expr {$y - 0.5}]
    set ys [expr {$y - 1.05}]
    set yb [expr {$y - 1.6}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xc + $dir * ($k - $nf / 2.0) * $pitch}]
        lappend xs $xk
        if {$k % 2 == 0} {set yv $yd} else {set yv $ys}
        draw_rect m1 [expr {$xk - 0.13}] [expr {$yv - 0.1}] [expr {$xk + 0.13}] [expr {$y + 0.1}]
        draw_via 1 $xk $yv
        draw_rect m2 [expr {$xk - 0.1}] [expr {$yv - 0.15}] [expr {$xk + 0.1}] [expr {$yv + 0.15}]
    }
    set xfar [lindex $xs 0]
    set xnear [lindex $xs end]
    add_pin $d $yd $xfar
    add_pin $s $ys [lindex $xs 1]

    # gate: the generator's Metal1 bar, carried past the column nearest the channel to a Via1
    set yg [expr {$ytop + 0.22}]
    set xg [expr {$xnear + $dir * 0.55}]
    draw_rect m1 [expr {min($xfar, $xg)}] [expr {$yg - 0.08}] [expr {max($xfar, $xg)}] [expr {$yg + 0.08}]
    draw_via 1 $xg $yg
    add_pin $g $yg $xg
    if {$dir > 0} {set ::reach [expr {max($::reach, $xg + 0.16)}]}

    # bulk tie on the far side, in the device's own n-well for a PMOS
    set xt [expr {$xfar - $dir * 0.78}]
    # a tap of at least 0.25 um2 of implant (pSD.k)
    set th [expr {$w < 0.8 ? 0.8 : $w}]
    if {$type eq "pmos"} {
        draw_rect nsd [expr {$xt - 0.18}] $y [expr {$xt + 0.18}] [expr {$y + $th}]
        draw_rect nsc [expr {$xt - 0.08}] [expr {$y + 0.07}] [expr {$xt + 0.08}] [expr {$y + $th - 0.07}]
        set xw1 [expr {$xt - $dir * 0.5}]
        set xw2 [expr {$xnear + $dir * 0.46}]
        draw_rect nwell [expr {min($xw1, $xw2)}] [expr {$y - 0.31}] [expr {max($xw1, $xw2)}] [expr {max($ytop, $y + $th) + 0.31}]
    } else {
        draw_rect psd [expr {$xt - 0.18}] $y [expr {$xt + 0.18}] [expr {$y + $th}]
        draw_rect psc [expr {$xt - 0.08}] [expr {$y + 0.07}] [expr {$xt + 0.08}] [expr {$y + $th - 0.07}]
    }
    draw_rect m1 [expr {$xt - 0.13}] [expr {$yb - 0.1}] [expr {$xt + 0.13}] [expr {$y + $th - 0.07}]
    draw_via 1 $xt $yb
    add_pin $b $yb $xt
    return [expr {$ytop + 2.5}]
}

# Draw every pin's Metal2 strap to its net's track, a Via2 on the track, and the tracks.
# tracks: net x width
proc draw_tracks {table} {
    foreach {net x wt} $table {
        set tx($net) $x
        set tw($net) $wt
    }
    foreach p $::pins {
        lassign $p net y x
        if {![info exists tx($net)]} {error "no track for net $net"}
        set end [expr {$tx($net) + ($tx($net) > $x ? 0.15 : -0.15)}]
        set x1 [expr {min($x, $end)}]
        set x2 [expr {max($x, $end)}]
        # two straps of different nets must not meet (Metal2 width and spacing)
        foreach q $::straps {
            lassign $q qnet qy qx1 qx2
            if {$qnet ne $net && abs($qy - $y) < 0.51 && $x1 < $qx2 + 0.21 && $qx1 < $x2 + 0.21} {
                error "strap of $net at $y meets a strap of $qnet at $qy"
            }
        }
        lappend ::straps [list $net $y $x1 $x2]
        draw_rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        draw_via 2 $tx($net) $y
        lappend ys($net) $y
    }
    foreach {net x wt} $table {
        if {![info exists ys($net)]} continue
        set lo [tcl::mathfunc::min {*}$ys($net)]
        set hi [tcl::mathfunc::max {*}$ys($net)]
        set ::span($net) [list $lo $hi]
        draw_rect m3 [expr {$x - $wt / 2.0}] [expr {$lo - 0.25}] [expr {$x + $wt / 2.0}] [expr {$hi + 0.25}]
        lappend ::tracks($net) [list $x $wt $lo $hi]
    }
    array set ::trackx [array get tx]
    array set ::trackw [array get tw]
    set ::pins {}
}

# A port: label on the net's track, at its top end.
proc label_port {net idx} {
    lassign [lindex $::tracks($net) 0] x wt lo hi
    set h [expr {$wt / 2.0}]
    setbox [expr {$x - $h}] $hi [expr {$x + $h}] [expr {$hi + 0.2}]
    label $net c m3
    port make $idx
}

# Metal3 from a track's drawn span to y, and a Via3 there.
proc track_tap {net y} {
    lassign $::span($net) lo hi
    set x $::trackx($net)
    set h [expr {$::trackw($net) / 2.0}]
    draw_rect m3 [expr {$x - $h}] [expr {min($lo, $y) - 0.25}] [expr {$x + $h}] [expr {max($hi, $y) + 0.25}]
    draw_via 3 $x $y
}

# A cap_cmim of the schematic's 14.14 um, centred at cx cy, west of the column. The bottom plate
# (Metal5) leaves by a tab and a Via4 on its east side; the top plate by a TopMetal1 tab and a
# TopVia1 beyond the bottom plate. Both reach their tracks on Metal4, over the column.
proc draw_mim {name cx cy top bot} {
    set half 7.67
    setbox [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx - $half}] [expr {$cy - $half}]
    magic::gencell sg13g2::cap_cmim $name w 14.14 l 14.14 doports 0
    set edge [expr {$cx + $half}]

    # bottom plate
    set yb [expr {$cy - 5.0}]
    draw_rect m5 $edge [expr {$yb - 0.5}] [expr {$edge + 1.2}] [expr {$yb + 0.5}]
    draw_via 4 [expr {$edge + 0.8}] $yb
    draw_rect m4 [expr {$edge + 0.65}] [expr {$yb - 0.15}] [expr {$::trackx($bot)}] [expr {$yb + 0.15}]
    track_tap $bot $yb

    # top plate
    set yt [expr {$cy + 4.0}]
    set vx [expr {$edge + 2.2}]
    draw_rect m6 [expr {$cx + 6.87}] [expr {$yt - 1.0}] [expr {$vx + 1.0}] [expr {$yt + 1.0}]
    draw_via 5 $vx $yt 0.62
    draw_rect m5 [expr {$vx + 0.31}] [expr {$yt - 0.31}] [expr {$vx + 1.2}] [expr {$yt + 0.31}]
    draw_via 4 [expr {$vx + 0.9}] $yt
    draw_rect m4 [expr {$vx + 0.75}] [expr {$yt - 0.15}] [expr {$::trackx($top)}] [expr {$yt + 0.15}]
    track_tap $top $yt
}

proc newcell {name} {
    set ::reach 0
    set ::pins {}
    set ::names {}
    set ::straps {}
    array unset ::tracks
    array unset ::span
    array unset ::trackx
    array unset ::trackw
    load $name -silent
    select top cell
    erase *
}

# KEA_TH
newcell kea_th
set dir 1
set colx 2.0
set y 3.0
# gate drivers
set y [draw_fet XIcn nmos 0.3 0.13 1 $y calb cal vss vss]
set y [draw_fet XIcp pmos 0.6 0.13 1 $y calb cal vdd vdd]
set y [draw_fet XBn3 nmos 1 0.13 1 $y gin_n cal vss vss]
set y [draw_fet XBn2 nmos 1 0.13 1 $y gin_n clkb vss vss]
set y [draw_fet XBn1 nmos 2 0.13 1 $y gin_n clk_eb vss vss]
set y [draw_fet XBp1 pmos 4 0.13 2 $y gin_n clkb bi1 vdd]
set y [draw_fet XBp2 pmos 4 0.13 2 $y bi1 clk_eb bi2 vdd]
set y [draw_fet XBp3 pmos 4 0.13 2 $y bi2 cal vdd vdd]
set y [draw_fet XAn3 nmos 4 0.13 8 $y ai2 calb vss vss]
set y [draw_fet XAn2 nmos 5 0.13 4 $y ai1 clk_e ai2 vss]
set y [draw_fet XAn1 nmos 5 0.13 4 $y gin_p clk ai1 vss]
set y [draw_fet XAp3 pmos 1 0.13 1 $y gin_p calb vdd vdd]
set y [draw_fet XAp2 pmos 2 0.13 1 $y gin_p clk vdd vdd]
set y [draw_fet XAp1 pmos 4 0.13 8 $y gin_p clk_e vdd vdd]
# input switches, cal switches, hold switch
set y [draw_fet XMin nmos 4 0.13 1 $y ap gin_n inp vss]
set y [draw_fet XMip pmos 5 0.13 16 $y ap gin_p inp inp]
set y [draw_fet XMcn nmos 1 0.13 1 $y ap cal vcm vss]
set y [draw_fet XMcp pmos 2 0.13 1 $y ap calb vcm vdd]
set y [draw_fet XMhn nmos 4 0.13 1 $y ap clkb an vss]
set y [draw_fet XMhp pmos 4 0.13 9 $y ap clk an vdd]
set y [draw_fet XMcp2 pmos 2 0.13 1 $y an calb vcm vdd]
set y [draw_fet XMcn2 nmos 1 0.13 1 $y an cal vcm vss]
set y [draw_fet XMip2 pmos 5 0.13 16 $y an gin_p inn inn]
set y [draw_fet XMin2 nmos 4 0.13 1 $y an gin_n inn vss]
# bottom-plate switches
set y [draw_fet XMbcn nmos 1 0.13 1 $y outn clk_e vcm vss]
set y [draw_fet XMbcp pmos 3 0.13 2 $y outn clk_eb vcm vcm]
set y [draw_fet XMbdn nmos 4 0.13 1 $y outn clk_e outp vss]
set y [draw_fet XMbd pmos 6 0.13 7 $y outn clk_eb outp vcm]
set y [draw_fet XMbcp2 pmos 3 0.13 2 $y outp clk_eb vcm vcm]
set y [draw_fet XMbcn2 nmos 1 0.13 1 $y outp clk_e vcm vss]

# the held and driven nodes nearest the devices, each pair apart by a quiet net
draw_tracks {
    outn   12.3 0.6
    vcm    13.3 0.6
    outp   14.3 0.6
    ap     15.3 0.6
    calb   16.2 0.4
    an     17.1 0.6
    inp    18.1 0.6
    cal    19.0 0.4
    inn    19.9 0.6
    gin_p  20.8 0.4
    gin_n  21.6 0.4
    clk    22.4 0.4
    clkb   23.2 0.4
    clk_e  24.0 0.4
    clk_eb 24.8 0.4
    ai1    25.6 0.4
    ai2    26.4 0.4
    bi1    27.2 0.4
    bi2    28.0 0.4
    vdd    29.1 1.0
    vss    30.5 1.0
}

# Sampling capacitors west of the column, beside the bottom-plate switches: the floating plates'
# tracks then end where they start, and the driven plates' tracks are carried up to them. Top
# plate (TopMetal1) first, as in the schematic.
set capx -9.5
lassign $span(outn) lo hi
set capy_p [expr {$lo + 8.2}]
set capy_n [expr {$capy_p + 17.0}]
draw_mim XCsp $capx $capy_p outn ap
draw_mim XCsn $capx $capy_n outp an

foreach {net} {inp inn outp outn vcm clk clkb clk_e clk_eb cal vdd vss} {idx} {1 2 3 4 5 6 7 8 9 10 11 12} {
    label_port $net $idx
}
foreach net {ap an calb gin_p gin_n ai1 ai2 bi1 bi2} {
    lassign [lindex $::tracks($net) 0] x wt lo hi
    name_net $net m3 $x $hi
}
gds write $out/kea_th.gds
write_names $out/kea_th.nets


# KEA_CMP
# Rows from the bottom: a substrate rail; the input pairs and the tail switch in one diffusion,
# with the trim varactors beside them; the latch NMOS; the PMOS row; the n-well rail; the NMOS
# row of the inverters, drivers, keepers and cal switches; a second substrate rail; the lines
# that cross the cell. The reference gates' MIM reservoirs sit over the outer ends. The xa half
# is drawn west of x = 0 and the xb half is its mirror image. Inside the rows Metal2 runs across
# and Metal3 along, each on its own level or column.
newcell kea_cmp
if {$cmp_fixed_on != [lindex $cmp_trim_bits 0] + [lindex $cmp_trim_bits 1] + [lindex $cmp_trim_bits 2]} {
    error "kea_cmp: xa's always-on units do not mirror xb's three lower bits"
}
if {$cmp_fixed_off != [lindex $cmp_trim_bits 3]} {error "kea_cmp: xa's always-off units do not mirror xb's top bit"}

# A device centred at x = XC, lower edge of its diffusion at YB, its gates joined by the
# generator's Metal1 bar above (top) or below (bottom) the diffusion. Records its source and
# drain columns in ::cols and the bar's centre in ::bar.
# Source/drain pitch of the kit's generator: below 0.3 um the contacts sit on wider pads, further
# from the gate.
proc sd_pitch {l w} {
    return [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
}

proc mos {name type size xc yb contact} {
    lassign $size total nf l
    set w [expr {$total / double($nf)}]
    set pitch [sd_pitch $l $w]
    if {$type eq "pmos"} {set dev sg13g2::sg13_lv_pmos; set margin 0.46} else {set dev sg13g2::sg13_lv_nmos; set margin 0.15}
    if {$contact eq "top"} {
        set topc 1; set botc 0
        if {$type eq "pmos"} {set below 0.31} else {set below 0.18}
        set above 0.37
        set ::bar($name) [expr {$yb + $w + 0.22}]
    } else {
        set topc 0; set botc 1
        set below 0.37
        if {$type eq "pmos"} {set above 0.31} else {set above 0.18}
        set ::bar($name) [expr {$yb - 0.22}]
    }
    set x0 [expr {$xc - $nf * $pitch / 2.0 - $margin}]
    setbox $x0 [expr {$yb - $below}] $x0 [expr {$yb - $below}]
    # Below 0.16 um (an NMOS below 0.3 um) the kit's poly contact comes too close to the source/drain
    # pads' Metal1; moved out to 0.29 um it clears M1.b and its bar stays at the row's bar level.
    set extra {}
    if {$w < 0.16 || ($type eq "nmos" && $w < 0.3)} {set extra {gate_to_polycont 0.29}}
    magic::gencell $dev $name w $w l $l nf $nf topc $topc botc $botc conn_gates 1 \
        viagate 0 viasrc 0 viadrn 0 guard 0 doports 0 {*}$extra
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    if {($w >= 0.3 && abs($ury - ($yb + $w + $above)) > 0.003) || abs($llx - $x0) > 0.003} {
        error "$name: generator cell at $llx $ury, not $x0 [expr {$yb + $w + $above}]"
    }
    set ::cols($name) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend ::cols($name) [expr {$xc + ($k - $nf / 2.0) * $pitch}]
    }
    set ::yb($name) $yb
    set ::yt($name) [expr {$yb + $w}]
}

# column K of a device
proc col {name k} {
    return [lindex $::cols($name) $k]
}

proc draw_line {layer x1 y1 x2 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        draw_rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        draw_rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Via1 whose Metal1 pad runs along a column (vert) or a gate bar (horz)
proc via1 {x y dir} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via1_draw $dir
    units microns
}

# Metal1 column of a device extended to y
proc col_to {x y0 y} {
    draw_rect m1 [expr {$x - 0.13}] [expr {min($y0, $y)}] [expr {$x + 0.13}] [expr {max($y0, $y)}]
}

# A substrate (psd) or n-well (nsd) tie strip with its Metal1 rail, centred at y
proc rail {kind y x1 x2} {
    if {$kind eq "nwell"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    draw_rect $diff [expr {$x1 + 0.35}] [expr {$y - 0.18}] [expr {$x2 - 0.35}] [expr {$y + 0.18}]
    draw_rect $cont [expr {$x1 + 0.45}] [expr {$y - 0.08}] [expr {$x2 - 0.45}] [expr {$y + 0.08}]
    draw_rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc pin {net idx layer x y} {
    setbox [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $net c $layer
    port make $idx
}

proc m3col {s u y1 y2} {
    draw_line m3 [expr {$s * $u}] $y1 [expr {$s * $u}] $y2
}
# Metal2 of 0.15 um2 across a stacked via (M2.d)
proc m2patch {x y} {
    draw_rect m2 [expr {$x - 0.375}] [expr {$y - 0.1}] [expr {$x + 0.375}] [expr {$y + 0.1}]
}
# the same, upright
proc m2patch_up {x y} {
    draw_rect m2 [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
}
proc via2 {x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via2_draw
    units microns
}

# ROW HEIGHTS
lassign $cmp_input input_w input_nf
set input_w [expr {$input_w / double($input_nf)}]
lassign $cmp_latch_n latch_w latch_nf
set latch_w [expr {$latch_w / double($latch_nf)}]
set pmos_w 0
foreach size {cmp_precharge cmp_load cmp_inv_p cmp_inv2_p cmp_drive_p cmp_keep cmp_preset cmp_equal cmp_ref_p} {
    lassign [set $size] total nf
    set pmos_w [expr {max($pmos_w, $total / double($nf))}]
}
set nmos_w 0
foreach size {cmp_inv_n cmp_inv2_n cmp_drive_n cmp_keep cmp_ref_n} {
    lassign [set $size] total nf
    set nmos_w [expr {max($nmos_w, $total / double($nf))}]
}
lassign $cmp_trim_unit unit_w unit_l
set var_w [expr {$unit_w * $cmp_trim_per_finger}]
set y_input 0.0
set y_latch [expr {$y_input + $input_w + 1.2}]
set y_pmos [expr {$y_latch + $latch_w + 1.0}]
set y_vdd [expr {$y_pmos + $pmos_w + 0.63}]
set y_nmos [expr {$y_vdd + 0.87}]
set y_vss2 [expr {$y_nmos + $nmos_w + 0.63}]
set y_vss1 [expr {$y_input - max(0, $var_w - $input_w) - 0.7}]

# TAIL AND INPUT PAIRS
# One diffusion: XM4 XM1 XMt XM2 XM3, each outer column shared with the next device. Counted
# outward from the switch's outer column, even columns are tail and odd ones xa (xb), so the
# pairs' sources and the switch's drains merge, and with one finger a device both inputs of a
# half share their drain. The signal pair takes its gates below, the others above, so that no
# two bars meet on a shared column.
lassign $cmp_tail tail_w tail_nf tail_l
lassign $cmp_input in_total in_nf in_l
set tail_pitch [expr {$tail_l + 0.38}]
set in_pitch [expr {$in_l + 0.38}]
set tail_edge [expr {$tail_nf * $tail_pitch / 2.0}]
set in_span [expr {$in_nf * $in_pitch}]
mos XMt nmos $cmp_tail 0 $y_input top
foreach s {-1 1} sig {XM1 XM2} ref {XM4 XM3} {
    mos $sig nmos $cmp_input [expr {$s * ($tail_edge + $in_span / 2.0)}] $y_input bottom
    mos $ref nmos $cmp_input [expr {$s * ($tail_edge + 1.5 * $in_span)}] $y_input top
}
if {$tail_nf % 2} {error "kea_cmp: the tail switch needs an even finger count"}
set tails {}
for {set k 0} {$k <= $tail_nf} {incr k 2} {lappend tails [snap [col XMt $k]]}
foreach s {-1 1} sig {XM1 XM2} ref {XM4 XM3} {
    set outward {}
    foreach x [concat $cols($sig) $cols($ref)] {lappend outward [snap $x]}
    set outward [lsort -real -unique $outward]
    if {$s < 0} {set outward [lreverse $outward]}
    set drains($s) {}
    foreach x $outward k [lsearch -all $outward *] {
        if {$k % 2} {lappend drains($s) $x} else {lappend tails $x}
    }
}
set tails [lsort -real -unique $tails]
set y_tail [expr {$y_input + 0.45}]
draw_line m2 [lindex $tails 0] $y_tail [lindex $tails end] $y_tail
name_net tail m2 [lindex $tails 0] $y_tail
foreach x $tails {via1 $x $y_tail vert}
# the switch's sources down to the substrate rail
for {set k 1} {$k < $tail_nf} {incr k 2} {col_to [col XMt $k] [expr {$y_input + 0.1}] $y_vss1}

# VARACTORS
# Trim bank on xb, fixed half on xa, top-aligned with the inputs so that their gate bars
# line up with xa's or xb's Metal2 over them. The largest block sits outermost, so that the
# always-off units reach vdd beyond the bank, and the cal step's half units sit innermost.
lassign $cmp_trim_bits bit0 bit1 bit2 bit3
set banks_a [list XCah $cmp_trim_half cal XCa1_3 $bit0 vss XCa1_2 $bit1 vss XCa1 $bit2 vss XCa0 $bit3 vdd]
set banks_b [list XCbh $cmp_trim_half vss XCb0 $bit0 trim0 XCb1 $bit1 trim1 XCb2 $bit2 trim2 XCb3 $bit3 trim3]
set y_x [expr {$y_input + $input_w + 0.22}]
set y_trim [expr {$y_input + $input_w - 0.75}]
# the half unit's cal line runs out under the bank, below the trim lines
set y_caltrim [expr {$y_trim - 0.5}]
foreach s {-1 1} banks [list $banks_a $banks_b] {
    set u [expr {[col XM3 end] + 0.7}]
    set bars {}
    foreach {name units net} $banks {
        if {$units < 1} {
            set nf 1
        } else {
            set nf [expr {($units + $cmp_trim_per_finger - 1) / $cmp_trim_per_finger}]
            if {$units % $nf != 0} {error "$name: $units units do not split into $nf equal fingers"}
        }
        set w [expr {$unit_w * $units / $nf}]
        set width [expr {$nf * [sd_pitch $unit_l $w] + 0.3}]
        mos $name nmos [list [expr {$w * $nf}] $nf $unit_l] [expr {$s * ($u + $width / 2.0)}] [expr {$y_input + $input_w - $w}] top
        set u [expr {$u + $width + 0.3}]
        set xs $cols($name)
        if {$net eq "cal"} {set yl $y_caltrim; set calx $xs} else {set yl $y_trim}
        draw_line m2 [lindex $xs 0] $yl [lindex $xs end] $yl
        foreach x $xs {
            if {$yb($name) > $yl - 0.2} {col_to $x [expr {$yb($name) + 0.1}] [expr {$yl - 0.15}]}
            via1 $x $yl vert
        }
        if {$net eq "vss"} {
            foreach x $xs {col_to $x [expr {$yb($name) + 0.1}] $y_vss1}
        }
        # a narrow unit's poly contact sits further out (gate_to_polycont), its via with it
        set yv [expr {$w < 0.3 ? $y_x + 0.095 : $y_x}]
        lappend bars [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $yv
        set trimx($name) [lindex $xs [expr {$nf / 2}]]
    }
    foreach {x yv} $bars {via1 $x $yv horz}
    set varend($s) [lindex $bars end-1]
    set bankend($s) $u
}

# LATCH NMOS
# Two fingers with oa (ob) on the middle column and xa (xb) on the outer ones, joined on Metal1
# below the device. The inner column stands 0.63 um from the middle, clear of the clock's Metal1
# and xa's Metal2 rising there.
set y_xlink [expr {$y_latch - 0.55}]
foreach s {-1 1} d {XM5 XM6} {
    lassign $cmp_latch_n total nf l
    mos $d nmos $cmp_latch_n [expr {$s * (0.63 + $l + 0.38)}] $y_latch top
    set inner [col $d 0]
    set outer [col $d 2]
    if {$s < 0} {lassign [list $inner $outer] outer inner}
    foreach x [list $inner $outer] {col_to $x [expr {$y_latch + 0.1}] [expr {$y_xlink - 0.1}]}
    draw_rect m1 [expr {min($inner, $outer) - 0.13}] [expr {$y_xlink - 0.1}] [expr {max($inner, $outer) + 0.13}] [expr {$y_xlink + 0.1}]
    set xinner($s) $inner
    set xouter($s) $outer
}

# XA AND XB IN THE INPUT ROW
# The drain column nearest the middle rises on Metal2, past the reference input's gate bar, to
# the latch NMOS's Metal1 below it; further drain columns join it under that bar.
set y_xlow [expr {$y_input + $input_w - 0.3}]
foreach s {-1 1} net {xa xb} {
    set xs [lindex $drains($s) 0]
    foreach x $drains($s) {via1 $x $y_xlow vert}
    if {[llength $drains($s)] > 1} {
        draw_line m2 [lindex $drains($s) 0] $y_xlow [lindex $drains($s) end] $y_xlow
    }
    draw_line m2 $xs $y_xlow $xs $y_xlink
    via1 $xs $y_xlink horz
    if {$s * $xs > $s * $xouter($s) || $s * $xs < $s * $xinner($s)} {error "kea_cmp: $net's drain is not under the latch NMOS"}
    draw_line m2 $xs $y_x $varend($s) $y_x
    name_net $net m2 $xs $y_x
}

# reference gates: the bar carried beyond the reference input's outer column, clear of the
# latch NMOS's Metal1, and a Metal1 stub up from there
set y_rg [expr {$y_x + 1.05}]
foreach s {-1 1} ref {XM4 XM3} {
    set xo [col $ref [expr {$s < 0 ? 0 : "end"}]]
    set x [expr {$xo + $s * 0.35}]
    set xg [expr {([col $ref 0] + [col $ref end]) / 2.0}]
    draw_rect m1 [expr {min($xg, $x) - 0.13}] [expr {$bar($ref) - 0.08}] [expr {max($xg, $x) + 0.13}] [expr {$bar($ref) + 0.08}]
    draw_rect m1 [expr {$x - 0.13}] [expr {$bar($ref) - 0.08}] [expr {$x + 0.13}] [expr {$y_rg + 0.15}]
    via1 $x $y_rg vert
    set rgx($s) $x
}

# PMOS ROW AND NMOS ROW
# Devices placed outward from the middle, each list in the xa half's names with the xb
# half's mirror beside it: name, size, gap before its diffusion (um).
proc place_row {s type y contact start devices} {
    set u $start
    foreach {name size gap} $devices {
        lassign [set ::$size] total nf l
        set half_width [expr {$nf * [sd_pitch $l [expr {$total / double($nf)}]] / 2.0 + 0.15}]
        set u [expr {$u + $gap}]
        mos $name $type [set ::$size] [expr {$s * ($u + $half_width)}] $y $contact
        set ::inedge($name) [expr {$s * $u}]
        set u [expr {$u + 2 * $half_width}]
        set ::outedge($name) [expr {$s * $u}]
        # columns from the middle outward
        if {$s < 0} {set ::ucols($name) [lreverse $::cols($name)]} else {set ::ucols($name) $::cols($name)}
    }
}
proc ucol {name k} {
    return [lindex $::ucols($name) $k]
}

mos XMeq pmos $cmp_equal 0 $y_pmos bottom
lassign $cmp_equal eq_total eq_nf eq_l
set eq_edge [expr {$eq_nf * ($eq_l + 0.38) / 2.0 + 0.15}]
set names_pmos {
    {XMpa XMr1 XL1 XIap XJap XQp XKqp XGpn}
    {XMpb XMr2 XL2 XIbp XJbp XRp XKbp XGpp}
}
set names_nmos {
    {XIan XJan XRn XKqn XGnn}
    {XIbn XJbn XQn XKbn XGnp}
}
foreach s {-1 1} pnames $names_pmos nnames $names_nmos {
    lassign $pnames preset precharge load inv_p inv2_p drive_p keep_p ref_p
    lassign $nnames inv_n inv2_n drive_n keep_n ref_n
    place_row $s pmos $y_pmos bottom $eq_edge [list \
        $preset cmp_preset 0.21  $precharge cmp_precharge 0.21  $load cmp_load 0.21 \
        $inv_p cmp_inv_p 0.8  $inv2_p cmp_inv2_p 0.21  $drive_p cmp_drive_p 0.21  $keep_p cmp_keep 0.8 \
        $ref_p cmp_ref_p 0.5]
    # the inverter NMOS under oa's (ob's) Metal3
    set u_o [expr {abs([col XM5 1]) + 0.36}]
    lassign $cmp_inv_n total nf l
    set start [expr {$u_o - $nf * ($l + 0.38) / 2.0 - 0.15}]
    place_row $s nmos $y_nmos bottom $start [list \
        $inv_n cmp_inv_n 0  $inv2_n cmp_inv2_n 0.21  $drive_n cmp_drive_n 0.9  $keep_n cmp_keep 0.9 \
        $ref_n cmp_ref_n 0.9]
}

# Metal3 columns, from the middle (um)
set u_o [expr {abs([col XM5 1]) + 0.36}]
set u_s [expr {abs($outedge(XL1)) + 0.4}]
set u_san [expr {$u_s + 1.1}]
set u_q [expr {abs([ucol XQp 0])}]
set u_qb [expr {abs($inedge(XKqp)) - 0.4}]
set u_rg [expr {abs($inedge(XGpn)) - 0.25}]
set u_refp [expr {$u_rg - 0.6}]
set u_cal [expr {abs($outedge(XGpn)) + 0.3}]
set u_vss [expr {$u_cal + 0.5}]
set u_vdd [expr {max($bankend(-1) + 0.3, $u_vss + 0.6)}]
set half [expr {$u_vdd + 0.4}]

# Metal2 levels (um)
set y_bar_p [expr {$y_pmos - 0.22}]
set y_bar_n [expr {$y_nmos - 0.22}]
set y_o_jog [expr {$y_latch + 0.5}]
set y_xp [expr {$y_pmos + 0.35}]
set y_op [expr {$y_pmos + 0.85}]
set y_rgp [expr {$y_pmos + 1.0}]
set y_qp [expr {$y_pmos + 1.4}]
set y_refp [expr {$y_pmos + 1.85}]
set y_sn [expr {$y_nmos + 0.25}]
set y_qn [expr {$y_nmos + 0.75}]
set y_qbn [expr {$y_nmos + 1.3}]
set y_sa2 [expr {$y_bar_p - 0.5}]
set y_sanp [expr {$y_pmos + 0.35}]
set y_lines [expr {$y_vss2 + 0.6}]
# q and qb apart, with refp between them, as they switch in opposite directions
set y_q $y_lines
set y_refl [expr {$y_lines + 0.5}]
set y_qb [expr {$y_lines + 1.0}]
set y_cal [expr {$y_lines + 1.5}]


# SUPPLIES
rail psub $y_vss1 -$half $half
rail nwell $y_vdd -$half $half
rail psub $y_vss2 -$half $half
draw_rect nwell -$half [expr {$y_pmos - 0.31}] $half [expr {$y_vdd + 0.49}]
foreach s {-1 1} pnames $names_pmos nnames $names_nmos {
    foreach name [lrange $pnames 0 6] {
        set x [ucol $name end]
        col_to $x [expr {$yt($name) - 0.1}] $y_vdd
    }
    lassign $nnames inv_n inv2_n drive_n keep_n ref_n
    col_to [ucol $inv_n 0] [expr {$yt($inv_n) - 0.1}] $y_vss2
    col_to [ucol $inv2_n 0] [expr {$yt($inv2_n) - 0.1}] $y_vss2
    foreach name [list $drive_n $keep_n] {
        col_to [ucol $name end] [expr {$yt($name) - 0.1}] $y_vss2
    }
    foreach y [list $y_vss1 $y_vss2] {
        via1 [expr {$s * $u_vss}] $y horz
        via2 [expr {$s * $u_vss}] $y
        m2patch [expr {$s * $u_vss}] $y
    }
    m3col $s $u_vss $y_vss1 $y_vss2
}
# xa's half unit to cal
draw_line m2 [lindex $calx end] $y_caltrim -$u_cal $y_caltrim
via2 -$u_cal $y_caltrim
m3col -1 $u_cal $y_caltrim $y_bar_p

# xa's always-off units to vdd
draw_line m2 [lindex $cols(XCa0) 0] $y_trim -$u_vdd $y_trim
via2 -$u_vdd $y_trim
m3col -1 $u_vdd $y_trim $y_vdd
via2 -$u_vdd $y_vdd
via1 -$u_vdd $y_vdd horz
m2patch -$u_vdd $y_vdd

# CLOCK
# One Metal1 bar under the PMOS row's clocked devices, and a Metal1 column up the middle
# from the tail switch's gates.
draw_rect m1 [ucol XMr1 end] [expr {$y_bar_p - 0.08}] [ucol XMr2 end] [expr {$y_bar_p + 0.08}]
draw_rect m1 -0.13 $bar(XMt) 0.13 $y_bar_p

# XA AND XB TO THE PMOS ROW
# Metal2 up the middle from the latch NMOS's inner column, over the clock's Metal1, to the
# equaliser and the precharge
foreach s {-1 1} preset {XMpa XMpb} {
    set xe [expr {$s * abs([col XMeq 0])}]
    set xl [expr {$s * 0.5}]
    set xm [expr {$s * 0.29}]
    draw_rect m1 [expr {min($xl, $xinner($s)) - 0.13}] [expr {$y_xlink - 0.1}] [expr {max($xl, $xinner($s)) + 0.13}] [expr {$y_xlink + 0.1}]
    via1 $xl $y_xlink horz
    draw_rect m2 [expr {min($xl, $xm) - 0.1}] [expr {$y_xlink - 0.145}] [expr {max($xl, $xm) + 0.1}] [expr {$y_xlink + 0.145}]
    draw_line m2 $xm $y_xlink $xm $y_xp
    draw_line m2 $xe $y_xp [ucol $preset 0] $y_xp
    via1 $xe $y_xp vert
    via1 [ucol $preset 0] $y_xp vert
}

# OA AND OB
# Each leaves its latch NMOS on a Metal3 column beside the drain. The cross-coupled gates are
# reached on Metal3 across the middle, oa's at the latch's bar level and ob's higher up.
set u_bar [expr {abs($xinner(1)) + 0.07}]
foreach s {-1 1} d {XM5 XM6} load {XL1 XL2} precharge {XMr1 XMr2} inv_p {XIap XIbp} drive_p {XQp XRp} inv_n {XIan XIbn} net {oa ob} {
    set xo [col $d 1]
    via1 $xo $y_o_jog vert
    draw_line m2 [expr {$xo - $s * 0.3}] $y_o_jog [expr {$s * ($u_o + 0.1)}] $y_o_jog
    via2 [expr {$s * $u_o}] $y_o_jog
    m3col $s $u_o $y_o_jog $y_bar_n
    # the inverter's gate, reached on Metal2 under the PMOS row
    set xg [expr {([ucol $inv_p 0] + [ucol $inv_p 1]) / 2.0}]
    via1 $xg $y_bar_p horz
    via2 [expr {$s * $u_o}] $y_bar_p
    # the precharge and the load
    set xl [ucol $load 0]
    col_to $xl [expr {$y_pmos + 0.1}] [expr {$y_op + 0.15}]
    draw_line m2 [expr {$s * $u_o}] $y_op $xl $y_op
    via1 [ucol $precharge 0] $y_op vert
    via1 $xl $y_op vert
    via2 [expr {$s * $u_o}] $y_op
    name_net $net m3 [expr {$s * $u_o}] $y_op
    # the inverter NMOS's gate
    via2 [expr {$s * $u_o}] $y_bar_n
    via1 [expr {$s * $u_o}] $y_bar_n horz
    m2patch [expr {$s * $u_o}] $y_bar_n
    set xbar($s) [expr {$s * $u_bar}]
    set xgate($s) $xg
}
# ob: from XM5's bar up to the PMOS row's bar level, then Metal3 to ob's column
via1 $xbar(-1) $bar(XM5) horz
draw_line m2 $xbar(-1) $bar(XM5) $xbar(-1) $y_bar_p
via2 $xbar(-1) $y_bar_p
draw_line m3 $xbar(-1) $y_bar_p $u_o $y_bar_p
# oa: Metal3 from XM6's bar to oa's column
via1 $xbar(1) $bar(XM6) horz
via2 $xbar(1) $bar(XM6)
m2patch_up $xbar(1) $bar(XM6)
draw_line m3 $xbar(1) $bar(XM6) -$u_o $bar(XM6)
foreach s {-1 1} {
    draw_line m2 [expr {$s * $u_o}] $y_bar_p $xgate($s) $y_bar_p
}

# SA AND SB
# The load's gate bar reaches the inverter's drain on Metal1 through the gap before the
# inverter, and a Metal3 column takes sa (sb) to the NMOS row.
foreach s {-1 1} load {XL1 XL2} inv_p {XIap XIbp} inv2_p {XJap XJbp} inv_n {XIan XIbn} inv2_n {XJan XJbn} drive_n {XRn XQn} net {sa sb} {
    set xs [expr {$s * $u_s}]
    set y_top [expr {$y_pmos + 0.65}]
    draw_rect m1 [ucol $load end] [expr {$y_bar_p - 0.08}] [expr {$xs + $s * 0.1}] [expr {$y_bar_p + 0.08}]
    draw_rect m1 [expr {$xs - 0.11}] [expr {$y_sa2 - 0.1}] [expr {$xs + 0.11}] [expr {$y_top + 0.1}]
    draw_rect m1 $xs [expr {$y_top - 0.1}] [ucol $inv_p 0] [expr {$y_top + 0.1}]
    via1 $xs $y_sa2 vert
    m3col $s $u_s $y_sa2 $y_sn
    name_net $net m3 $xs $y_sn
    # the second inverter's PMOS gate, under the PMOS row
    set xj [expr {([ucol $inv2_p 0] + [ucol $inv2_p 1]) / 2.0}]
    via2 $xs $y_sa2
    draw_line m2 $xs $y_sa2 $xj $y_sa2
    draw_line m2 $xj $y_sa2 $xj $y_bar_p
    via1 $xj $y_bar_p horz
    # the second inverter's NMOS gate, up to sa's Metal2 over the NMOS row
    set xj [expr {([ucol $inv2_n 0] + [ucol $inv2_n 1]) / 2.0}]
    via1 $xj $y_bar_n horz
    draw_line m2 $xj $y_bar_n $xj $y_sn
    via1 [ucol $inv_n end] $y_sn vert
    draw_line m2 [ucol $inv_n end] $y_sn $xs $y_sn
    via2 $xs $y_sn
    set xg [expr {$s * abs([col $drive_n 0] + [col $drive_n 1]) / 2.0}]
    via1 $xg $y_bar_n horz
    # as tall as the via's pad: the gate may sit just beyond the column
    draw_rect m2 [expr {min($xg, $xs) - 0.1}] [expr {$y_bar_n - 0.145}] [expr {max($xg, $xs) + 0.1}] [expr {$y_bar_n + 0.145}]
    via2 $xs $y_bar_n
    draw_line m2 $xs $y_bar_n $xs $y_sn
}

# SAN AND SBN
# A Metal3 column between sa's and q's, away from oa's, as san's coupling to oa held a memory of
# the last decision. The second inverter's NMOS drain in the NMOS row, its PMOS drain and the
# driver's gate across the PMOS row on Metal2.
foreach s {-1 1} inv2_p {XJap XJbp} inv2_n {XJan XJbn} drive_p {XQp XRp} net {san sbn} {
    set xn [expr {$s * $u_san}]
    set xd [ucol $inv2_n end]
    col_to $xd [expr {$y_nmos + 0.1}] [expr {$y_qn + 0.15}]
    via1 $xd $y_qn vert
    draw_line m2 $xd $y_qn $xn $y_qn
    via2 $xn $y_qn
    m3col $s $u_san $y_sanp $y_qn
    name_net $net m3 $xn $y_qn
    via2 $xn $y_sanp
    set xd [ucol $inv2_p 0]
    col_to $xd [expr {$y_pmos + 0.1}] [expr {$y_sanp + 0.15}]
    via1 $xd $y_sanp vert
    set xg [expr {([ucol $drive_p 0] + [ucol $drive_p 1]) / 2.0}]
    draw_line m2 $xn $y_sanp $xg $y_sanp
    draw_line m2 $xg $y_sanp $xg $y_bar_p
    via1 $xg $y_bar_p horz
}

# Q AND QB
# In each half the PMOS driver's drain, the keeper drains and the NMOS driver's drain of the
# other output; the keepers' gates with the NMOS driver's drain.
foreach s {-1 1} drive_p {XQp XRp} keep_p {XKqp XKbp} keep_n {XKqn XKbn} drive_n {XRn XQn} {
    set xq [expr {$s * $u_q}]
    set xqb [expr {$s * $u_qb}]
    # drains: PMOS driver, PMOS keeper, NMOS keeper
    col_to [ucol $keep_p 0] [expr {$y_pmos + 0.1}] [expr {$y_qp + 0.15}]
    draw_line m2 $xq $y_qp [ucol $keep_p 0] $y_qp
    via1 $xq $y_qp vert
    via1 [ucol $keep_p 0] $y_qp vert
    via2 $xq $y_qp
    col_to [ucol $keep_n 0] [expr {$y_nmos + 0.1}] [expr {$y_qn + 0.15}]
    via1 [ucol $keep_n 0] $y_qn vert
    draw_line m2 [ucol $keep_n 0] $y_qn $xq $y_qn
    via2 $xq $y_qn
    m3col $s $u_q $y_qp $y_lines
    # the keepers' gates and the NMOS driver's drain
    set xk [expr {([col $keep_p 0] + [col $keep_p 1]) / 2.0}]
    via1 $xk $y_bar_p horz
    draw_line m2 $xk $y_bar_p $xqb $y_bar_p
    via2 $xqb $y_bar_p
    set xk [expr {([col $keep_n 0] + [col $keep_n 1]) / 2.0}]
    via1 $xk $y_bar_n horz
    draw_line m2 $xk $y_bar_n $xqb $y_bar_n
    via2 $xqb $y_bar_n
    via1 [ucol $drive_n 0] $y_qbn vert
    draw_line m2 [ucol $drive_n 0] $y_qbn $xqb $y_qbn
    via2 $xqb $y_qbn
    m3col $s $u_qb $y_bar_p [expr {$s < 0 ? $y_qb : $y_q}]
}

# REFERENCE GATES, REFERENCES AND CAL
foreach s {-1 1} ref_p {XGpn XGpp} ref_n {XGnn XGnp} gate {rng rpg} {
    set xr [expr {$s * $u_rg}]
    set xp [expr {$s * $u_refp}]
    set xc [expr {$s * $u_cal}]
    draw_line m2 $rgx($s) $y_rg $xr $y_rg
    via2 $xr $y_rg
    m3col $s $u_rg $y_rg $y_sn
    name_net $gate m3 $xr $y_rg
    # gate node on the even columns, the reference on the odd ones
    set nf_ref [lindex $cmp_ref_p 1]
    set evens {}
    set odds {}
    for {set k 0} {$k <= $nf_ref} {incr k} {
        if {$k % 2} {lappend odds [ucol $ref_p $k]} else {lappend evens [ucol $ref_p $k]}
    }
    draw_line m2 $xr $y_rgp [lindex $evens end] $y_rgp
    foreach x $evens {via1 $x $y_rgp vert}
    via2 $xr $y_rgp
    via1 [ucol $ref_n 0] $y_sn vert
    draw_line m2 [ucol $ref_n 0] $y_sn $xr $y_sn
    via2 $xr $y_sn
    # refn (xa half) or refp (xb half) on the PMOS switch's sources
    foreach x $odds {via1 $x $y_refp vert}
    if {$s > 0} {
        draw_line m2 $xp $y_refp [lindex $odds end] $y_refp
        via2 $xp $y_refp
        m3col $s $u_refp $y_refp $y_refl
    } else {
        draw_line m2 [lindex $odds 0] $y_refp [lindex $odds end] $y_refp
        m3col $s $u_refp $y_qn $y_refl
    }
    via1 [ucol $ref_n 1] $y_qn vert
    draw_line m2 [ucol $ref_n 1] $y_qn $xp $y_qn
    via2 $xp $y_qn
    via2 $xp $y_refl
    # cal: both switches' bars
    set xg [expr {([ucol $ref_p 2] + [ucol $ref_p 3]) / 2.0}]
    via1 $xg $y_bar_p horz
    draw_line m2 $xg $y_bar_p $xc $y_bar_p
    via2 $xc $y_bar_p
    set xg [expr {[ucol $ref_n 1] + $s * 0.265}]
    draw_rect m1 [ucol $ref_n 1] [expr {$y_bar_n - 0.08}] [expr {$xg + $s * 0.15}] [expr {$y_bar_n + 0.08}]
    via1 $xg $y_bar_n horz
    draw_line m2 $xg $y_bar_n $xc $y_bar_n
    via2 $xc $y_bar_n
    m3col $s $u_cal $y_bar_p $y_cal
    via2 $xc $y_cal
}

# RESERVOIRS
# A 2 x 2 um cap_cmim over each half's outer end: the bottom plate (Metal5) down to the supplies'
# column, the top plate by a TopMetal1 tab and a TopVia1 beyond the plate, then down onto the
# reference gate's column.
proc stack34 {x y} {
    draw_via 3 $x $y
    draw_rect m4 [expr {$x - 0.375}] [expr {$y - 0.1}] [expr {$x + 0.375}] [expr {$y + 0.1}]
    draw_via 4 $x $y
}
set y_res [expr {($y_pmos + $y_vdd) / 2.0}]
foreach s {-1 1} name {XCrn XCrp} {
    set cx [expr {$s * ($u_vss - 1.2)}]
    setbox [expr {$cx - 1.6}] [expr {$y_res - 1.6}] [expr {$cx - 1.6}] [expr {$y_res - 1.6}]
    magic::gencell sg13g2::cap_cmim $name w 2 l 2 doports 0
    stack34 [expr {$s * $u_vss}] $y_res
    set vx [expr {$s * ($u_rg + 0.9)}]
    draw_rect m6 $cx [expr {$y_res - 1.0}] [expr {$vx - $s * 1.0}] [expr {$y_res + 1.0}]
    draw_via 5 $vx $y_res 0.62
    draw_rect m5 [expr {$vx + $s * 0.31}] [expr {$y_res - 0.31}] [expr {$vx - $s * 1.2}] [expr {$y_res + 0.31}]
    stack34 [expr {$s * $u_rg}] $y_res
}

# LINES ACROSS THE CELL
# q and qb, each from one half's PMOS driver to the other half's NMOS driver; refp; cal
draw_line m2 -$u_q $y_q $u_qb $y_q
via2 -$u_q $y_q
via2 $u_qb $y_q
draw_line m2 -$u_qb $y_qb $u_q $y_qb
via2 -$u_qb $y_qb
via2 $u_q $y_qb
m3col 1 $u_q $y_q $y_qb
draw_line m2 -$u_refp $y_refl $u_refp $y_refl
draw_line m2 -$u_cal $y_cal $u_cal $y_cal

# PORTS
pin inp 1 m1 [expr {([col XM1 0] + [col XM1 end]) / 2.0}] $bar(XM1)
pin inn 2 m1 [expr {([col XM2 0] + [col XM2 end]) / 2.0}] $bar(XM2)
pin refp 3 m2 0 $y_refl
pin refn 4 m2 [expr {([ucol XGpn 1] + [ucol XGpn 3]) / 2.0}] $y_refp
pin clk 5 m1 0 [expr {($bar(XMt) + $y_bar_p) / 2.0}]
foreach name {XCb0 XCb1 XCb2 XCb3} net {trim0 trim1 trim2 trim3} idx {6 7 8 9} {
    pin $net $idx m2 $trimx($name) $y_trim
}
pin cal 10 m2 0 $y_cal
pin q 11 m2 0 $y_q
pin qb 12 m2 0 $y_qb
pin vdd 13 m1 0 $y_vdd
pin vss 14 m1 0 $y_vss1
gds write $out/kea_cmp.gds
write_names $out/kea_cmp.nets

if {![info exists keep_open]} {quit -noprompt}
