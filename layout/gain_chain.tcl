# ==============================================================================
# gain_chain.tcl  active-feedback gain cells and their chain in Magic
# ==============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gain_chain.tcl
# Writes build/layout/gain_chain/ (Magic cells) and build/layout/gain_chain.gds.

# cell table, one row a cell, in um (the sizes of cells/gain_chain.spice)
#   wp     ngp  rl      ngt  cns     wf      wft
set table {
  {17.8    8    5.12    16   2.00    1.24    11.2}
  {17.8    8    5.12    16   2.03    1.24    11.2}
  {17.8    8    5.12    16   2.03    1.24    11.2}
  {17.8    8    5.02    16   2.03    1.24    11.2}
  {23.3    8    3.75    21   2.51    1.63    14.7}
  {31.1    12   2.75    28   3.20    2.18    19.6}
  {41.1    12   2.01    37   4.89    2.88    25.9}
  {55.6    16   1.42    50   6.88    3.89    35.0}
  {72.2    24   1.15    65   6.25    5.06    45.5}
}

# replica width, the schematic's default
set wr 1.5

# contact coverage of the pair's source stripes, in percent
set pair_cov 60

source layout/draw.tcl
source layout/rows.tcl

# A finger with its gate contact at one end only (the top at orient 0) sits 0.095 um
# off the centre of its bounding box: 0.37 um of poly beyond the diffusion at the
# contact, 0.18 um at the other end. Orient 90 turns the contact to the right, 180 to
# the bottom and 270 to the left.
set head_shift 0.095

proc finger {name xc yc w l nf orient {more {}}} {
    global head_shift
    set dx [dict get {0 0 90 1 180 0 270 -1} $orient]
    set dy [dict get {0 1 90 0 180 -1 270 0} $orient]
    device sg13_lv_nmos $name [expr {$xc + $dx * $head_shift}] [expr {$yc + $dy * $head_shift}] \
        $orient [list w $w l $l nf $nf guard 0 conn_gates 0 gate_ring 0 viagate 0 doports 0 \
        viasrc 0 viadrn 0 topc 1 botc 0 {*}$more]
}

# ---- tail rows ---------------------------------------------------------------

# The tail's ngt fingers of 10 um / 0.3 um in three rows: the upper and lower rows
# alike, the middle row split around the reference island (dummy, xmd, dummy), so that
# xmd sits at the array's centre. Blocks: {T n} n tail fingers with vss at both ends
# where n is even, {R n} its mirror image, {I 1} the island (rs on its left); each block
# ends in dummies.
proc tail_rows {ngt} {
    set outer [expr {int(round(($ngt + 6) / 3.0))}]
    set middle [expr {$ngt - 2 * $outer}]
    set left [expr {$middle / 2}]
    return [list [list [list T $outer]] \
                 [list [list T $left] {I 1} [list R [expr {$middle - $left}]]] \
                 [list [list T $outer]]]
}

proc block_fingers {block} {
    lassign $block kind n
    return [expr {$kind eq "I" ? 3 : $n + 2}]
}

# left and right extent of a row about its anchor (the island, else the row's middle)
proc row_extent {blocks} {
    set p [pitch 0.3]
    set x 0.0
    set anchor {}
    foreach block $blocks {
        set nf [block_fingers $block]
        if {[lindex $block 0] eq "I"} {set anchor [expr {$x + $nf * $p / 2.0}]}
        set x [expr {$x + $nf * $p + 1.02}]
    }
    set span [expr {$x - 1.02}]
    if {$anchor eq ""} {set anchor [expr {$span / 2.0}]}
    return [list [expr {$anchor + 0.2}] [expr {$span - $anchor + 0.2}]]
}

proc block_nets {block} {
    lassign $block kind n
    if {$kind eq "I"} {
        return [list {rs rs vss vss} {dummy ib dummy}]
    }
    set nets {}
    for {set k 0} {$k <= $n + 2} {incr k} {
        set kk [expr {min(max($k, 1), $n + 1)}]
        set count [expr {$kind eq "T" ? $kk - 1 : $n + 1 - $kk}]
        lappend nets [expr {$count % 2 == 0 ? "vss" : "tail"}]
    }
    set gates [concat dummy [lrepeat $n ib] dummy]
    return [list $nets $gates]
}

# One row centred on xc at height yc: stripes to the vss bus (lower half) or the tail
# and rs buses (upper half), a Metal4 bar over the tail buses, gates to the ib bus above.
# The vss bus runs left to xvss, the ib bus right to xib and the Metal4 bar right to xtail.
proc tail_row {name xc yc blocks xvss xib xtail} {
    set p [pitch 0.3]
    lassign [row_extent $blocks] left right
    set x [expr {$xc - $left + 0.2}]
    set lower [list [expr {$yc - 4.7}] [expr {$yc - 0.4}]]
    set upper [list [expr {$yc + 0.4}] [expr {$yc + 4.7}]]
    set gates {}
    set island {}
    set k 0
    foreach block $blocks {
        set nf [block_fingers $block]
        set bx [expr {$x + $nf * $p / 2.0}]
        mos ${name}_[incr k] $bx $yc 10 0.3 $nf
        lassign [block_nets $block] nets fingers
        for {set j 0} {$j <= $nf} {incr j} {
            set bus [expr {[lindex $nets $j] eq "vss" ? $lower : $upper}]
            stripe_via [diff_x $bx 0.3 $nf $j] {*}$bus
        }
        for {set i 0} {$i < $nf} {incr i} {
            if {[lindex $fingers $i] eq "ib"} {lappend gates [expr {[diff_x $bx 0.3 $nf $i] + $p / 2.0}]}
        }
        set d0 [diff_x $bx 0.3 $nf 0]
        set dn [diff_x $bx 0.3 $nf $nf]
        dummy_tie $d0 [expr {$d0 + $p / 2.0}] $yc 5.0
        dummy_tie $dn [expr {$dn - $p / 2.0}] $yc 5.0
        if {[lindex $block 0] eq "I"} {
            set d1 [diff_x $bx 0.3 $nf 1]
            rect m3 [expr {$d0 - 0.2}] [lindex $upper 0] [expr {$d1 + 0.2}] [lindex $upper 1]
            set island [expr {($d0 + $d1) / 2.0}]
        } else {
            rect m3 [expr {$d0 - 0.2}] [lindex $upper 0] [expr {$dn + 0.2}] [lindex $upper 1]
            rect via3 [expr {$d0 + 0.1}] [expr {[lindex $upper 0] + 0.3}] [expr {$dn - 0.1}] [expr {[lindex $upper 1] - 0.3}]
        }
        set x [expr {$x + $nf * $p + 1.02}]
    }
    set x1 [expr {$xc - $left}]
    set x2 [expr {$xc + $right}]
    rect m3 $xvss [lindex $lower 0] $x2 [lindex $lower 1]
    rect m4 $x1 [lindex $upper 0] $xtail [lindex $upper 1]
    foreach fx $gates {
        gate_up $fx $yc 5.0 1 5.69
        gate_pad $fx $yc 5.0 -1
    }
    set yb [expr {$yc + 5.69}]
    rect m2 [expr {[lindex $gates 0] - 0.3}] [expr {$yb - 0.2}] [expr {$xib + 0.15}] [expr {$yb + 0.2}]
    return [dict create x1 $x1 x2 $x2 island $island]
}

# ---- input pair --------------------------------------------------------------
# Units of two fingers around a shared drain, xm1 (A: gate inp, drain outn) and xm2
# (B: gate inn, drain outp), with a dummy at each end. A gates are contacted at the top
# and B gates at the bottom, so each gate bus meets its own fingers only. Each device
# has an even count of units, so the row is a mirror image and both centroids lie at
# its middle (an odd count left them a third of a unit pitch apart).

# ---- one gain cell -----------------------------------------------------------
# Cell origin: x = 0 at its left edge, y = 0 on the signal axis. The p side (inp, outp,
# xcnp, xrp) lies above the axis and the n side below it, routed alike. From the left:
# the incoming wires and their drop to the gate buses, the pair, the feedback pair, the
# replica pair and a channel of bias columns down to the tail array, which lies below
# the n side.

proc gain_cell {name row lv} {
    global wr pair_cov
    lassign $row wp ngp rl ngt cns wf wft
    load $name -silent
    edit

    set fw [expr {round(double($wp) / $ngp * 100) / 100.0}]
    set y2 [dict get $lv strap]
    set yh [expr {$fw / 2.0 + 0.29}]
    set ytop [expr {$fw / 2.0 + 0.14}]

    # ---- columns along x ----
    set xdrop 1.0
    set x0 [expr {$xdrop + 0.6}]
    set nst [expr {2 * $ngp + 2}]
    set xlast [expr {$x0 + $nst * 0.51}]
    set xf0 [expr {$xlast + 0.6}]
    set xh [expr {$xf0 + $wf + 0.32}]
    set xtap [expr {$xf0 + $wf - 0.3}]
    set xr0 [expr {$xf0 + $wf + 1.3}]
    set xrh [expr {$xr0 - 0.32}]
    set xib [expr {$xr0 + $wr + 0.3}]
    set xrs [expr {$xib + 0.6}]
    set wt [expr {max(1.0, 0.04 * $ngt)}]
    set xtail [expr {($xib + $xrs) / 2.0}]
    set xftail [expr {$xtail + $wt / 2.0 + 0.45}]
    set xxft 1.0
    set xvss 2.4
    set plate [expr {$cns + 1.2}]
    set xc [expr {$xdrop + 0.61 + $plate / 2.0}]
    set xplate [expr {$xc + $plate / 2.0}]
    set length [expr {$rl + 0.86}]
    set xl0 [expr {$xplate + 0.6}]
    set width [expr {max($xftail + 0.5, $xl0 + $length + 1.4)}]

    # ---- input pair ----
    set pattern [pair_pattern $ngp]
    set heads(A) {}
    set heads(B) {}
    set drains(A) {}
    set drains(B) {}
    set gates [list [list [expr {$x0 + 0.255}] D] [list [expr {$xlast - 0.255}] D]]
    for {set u 0} {$u < $ngp} {incr u} {
        set kind [string index $pattern $u]
        set xu [expr {$x0 + (2 + 2 * $u) * 0.51}]
        lappend heads($kind) [expr {$xu - 0.255}] [expr {$xu + 0.255}]
        lappend gates [list [expr {$xu - 0.255}] $kind] [list [expr {$xu + 0.255}] $kind]
        lappend drains($kind) $xu
    }
    pair_row $x0 $xlast $fw $gates $drains(A) $drains(B) $pair_cov

    # dummies: gate to the outer stripe over the top contact
    set sc [expr {($fw - 0.14) * $pair_cov / 200.0}]
    foreach xo [list $x0 $xlast] xg [list [expr {$x0 + 0.255}] [expr {$xlast - 0.255}]] {
        rect m1 [expr {$xo - 0.13}] [expr {$sc - 0.1}] [expr {$xo + 0.13}] [expr {$ytop + 0.16}]
        rect m1 [expr {min($xo, $xg) - 0.13}] $ytop [expr {max($xo, $xg) + 0.13}] [expr {$ytop + 0.16}]
    }

    # tail: every source stripe up to Metal2, Metal3 and a Metal4 bus on the axis
    for {set j 1} {$j < $nst} {incr j 2} {lappend sources [expr {$x0 + $j * 0.51}]}
    lappend sources $x0 $xlast
    foreach xs $sources {
        cut via1 $xs 0
        cut via2 $xs 0
        via via3 $xs 0
    }
    hwire m2 [expr {$x0 - 0.15}] [expr {$xlast + 0.15}] 0 0.3
    hwire m3 [expr {$x0 - 0.15}] [expr {$xlast + 0.15}] 0 0.3
    hwire m4 [expr {$x0 - 0.2}] [expr {$xtail + $wt / 2.0}] 0 0.4

    # drains: outp (B) up to the p strap, outn (A) down to the n strap
    foreach kind {B A} side {1 -1} {
        foreach xd $drains($kind) {
            cut via1 $xd [expr {$side * ($fw / 2.0 - 0.25)}]
            vwire m2 $xd [expr {$side * ($fw / 2.0 - 0.4)}] [expr {$side * ($y2 + 0.15)}] 0.15
            cut via2 $xd [expr {$side * $y2}]
        }
    }
    set pstart [expr {[tcl::mathfunc::min {*}$drains(B)] - 0.2}]
    set nstart [expr {[tcl::mathfunc::min {*}$drains(A)] - 0.2}]
    hwire m3 $pstart $width $y2 0.2
    hwire m3 $nstart $width [expr {-$y2}] 0.2

    # gate buses: p on Metal1 over the A contacts with Metal2 past the dummies' contacts,
    # n on Metal1 the whole way
    set firstA [tcl::mathfunc::min {*}$heads(A)]
    set lastA [tcl::mathfunc::max {*}$heads(A)]
    rect m1 [expr {$firstA - 0.13}] $ytop [expr {$lastA + 0.13}] [expr {$ytop + 0.3}]
    cut via1 $firstA $yh
    cut via1 $lastA $yh
    hwire m2 [expr {$xdrop - 0.15}] [expr {$firstA + 0.15}] $yh 0.15
    hwire m2 [expr {$lastA - 0.15}] [expr {$xrh + 0.15}] $yh 0.15
    rect m1 [expr {$xdrop - 0.15}] [expr {-$ytop - 0.3}] [expr {$xrh + 0.15}] [expr {-$ytop}]

    # ---- inputs: incoming wires and their drop to the gate buses ----
    foreach side {1 -1} {
        hwire m3 0 [expr {$xdrop + 0.2}] [expr {$side * $y2}] 0.2
        vwire m2 $xdrop [expr {$side * ($y2 + 0.15)}] [expr {$side * ($yh - 0.15)}] 0.15
        cut via2 $xdrop [expr {$side * $y2}]
    }
    cut via1 $xdrop [expr {-$yh}]

    # ---- neutralising caps: bottom plate on the strap, top plate to the input ----
    set yc [expr {$y2 - 0.2 + $plate / 2.0}]
    foreach side {1 -1} inst {xcnp xcnn} start [list $pstart $nstart] {
        device cap_cmim $inst $xc [expr {$side * $yc}] 0 [list w $cns l $cns]
        set xa [expr {max($xc - $plate / 2.0, $start) + 0.3}]
        set xb [expr {$xplate - 0.3}]
        hwire m4 [expr {$xa - 0.1}] [expr {$xb + 0.1}] [expr {$side * $y2}] 0.2
        hwire via3 $xa $xb [expr {$side * $y2}] 0.1
        hwire via4 $xa $xb [expr {$side * $y2}] 0.1

        # input riser: incoming wire to TopMetal1 over to the top plate
        cut via3 $xdrop [expr {$side * $y2}]
        vwire m4 $xdrop [expr {$side * ($y2 - 0.2)}] [expr {$side * ($yc + 0.2)}] 0.2
        stack 4 6 $xdrop [expr {$side * $yc}]
        rect m6 [expr {$xdrop - 0.86}] [expr {$side * ($yc - 0.86)}] $xc [expr {$side * ($yc + 0.86)}]
    }

    # ---- loads: matched rppd a side, current along x, near end standing on the strap ----
    set xl [expr {$xl0 + $length / 2.0}]
    set xnear [expr {$xl0 + 0.19}]
    set xfar [expr {$xl0 + $length - 0.19}]
    set yl [dict get $lv load]
    foreach side {1 -1} inst {xrp xrn} {
        device rppd $inst $xl [expr {$side * $yl}] 90 [list w 4 l $rl bar 0 guard 0 doports 0]
        rect m2 [expr {$xnear - 0.185}] [expr {$side * ($y2 - 0.15)}] [expr {$xnear + 0.185}] [expr {$side * ($yl - 1.8)}]
        set own 1
        foreach xd [expr {$side > 0 ? $drains(B) : $drains(A)}] {
            if {abs($xd - $xnear) < 0.8} {hwire m2 $xd $xnear [expr {$side * $y2}] 0.15}
            if {abs($xd - $xnear) < 0.45} {set own 0}
        }
        if {$own} {cut via2 $xnear [expr {$side * $y2}]}

        # coil port: the far end up to a TopMetal2 pad
        stack 2 7 $xfar [expr {$side * $yl}] 0.2 0.62
    }

    # ---- feedback pair: fingers along x, shared ftail stripe on the axis ----
    foreach side {1 -1} inst {xf1 xf2} {
        finger $inst [expr {$xf0 + $wf / 2.0}] [expr {$side * 0.255}] $wf 0.13 1 90
        # drain to the own gate bus
        set yd [expr {$side * 0.51}]
        cut via1 [expr {$xf0 + 0.22}] $yd
        vwire m2 [expr {$xf0 + 0.22}] [expr {$side * 0.36}] [expr {$side * ($yh + 0.15)}] 0.15
        # gate to the strap
        rect m1 [expr {$xf0 + $wf + 0.14}] [expr {$side * 0.125}] [expr {$xf0 + $wf + 0.5}] [expr {$side * 0.75}]
        cut via1 $xh [expr {$side * 0.6}]
        vwire m2 $xh [expr {$side * 0.45}] [expr {$side * 0.95}] 0.15
        cut via2 $xh [expr {$side * 0.8}]
        vwire m3 $xh [expr {$side * 0.6}] [expr {$side * ($y2 + 0.2)}] 0.2
    }
    cut via1 [expr {$xf0 + 0.22}] [expr {-$yh}]

    # ftail: middle stripe on Metal3 under the tail bus, to its column past the tail column
    cut via1 $xtap 0
    via via2 $xtap 0
    hwire m3 [expr {$xtap - 0.2}] [expr {$xftail + 0.2}] 0 0.2
    stack 3 5 $xftail 0

    # ---- replica pair: fingers along x, gates to the gate buses ----
    foreach side {1 -1} inst {xr1 xr2} {
        finger $inst [expr {$xr0 + $wr / 2.0}] [expr {$side * 0.255}] $wr 0.13 1 270
        rect m1 [expr {$xr0 - 0.5}] [expr {$side * 0.125}] [expr {$xr0 - 0.14}] [expr {$side * 0.75}]
        cut via1 $xrh [expr {$side * 0.6}]
        vwire m2 $xrh [expr {$side * 0.45}] [expr {$side * ($yh + 0.15)}] 0.15
    }
    cut via1 $xrh [expr {-$yh}]

    # ib: both drains to a Metal2 column; rs: the source stripe on to its own column
    foreach side {1 -1} {
        hwire m1 [expr {$xr0 + $wr - 0.1}] [expr {$xib + 0.15}] [expr {$side * 0.51}] 0.13
        cut via1 $xib [expr {$side * 0.51}]
    }
    hwire m1 [expr {$xr0 + $wr - 0.1}] [expr {$xrs + 0.15}] 0 0.13
    cut via1 $xrs 0

    # ---- tail array ----
    set rows [tail_rows $ngt]
    set xrow [expr {($xvss + 1.0 + $xib - 0.6) / 2.0}]
    set rowinfo {}
    foreach level {upper middle lower} blocks $rows {
        lappend rowinfo [tail_row $level $xrow [dict get $lv $level] $blocks $xvss $xib [expr {$xtail + $wt / 2.0}]]
    }
    foreach r $rowinfo {
        if {[dict get $r x1] < $xvss + 0.9 || [dict get $r x2] > $xib - 0.5} {
            error "$name: tail rows from [dict get $r x1] to [dict get $r x2] do not fit between $xvss and $xib"
        }
    }

    # bias columns from the axis down into the array, tail and ftail over ib and rs
    set ylow [dict get $lv lower]
    set tie_n [dict get $lv tie_n]
    vwire m2 $xib 0.66 [expr {$ylow + 5.49}] 0.15
    set yrs [dict get $lv rs]
    vwire m2 $xrs 0.15 [expr {$yrs - 0.2}] 0.15
    vwire m4 $xtail 0.4 [expr {$ylow + 0.4}] [expr {$wt / 2.0}]
    vwire m5 $xftail 0.2 [expr {$tie_n - 0.25}] 0.25

    # rs: island up to the gap above the middle row, across to its column
    set island [dict get [lindex $rowinfo 1] island]
    set ymid [dict get $lv middle]
    vwire m3 $island [expr {$ymid + 0.4}] [expr {$yrs + 0.2}] 0.2
    hwire m3 [expr {$island - 0.2}] [expr {$xrs + 0.2}] $yrs 0.2
    cut via2 $xrs $yrs

    # ---- feedback tail: one finger along y left of the array, top level with the rows ----
    set yup [dict get $lv upper]
    set ytx [expr {$yup + 5.0}]
    set ytb [expr {$ytx - $wft}]
    finger xft $xxft [expr {($ytx + $ytb) / 2.0}] $wft 0.3 1 0
    # gate: on to the upper row's ib bus
    gate_up $xxft 0 [expr {$ytx}] 1 [expr {$yup + 5.69}]
    hwire m2 [expr {$xxft - 0.2}] [expr {[dict get [lindex $rowinfo 0] x1] + 1.5}] [expr {$yup + 5.69}] 0.2
    # ftail: left stripe up to Metal5, along the n tie to the ftail column
    set xfs [expr {$xxft - 0.34}]
    stack 1 5 $xfs [expr {$ytx - 0.5}]
    vwire m5 $xfs [expr {$ytx - 0.7}] [expr {$tie_n + 0.25}] 0.25
    hwire m5 [expr {$xfs - 0.25}] [expr {$xftail + 0.25}] $tie_n 0.25
    # vss: right stripe to Metal2 and down to the rail
    set xv [expr {$xxft + 0.34}]
    rect via1 [expr {$xv - 0.1}] [expr {$ytb + 0.25}] [expr {$xv + 0.1}] [expr {$ytx - 0.25}]
    vwire m2 $xv [dict get $lv rail] [expr {$ytx - 0.2}] 0.15

    # ---- substrate ties, vss strap and rails ----
    foreach tie {tie_n tie2 tie3 rail} {
        set y [dict get $lv $tie]
        set x1 [expr {$tie in {tie_n rail} ? 0 : $xvss - 0.5}]
        rect psd $x1 [expr {$y - 0.4}] $width [expr {$y + 0.4}]
        rect psc [expr {$x1 + 0.3}] [expr {$y - 0.2}] [expr {$width - 0.3}] [expr {$y + 0.2}]
        rect m1 $x1 [expr {$y - 0.28}] $width [expr {$y + 0.28}]
        stack 1 3 $xvss $y
    }
    set y [dict get $lv rail]
    rect m2 0 [expr {$y - 0.28}] $width [expr {$y + 0.28}]
    rect via1 0.3 [expr {$y - 0.1}] [expr {$width - 0.3}] [expr {$y + 0.1}]
    rect m3 0 [expr {$y - 0.28}] $width [expr {$y + 0.28}]
    rect via2 0.3 [expr {$y - 0.1}] [expr {$width - 0.3}] [expr {$y + 0.1}]
    vwire m3 $xvss [expr {$y - 0.28}] [expr {[dict get $lv tie_n] + 0.28}] 0.5

    # ib: the column on down past the array, then on Metal5 across the rail to the bottom edge
    set yjump [expr {$y + 1.0}]
    vwire m2 $xib [expr {$yjump - 0.2}] [expr {$ylow + 5.49}] 0.15
    stack 2 5 $xib $yjump
    vwire m5 $xib [expr {$y - 0.28}] [expr {$yjump + 0.2}] 0.25

    # vdd rail on TopMetal2
    rect m7 0 [dict get $lv vdd] $width [expr {[dict get $lv vdd] + 3.0}]

    return [dict create width $width coil_x $xfar coil_y $yl ib_x $xib ib_y [expr {$y - 0.08}]]
}

# ---- the chain -----------------------------------------------------------------

proc levels {table} {
    set fw 0.0
    set top 0.0
    set wft 0.0
    foreach row $table {
        lassign $row wp ngp rl ngt cns wf wft_row
        set fw [expr {max($fw, round(double($wp) / $ngp * 100) / 100.0)}]
        set wft [expr {max($wft, $wft_row)}]
    }
    set strap [expr {round(($fw / 2.0 + 0.9) / 0.005) * 0.005}]
    set load [expr {$strap + 2.3}]
    set top [expr {$load + 2.18}]
    foreach row $table {
        lassign $row wp ngp rl ngt cns
        set top [expr {max($top, $strap - 0.2 + $cns + 1.2)}]
    }
    set tie_n [expr {-($top + 0.8)}]
    set upper [expr {$tie_n - 6.4}]
    set tie2 [expr {$upper - 6.4}]
    set middle [expr {$tie2 - 6.4}]
    set tie3 [expr {$middle - 6.4}]
    set lower [expr {$tie3 - 6.4}]
    set rail [expr {min($lower - 6.4, $upper + 5.0 - $wft - 1.5)}]
    return [dict create strap $strap tie_n $tie_n upper $upper tie2 $tie2 rs [expr {$tie2 + 0.3}] \
        middle $middle tie3 $tie3 lower $lower rail $rail load $load vdd [expr {$top + 2.0}]]
}

layout_begin gain_chain

foreach row $table {
    lassign $row wp ngp rl ngt cns wf wft
    if {$ngp % 4} {
        error "row {$row}: ngp must be a multiple of 4 (an even count of two-finger units a device)"
    }
}

set lv [levels $table]
set placed {}
set k 0
foreach row $table {
    incr k
    lappend placed [gain_cell gain_cell_$k $row $lv]
}

load gain_chain -silent
edit
set x 0
set k 0
foreach info $placed {
    incr k
    getcell gain_cell_$k 0 child 0 0 parent [um $x] 0
    identify xg$k
    select clear
    dict set info x $x
    lset placed [expr {$k - 1}] $info
    set x [expr {$x + [dict get $info width]}]
}

# ports in the order of the .subckt line
set y2 [dict get $lv strap]
set index 0
foreach {name y} [list inp $y2 inn [expr {-$y2}]] {label_port $name m3 0.5 $y [incr index]}
foreach {name y} [list outp $y2 outn [expr {-$y2}]] {label_port $name m3 [expr {$x - 0.5}] $y [incr index]}
set k 0
foreach info $placed {
    incr k
    set xl [expr {[dict get $info x] + [dict get $info coil_x]}]
    label_port l${k}p m7 $xl [dict get $info coil_y] [incr index]
    label_port l${k}n m7 $xl [expr {-[dict get $info coil_y]}] [incr index]
}
set k 0
foreach info $placed {
    incr k
    label_port ib$k m5 [expr {[dict get $info x] + [dict get $info ib_x]}] [dict get $info ib_y] [incr index]
}
label_port vdd m7 1.5 [expr {[dict get $lv vdd] + 1.5}] [incr index]
label_port vss m3 1.5 [dict get $lv rail] [incr index]

layout_end gain_chain
