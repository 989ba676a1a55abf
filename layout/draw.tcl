# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/draw.tcl
# Writes build/layout/kea_th.gds and build/layout/kea_cmp.gds.
#
# Every transistor comes from the kit's generator, one instance a device, stacked in one column
# (y grows upwards). Drains and sources leave each device on Metal2 below it, the gate above it;
# every net runs on its own vertical Metal3 track in the channel east of the column, at the x
# set for it in the cell's track table. The bulk tie (ntap in the device's own n-well, or ptap)
# sits on the west side of each device.

drc off
random seed 1
set out build/layout
file mkdir $out

# ---- kea_cmp sizes (um): total width, fingers, length ----
set cmp_tail      {8 4 0.13}
set cmp_input     {4 2 0.25}
set cmp_latch_n   {2 1 0.13}
set cmp_latch_p   {1 1 0.13}
set cmp_precharge {2 1 0.13}
set cmp_equal     {2 1 0.13}
set cmp_ref_p     {3 2 0.13}
set cmp_ref_n     {1 1 0.13}
set cmp_set_p     {2.5 1 0.13}
set cmp_hold_p    {0.5 1 0.13}
set cmp_clear_n   {2 1 0.13}
# trim varactor unit (width, length) and units a bank: xa's four bits, xb's fixed halves
set cmp_trim_unit {0.9 0.2}
set cmp_trim_bits {1 2 4 8}
set cmp_fixed_on  8
set cmp_fixed_off 7

# ---- drawing primitives ----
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
proc draw_fet {name type w l nf y d g s b} {
    set x0 $::colx
    if {$type eq "pmos"} {set dev sg13g2::sg13_lv_pmos; set margin 0.46} else {set dev sg13g2::sg13_lv_nmos; set margin 0.15}
    set pitch [expr {$l + 0.38}]

    # generator cell, placed by its lower edge: poly end (NMOS) or n-well (PMOS) below the diffusion
    if {$type eq "pmos"} {set below 0.31} else {set below 0.18}
    setbox $x0 [expr {$y - $below}] $x0 [expr {$y - $below}]
    magic::gencell $dev $name w $w l $l nf $nf topc 1 botc 0 conn_gates 1 \
        viagate 0 viasrc 0 viadrn 0 guard 0 doports 0
    select cell $name
    set ury [lindex [box values] 3]
    select clear
    if {abs($ury - ($y + $w + 0.37)) > 0.003} {error "$name: generator cell top at $ury, not [expr {$y + $w + 0.37}]"}
    set ytop [expr {$y + $w}]
    set ::devy($name) $y
    set xc [expr {$x0 + $margin + $nf * $pitch / 2.0}]

    # source and drain columns: Metal1 down to their Via1, Metal2 strap towards the channel
    set yd [expr {$y - 0.5}]
    set ys [expr {$y - 1.05}]
    set yb [expr {$y - 1.6}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xc + ($k - $nf / 2.0) * $pitch}]
        lappend xs $xk
        if {$k % 2 == 0} {set yv $yd} else {set yv $ys}
        draw_rect m1 [expr {$xk - 0.13}] [expr {$yv - 0.1}] [expr {$xk + 0.13}] [expr {$y + 0.1}]
        draw_via 1 $xk $yv
        draw_rect m2 [expr {$xk - 0.1}] [expr {$yv - 0.15}] [expr {$xk + 0.1}] [expr {$yv + 0.15}]
    }
    set xl [lindex $xs 0]
    set xr [lindex $xs end]
    add_pin $d $yd $xl
    add_pin $s $ys [lindex $xs 1]

    # gate: the generator's Metal1 bar, carried east past the last column to a Via1
    set yg [expr {$ytop + 0.22}]
    set xg [expr {$xr + 0.55}]
    draw_rect m1 $xl [expr {$yg - 0.08}] $xg [expr {$yg + 0.08}]
    draw_via 1 $xg $yg
    add_pin $g $yg $xg

    # bulk tie west of the device, in its own n-well for a PMOS
    set xt [expr {$xl - 0.15 - 0.45 - 0.18}]
    # a tap of at least 0.25 um2 of implant (pSD.k)
    set th [expr {$w < 0.8 ? 0.8 : $w}]
    if {$type eq "pmos"} {
        draw_rect nsd [expr {$xt - 0.18}] $y [expr {$xt + 0.18}] [expr {$y + $th}]
        draw_rect nsc [expr {$xt - 0.08}] [expr {$y + 0.07}] [expr {$xt + 0.08}] [expr {$y + $th - 0.07}]
        draw_rect nwell [expr {$xt - 0.5}] [expr {$y - 0.31}] [expr {$xr + 0.46}] [expr {max($ytop, $y + $th) + 0.31}]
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
        draw_rect m2 $x [expr {$y - 0.15}] [expr {$tx($net) + 0.15}] [expr {$y + 0.15}]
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
    set ::pins {}
    set ::links {}
    array unset ::tracks
    array unset ::span
    array unset ::trackx
    array unset ::trackw
    load $name -silent
    select top cell
    erase *
}

# ================================ kea_th ================================
newcell kea_th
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
set th_top $y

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

# sampling capacitors west of the column: top plate (TopMetal1) first, as in the schematic
set capx -9.5
lassign $span(ap) lo hi
set capy_p [expr {($lo + $hi) / 2.0}]
lassign $span(an) lo hi
set capy_n [expr {max(($lo + $hi) / 2.0, $capy_p + 17.0)}]
draw_mim XCsp $capx $capy_p outn ap
draw_mim XCsn $capx $capy_n outp an

foreach {net} {inp inn outp outn vcm clk clkb clk_e clk_eb cal vdd vss} {idx} {1 2 3 4 5 6 7 8 9 10 11 12} {
    label_port $net $idx
}
gds write $out/kea_th.gds


# ================================ kea_cmp ================================
# Column A: reference switches, xa's trim bank, the input pairs around the tail, xb's fixed half.
# Column B: the latch, centred on the equaliser at the tail's height, and the NAND latch at both ends.
newcell kea_cmp
lassign $cmp_trim_unit tw tl
set colx 2.0
set y 3.0
set y [cmp_fet XGnn nmos $cmp_ref_n $y rng cal refp vss]
set y [cmp_fet XGpn pmos $cmp_ref_p $y rng cal refn vdd]
foreach bit {3 2 1 0} {
    set y [draw_fet XCa$bit pmos $tw $tl [lindex $cmp_trim_bits $bit] $y trim$bit xa trim$bit vdd]
}
set y [cmp_fet XM4 nmos $cmp_input $y xa rng tail vss]
set y [cmp_fet XM1 nmos $cmp_input $y xa inp tail vss]
set y [cmp_fet XMt nmos $cmp_tail $y tail clk vss vss]
set y [cmp_fet XM2 nmos $cmp_input $y xb inn tail vss]
set y [cmp_fet XM3 nmos $cmp_input $y xb rpg tail vss]
set y [draw_fet XCb1 pmos $tw $tl $cmp_fixed_on $y vdd xb vdd vdd]
set y [draw_fet XCb0 pmos $tw $tl $cmp_fixed_off $y vss xb vss vdd]
set y [cmp_fet XGpp pmos $cmp_ref_p $y rpg cal refp vdd]
set y [cmp_fet XGnp nmos $cmp_ref_n $y rpg cal refp vss]
# the integrating nodes and the tail nearest the devices
draw_tracks {
    xa    8.6  0.4
    tail  9.4  0.4
    xb    10.2 0.4
    rng   11.0 0.4
    rpg   11.8 0.4
    inp   12.6 0.4
    inn   13.4 0.4
    clk   14.2 0.4
    trim3 15.0 0.4
    trim2 15.8 0.4
    trim1 16.6 0.4
    trim0 17.4 0.4
    cal   18.2 0.4
    refp  19.0 0.4
    refn  19.8 0.4
    vdd   20.9 1.0
    vss   22.3 1.0
}

set colx 24.0
set y $devy(XMt)
set y [cmp_fet XMeq pmos $cmp_equal $y xa clk xb vdd]
set y [cmp_fet XM5 nmos $cmp_latch_n $y oa ob xa vss]
set y [cmp_fet XM7 pmos $cmp_latch_p $y oa ob vdd vdd]
set y [cmp_fet XMr1 pmos $cmp_precharge $y oa clk vdd vdd]
set y [cmp_fet XQn1 nmos $cmp_clear_n $y n1 oa vss vss]
set y [cmp_fet XQn2 nmos $cmp_clear_n $y q qb n1 vss]
set y [cmp_fet XQp1 pmos $cmp_set_p $y q oa vdd vdd]
set y [cmp_fet XQp2 pmos $cmp_hold_p $y q qb vdd vdd]
set y $devy(XMt)
foreach {name type size d g s b} {
    XM6  nmos cmp_latch_n   ob oa xb vss
    XM8  pmos cmp_latch_p   ob oa vdd vdd
    XMr2 pmos cmp_precharge ob clk vdd vdd
    XRn1 nmos cmp_clear_n   n2 ob vss vss
    XRn2 nmos cmp_clear_n   qb q n2 vss
    XRp1 pmos cmp_set_p     qb ob vdd vdd
    XRp2 pmos cmp_hold_p    qb q vdd vdd
} {
    # stacked downwards from the equaliser
    set size [set $size]
    set y [expr {$y - 2.5 - [lindex $size 0] / double([lindex $size 1])}]
    cmp_fet $name $type $size $y $d $g $s $b
}
# the latch nodes nearest the devices, with a quiet or slower net between each pair
draw_tracks {
    oa   27.6 0.4
    clk  28.4 0.4
    ob   29.2 0.4
    xa   30.0 0.4
    n1   30.8 0.4
    xb   31.6 0.4
    n2   32.4 0.4
    q    33.2 0.4
    vdd  34.3 1.0
    qb   35.4 0.4
    vss  36.5 1.0
}
foreach net {xa xb clk} {
    draw_link $net [link_y $net]
}
draw_link vss [expr {[link_y vss] + 5.0}]
draw_link vdd [expr {[link_y vdd] - 5.0}]

foreach net {inp inn refp refn clk trim0 trim1 trim2 trim3 cal q qb vdd vss} idx {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
    label_port $net $idx
}
gds write $out/kea_cmp.gds

if {![info exists keep_open]} {quit -noprompt}
