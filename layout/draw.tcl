drc off
random seed 1
set out build/layout
file mkdir $out

# KEA_CMP SIZES (um): total width, fingers, length
set cmp_tail       {8 2 0.13}
set cmp_input      {4 2 0.25}
set cmp_latch_n    {2 1 0.13}
set cmp_load       {0.3 1 0.13}
set cmp_inv_p      {1 1 0.13}
set cmp_inv_n      {0.6 1 0.13}
set cmp_precharge  {2 1 0.13}
set cmp_preset     {0.7 1 0.13}
set cmp_equal      {1 1 0.13}
set cmp_ref_p      {6 2 0.13}
set cmp_ref_n      {1 1 0.13}
set cmp_drive_p    {2 1 0.13}
set cmp_drive_n    {1.5 1 0.13}
set cmp_keep       {0.3 1 0.13}
# NMOS trim varactor unit (width, length); units of xb's bits 0 to 3; xa's fixed half, always on
# and always off. Up to four units are drawn as one finger: every device costs the lane's
# simulation as much as a transistor.
set cmp_trim_unit {0.6 0.2}
set cmp_trim_bits {1 2 4 8}
set cmp_fixed_on  7
set cmp_fixed_off 8
set cmp_trim_per_finger 4

# DRAWING PRIMITIVES
# Each device leaves by Metal2 straps below it (drain, source, bulk) and above it (gate), each to
# its net's Metal3 track in the channel beside the device's column.
# coordinates on the 5 nm grid
proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc setbox {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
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

# A kea_cmp device from its size variable {total width, fingers, length}.
proc cmp_fet {name type size y d g s b} {
    lassign $size total nf l
    return [draw_fet $name $type [expr {$total / double($nf)}] $l $nf $y $d $g $s $b]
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

# One net's tracks in two channels joined on Metal4 at y (a Via3 on each).
proc draw_link {net y} {
    foreach l $::links {
        if {abs($l - $y) < 0.6} {error "link of $net at $y is too close to another at $l"}
    }
    lappend ::links $y
    set xs {}
    foreach t $::tracks($net) {
        lassign $t x wt lo hi
        set h [expr {$wt / 2.0}]
        draw_rect m3 [expr {$x - $h}] [expr {min($lo, $y) - 0.25}] [expr {$x + $h}] [expr {max($hi, $y) + 0.25}]
        draw_via 3 $x $y
        lappend xs $x
    }
    draw_rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

# Where two tracks of a net overlap in y, the middle of the overlap; else the gap's middle.
proc link_y {net} {
    lassign [lindex $::tracks($net) 0] x1 w1 lo1 hi1
    lassign [lindex $::tracks($net) 1] x2 w2 lo2 hi2
    return [expr {(max($lo1, $lo2) + min($hi1, $hi2)) / 2.0}]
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
    set ::straps {}
    set ::links {}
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
gds write $out/kea_th.gds


# KEA_CMP
# Two mirrored columns: the xa half west, the xb half east, their channels between them. A net
# of both halves has a track in each channel, joined on Metal4 across the middle. The tail
# switch and the equaliser are split into a half on each side, and xa's fixed varactors into
# banks of the sizes of xb's bits, so that xa and xb, oa and ob see mirrored wiring.
newcell kea_cmp
if {$cmp_fixed_on != [lindex $cmp_trim_bits 0] + [lindex $cmp_trim_bits 1] + [lindex $cmp_trim_bits 2]} {
    error "kea_cmp: xa's always-on units do not mirror xb's three lower bits"
}
if {$cmp_fixed_off != [lindex $cmp_trim_bits 3]} {error "kea_cmp: xa's always-off units do not mirror xb's top bit"}
lassign $cmp_tail tail_w tail_nf tail_l
set cmp_tail_half [list [expr {$tail_w / 2.0}] [expr {max(1, $tail_nf / 2)}] $tail_l]
lassign $cmp_equal eq_w eq_nf eq_l
set cmp_equal_half [list [expr {$eq_w / 2.0}] $eq_nf $eq_l]
lassign $cmp_trim_bits bit0 bit1 bit2 bit3

# Each row: the xa half's device, the xb half's mirror. Kind var is a trim varactor of SIZE units.
# The input pairs are drawn with the tail on the outer columns, so that their two fingers share
# one drain on xa or xb.
set rows [subst {
    {XGnn nmos cmp_ref_n rng cal refp vss}          {XGnp nmos cmp_ref_n rpg cal refp vss}
    {XGpn pmos cmp_ref_p rng cal refn vdd}          {XGpp pmos cmp_ref_p rpg cal refp vdd}
    {XCa0 var $bit3 vdd xa vdd vss}                 {XCb3 var $bit3 trim3 xb trim3 vss}
    {XCa1 var $bit2 vss xa vss vss}                 {XCb2 var $bit2 trim2 xb trim2 vss}
    {XCa1_2 var $bit1 vss xa vss vss}               {XCb1 var $bit1 trim1 xb trim1 vss}
    {XCa1_3 var $bit0 vss xa vss vss}               {XCb0 var $bit0 trim0 xb trim0 vss}
    {XM4 nmos cmp_input tail rng xa vss}            {XM3 nmos cmp_input tail rpg xb vss}
    {XM1 nmos cmp_input tail inp xa vss}            {XM2 nmos cmp_input tail inn xb vss}
    {XMt nmos cmp_tail_half tail clk vss vss}       {XMt_2 nmos cmp_tail_half tail clk vss vss}
    {XMpa pmos cmp_preset xa clk vdd vdd}           {XMpb pmos cmp_preset xb clk vdd vdd}
    {XMeq pmos cmp_equal_half xa clk xb vdd}        {XMeq_2 pmos cmp_equal_half xb clk xa vdd}
    {XM5 nmos cmp_latch_n oa ob xa vss}             {XM6 nmos cmp_latch_n ob oa xb vss}
    {XL1 pmos cmp_load oa sa vdd vdd}               {XL2 pmos cmp_load ob sb vdd vdd}
    {XMr1 pmos cmp_precharge oa clk vdd vdd}        {XMr2 pmos cmp_precharge ob clk vdd vdd}
    {XIan nmos cmp_inv_n sa oa vss vss}             {XIbn nmos cmp_inv_n sb ob vss vss}
    {XIap pmos cmp_inv_p sa oa vdd vdd}             {XIbp pmos cmp_inv_p sb ob vdd vdd}
    {XQp pmos cmp_drive_p q oa vdd vdd}             {XRp pmos cmp_drive_p qb ob vdd vdd}
    {XRn nmos cmp_drive_n qb sa vss vss}            {XQn nmos cmp_drive_n q sb vss vss}
    {XKqp pmos cmp_keep q qb vdd vdd}               {XKbp pmos cmp_keep qb q vdd vdd}
    {XKqn nmos cmp_keep q qb vss vss}               {XKbn nmos cmp_keep qb q vss vss}
}]

# Channel A from the xa column towards the middle; channel B is its mirror image. Nets whose
# rows lie apart share a position; the other half's nets sit next to the middle, where the links
# that join them are shortest. The supplies run once, in the middle, for both halves: every
# row's two devices meet there on the same net.
set tracks_a {xa 1 q 1 tail 2 sa 2 oa 3 rng 3 clk 4 inp 4 refn 4 qb 5 cal 5 xb 6 ob 6 refp 6}
set tracks_b {xb 1 qb 1 tail 2 sb 2 ob 3 rpg 3 clk 4 inn 4 q 5 trim3 5 trim2 5 trim1 5 trim0 5 cal 5 xa 6 oa 6 refp 6}
proc track_x {edge pos} {
    return [expr {$edge + 0.8 * ($pos - 1)}]
}
# the middle's tracks, from its centre line: net offset width
set tracks_middle {vdd -0.9 1.0 vss 0.9 1.0}

proc cmp_row {row y} {
    lassign $row name kind size d g s b
    if {$kind eq "var"} {
        lassign $::cmp_trim_unit tw tl
        set nf [expr {($size + $::cmp_trim_per_finger - 1) / $::cmp_trim_per_finger}]
        if {$size % $nf != 0} {error "$name: $size units do not split into $nf equal fingers"}
        return [draw_fet $name nmos [expr {$tw * $size / $nf}] $tl $nf $y $d $g $s $b]
    }
    return [cmp_fet $name $kind [set ::$size] $y $d $g $s $b]
}

foreach side {a b} {
    if {$side eq "a"} {set dir 1; set colx 2.0} else {set dir -1; set colx [expr {2 * $middle - 2.0}]}
    set y 3.0
    foreach {row_a row_b} $rows {
        if {$side eq "a"} {set row $row_a} else {set row $row_b}
        set y [cmp_row $row $y]
    }
    # the first track just clear of the xa column's gate vias
    if {$side eq "a"} {
        set edge_a [expr {$reach + 0.6}]
        set middle [expr {[track_x $edge_a 6] + 2.2}]
    }
    set table {}
    foreach {net pos} [set tracks_$side] {
        set x [track_x $edge_a $pos]
        if {$side eq "b"} {set x [expr {2 * $middle - $x}]}
        lappend table $net $x 0.4
    }
    foreach {net offset wt} $tracks_middle {
        lappend table $net [expr {$middle + $offset}] $wt
    }
    draw_tracks $table
}

# links across the middle, a row or more apart for a pair of mirror nets
draw_link tail [expr {$devy(XM1) + 1.0}]
draw_link xb [expr {$devy(XMt) + 1.0}]
draw_link xa [expr {$devy(XMpa) + 0.5}]
draw_link oa [expr {$devy(XM5) + 0.3}]
draw_link ob [expr {$devy(XM5) + 1.5}]
draw_link clk [expr {$devy(XMr1) + 1.0}]
draw_link q [expr {$devy(XKqp) + 0.3}]
draw_link qb [expr {$devy(XKqn) + 0.3}]
draw_link cal [expr {$devy(XGnn) + 0.5}]
draw_link refp [expr {$devy(XGpn) + 0.5}]

foreach net {inp inn refp refn clk trim0 trim1 trim2 trim3 cal q qb vdd vss} idx {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
    label_port $net $idx
}
gds write $out/kea_cmp.gds

if {![info exists keep_open]} {quit -noprompt}
