# ==============================================================================
# gain_chain.tcl  gain cells and their chain, drawn in Magic
# ==============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gain_chain.tcl
# Writes build/layout/gain_chain.mag, its subcells and gain_chain.gds.

# cell table, one row a cell, in um (the sizes of cells/gain_chain.spice)
#   wp     ngp  rl      wt     ngt  wr    cns
set table {
  {26      8    3.3     350    35   2.2   3.46}
  {30      10   2.79    410    41   2.2   3.72}
  {39      12   2.11    530    53   2.2   4.24}
  {52      16   1.515   700    70   2.2   4.9}
  {70      20   1.07    940    94   2.2   5.68}
}

set out build/layout

# ---- drawing helpers ---------------------------------------------------------

proc um {v} {
    return "[format %.3f [expr {round($v / 0.005) * 0.005}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via area centred on (x, y), with its metals grown around it; patches of Metal2 to
# Metal5 are at least 0.4 um square for the minimum area rule
set viastack {
    via1 {m1 m2}
    via2 {m2 m3}
    via3 {m3 m4}
    via4 {m4 m5}
    via5 {m5 m6}
    via6 {m6 m7}
}

proc via {type x y {w 0.2} {h 0.2}} {
    global viastack
    foreach layer [dict get $viastack $type] {
        switch $layer {
            m1 {set gx 0.05; set gy 0.05}
            m6 {set gx 0.55; set gy 0.55}
            m7 {set gx 0.3; set gy 0.3}
            default {
                set gx [expr {max(0.05, (0.4 - $w) / 2.0)}]
                set gy [expr {max(0.05, (0.4 - $h) / 2.0)}]
            }
        }
        if {$type eq "via6" && $layer eq "m6"} {set gx 0.05; set gy 0.05}
        rect $layer [expr {$x - $w / 2.0 - $gx}] [expr {$y - $h / 2.0 - $gy}] \
            [expr {$x + $w / 2.0 + $gx}] [expr {$y + $h / 2.0 + $gy}]
    }
    rect $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# vias from metal a up to metal b (1 = Metal1 ... 7 = TopMetal2)
proc stack {a b x y {w 0.2} {h 0.2}} {
    for {set m $a} {$m < $b} {incr m} {
        if {$m == 5} {
            via via5 $x $y [expr {max($w, 0.62)}] [expr {max($h, 0.62)}]
        } elseif {$m == 6} {
            via via6 $x $y [expr {max($w, 1.9)}] [expr {max($h, 1.9)}]
        } else {
            via via$m $x $y $w $h
        }
    }
}

proc label_port {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ---- kit devices ---------------------------------------------------------------

# One generated cell for each set of parameters, placed with its origin at (x, y).
set generated [dict create]

proc device {kind name x y orient params} {
    global generated
    set key [list $kind $params]
    if {![dict exists $generated $key]} {
        set p [sg13g2::${kind}_defaults]
        foreach {k v} $params {dict set p $k $v}
        box values 0 0 0 0
        magic::gencell sg13g2::$kind $name {*}$p
        set def [instance list celldef $name]
        select cell $name
        delete
        select clear
        dict set generated $key $def
    }
    getcell [dict get $generated $key] $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc mos {name x y w l nf {more {}}} {
    device sg13_lv_nmos $name $x $y 0 [list w $w l $l nf $nf guard 0 \
        conn_gates 0 gate_ring 0 viagate 0 doports 0 {*}$more]
}

# ---- finger rows -------------------------------------------------------------
# A generated row of nf fingers (pitch l + 0.38) centred on (xc, yc), half width h, has
# diffusion j at xc + (j - nf/2) pitch and its gate pads at yc +- (h + 0.22).

proc pitch {l} {return [expr {$l + 0.38}]}

proc diff_x {xc l nf j} {return [expr {$xc + ($j - $nf / 2.0) * [pitch $l]}]}

# gate pad of the finger at fx to a via1 at yv (side 1 = top, -1 = bottom)
proc gate_up {fx yc h side yv} {
    set y0 [expr {$yc + $side * ($h + 0.14)}]
    set y1 [expr {$yc + $side * $yv}]
    rect m1 [expr {$fx - 0.13}] [expr {min($y0, $y1)}] [expr {$fx + 0.13}] [expr {max($y0, $y1)}]
    via via1 $fx $y1
}

# an unconnected gate pad grown to the Metal1 minimum area
proc gate_pad {fx yc h side} {
    set y0 [expr {$yc + $side * ($h + 0.14)}]
    set y1 [expr {$yc + $side * ($h + 0.50)}]
    rect m1 [expr {$fx - 0.13}] [expr {min($y0, $y1)}] [expr {$fx + 0.13}] [expr {max($y0, $y1)}]
}

# the dummy at fx tied to its outer diffusion at dx, at both gate pads
proc dummy_tie {dx fx yc h} {
    foreach side {1 -1} {
        set ya [expr {$yc + $side * $h * 0.5}]
        set yb [expr {$yc + $side * ($h + 0.30)}]
        rect m1 [expr {$dx - 0.15}] [expr {min($ya, $yb)}] [expr {$dx + 0.15}] [expr {max($ya, $yb)}]
        set ya [expr {$yc + $side * ($h + 0.14)}]
        rect m1 [expr {min($dx, $fx) - 0.15}] [expr {min($ya, $yb)}] [expr {max($dx, $fx) + 0.15}] [expr {max($ya, $yb)}]
    }
}

# via2 from the stripe of diffusion at dx onto an m3 bus spanning y1..y2
proc stripe_via {dx y1 y2} {
    rect via2 [expr {$dx - 0.1}] [expr {$y1 + 0.04}] [expr {$dx + 0.1}] [expr {$y2 - 0.04}]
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
proc tail_row {name xc yc blocks} {
    set p [pitch 0.3]
    lassign [row_extent $blocks] left right
    set x [expr {$xc - $left + 0.2}]
    set lower [list [expr {$yc - 4.7}] [expr {$yc - 0.4}]]
    set upper [list [expr {$yc + 0.4}] [expr {$yc + 4.7}]]
    set gates {}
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
            rect m3 [expr {$d0 - 0.2}] [lindex $upper 0] [expr {[diff_x $bx 0.3 $nf 1] + 0.2}] [lindex $upper 1]
        } else {
            rect m3 [expr {$d0 - 0.2}] [lindex $upper 0] [expr {$dn + 0.2}] [lindex $upper 1]
            rect via3 [expr {$d0 + 0.1}] [expr {[lindex $upper 0] + 0.3}] [expr {$dn - 0.1}] [expr {[lindex $upper 1] - 0.3}]
        }
        set x [expr {$x + $nf * $p + 1.02}]
    }
    set x1 [expr {$xc - $left}]
    set x2 [expr {$xc + $right}]
    rect m3 $x1 [lindex $lower 0] $x2 [lindex $lower 1]
    rect m4 $x1 [lindex $upper 0] $x2 [lindex $upper 1]
    foreach fx $gates {
        gate_up $fx $yc 5.0 1 5.69
        gate_pad $fx $yc 5.0 -1
    }
    set yb [expr {$yc + 5.69}]
    rect m2 [expr {[lindex $gates 0] - 0.3}] [expr {$yb - 0.2}] $x2 [expr {$yb + 0.2}]
    return [dict create x1 $x1 x2 $x2]
}

# ---- one gain cell -----------------------------------------------------------
# Cell origin: x = 0 at its left edge, y = 0 on the signal axis. The p side (inp,
# outp, xcnp, xrp) lies above the axis and the n side is its mirror image; the tail
# array lies below the n side. Rows shared with the neighbours (substrate ties, vss
# rail, vdd rail) come from the chain's levels in the dictionary lv.

proc pair_pattern {ngp} {
    set units [expr {$ngp / 2}]
    set blocks [expr {$units / 2}]
    set left [string repeat ABBA [expr {$blocks / 2}]]
    set right [string repeat ABBA [expr {$blocks - $blocks / 2}]]
    if {$units % 2} {
        return "${left}AB${right}"
    }
    return "${left}${right}"
}

# left and right extent of a cell about its pair's centre
proc cell_extent {row} {
    lassign $row wp ngp rl wt ngt wr cns
    set pair_half [expr {(2 * $ngp + 2) / 2.0 * [pitch 0.13] + 0.15}]
    set left [expr {$pair_half + 5.0}]
    set right [expr {$pair_half + $rl + 6.4}]
    foreach blocks [tail_rows $ngt] {
        lassign [row_extent $blocks] l r
        set left [expr {max($left, $l + 2.6)}]
        set right [expr {max($right, $r + 2.0)}]
    }
    return [list $left $right]
}

proc gain_cell {name row lv} {
    lassign $row wp ngp rl wt ngt wr cns
    load $name -silent
    edit
    lassign [cell_extent $row] left right
    set width [expr {$left + $right}]
    set xc $left

    # ---- input pair ----
    set nfp [expr {2 * $ngp + 2}]
    set wf [expr {double($wp) / $ngp}]
    set h [expr {$wf / 2.0}]
    mos pair $xc 0 $wf 0.13 $nfp {viasrc 0 viadrn 0 diffcov 70}
    set pattern [pair_pattern $ngp]
    set xl [diff_x $xc 0.13 $nfp 0]
    set xr [diff_x $xc 0.13 $nfp $nfp]

    # drain and source buses on Metal2: outp above the axis, tail on it, outn below
    set bus(outp) {0.5 1.0}
    set bus(tail) {-0.25 0.25}
    set bus(outn) {-1.0 -0.5}
    for {set j 0} {$j <= $nfp} {incr j} {
        if {$j % 2 == 1 || $j == 0 || $j == $nfp} {
            set net tail
        } else {
            set device [string index $pattern [expr {$j / 2 - 1}]]
            set net [expr {$device eq "A" ? "outn" : "outp"}]
        }
        set dx [diff_x $xc 0.13 $nfp $j]
        lassign $bus($net) y1 y2
        rect via1 [expr {$dx - 0.1}] [expr {$y1 + 0.04}] [expr {$dx + 0.1}] [expr {$y2 - 0.04}]
    }
    set xrl [expr {$xr + 1.3}]
    foreach net {outp outn} {
        rect m2 [expr {$xl - 0.2}] [lindex $bus($net) 0] [expr {$xrl + 0.3}] [lindex $bus($net) 1]
        rect via2 [expr {$xrl - 0.1}] [expr {[lindex $bus($net) 0] + 0.04}] [expr {$xrl + 0.1}] [expr {[lindex $bus($net) 1] - 0.04}]
    }
    rect m2 [expr {$xl - 0.2}] -0.25 [expr {$xr + 0.2}] 0.25

    # gates: xm1 (A) to inp from the top pads, xm2 (B) to inn from the bottom pads
    set yg [expr {$h + 0.69}]
    for {set i 1} {$i <= 2 * $ngp} {incr i} {
        set fx [expr {[diff_x $xc 0.13 $nfp $i] + [pitch 0.13] / 2.0}]
        set device [string index $pattern [expr {($i - 1) / 2}]]
        set side [expr {$device eq "A" ? 1 : -1}]
        gate_up $fx 0 $h $side $yg
        gate_pad $fx 0 $h [expr {-$side}]
    }
    dummy_tie $xl [expr {$xl + [pitch 0.13] / 2.0}] 0 $h
    dummy_tie $xr [expr {$xr - [pitch 0.13] / 2.0}] 0 $h
    set xt [expr {$xl - 1.0}]
    foreach side {1 -1} {
        rect m2 [expr {$xt - 0.3}] [expr {$side * ($yg - 0.2)}] [expr {$xr - 0.3}] [expr {$side * ($yg + 0.2)}]
    }

    # ---- inputs: wire from the left edge, trunk up to the gate bus ----
    set xs [expr {$xt - 1.5}]
    foreach side {1 -1} {
        set y1 [expr {$side * 0.65}]
        set y2 [expr {$side * 1.35}]
        rect m3 0 [expr {min($y1, $y2)}] [expr {$xt + 0.3}] [expr {max($y1, $y2)}]
        set y3 [expr {$side * ($h + 0.88)}]
        rect m3 [expr {$xt - 0.3}] [expr {min($y1, $y3)}] [expr {$xt + 0.3}] [expr {max($y1, $y3)}]
        via via2 $xt [expr {$side * $yg}]
    }

    # ---- common-mode sense: rhigh a side, input at the end near the axis ----
    set yr [expr {1.6 + 4.105}]
    foreach side {1 -1} inst {xsp xsn} {
        device rhigh $inst $xs [expr {$side * $yr}] 0 {w 0.5 l 7.35 bar 0 guard 0 doports 0}
        set yin [expr {$side * ($yr - 3.915)}]
        set ycm [expr {$side * ($yr + 3.915)}]
        set ya [expr {$side * 0.65}]
        set yb [expr {$yin + $side * 0.3}]
        rect m3 [expr {$xs - 0.3}] [expr {min($ya, $yb)}] [expr {$xs + 0.3}] [expr {max($ya, $yb)}]
        via via2 $xs $yin
        via via2 $xs $ycm
        via via3 $xs $ycm
    }
    rect m4 [expr {$xs - 0.3}] [expr {[dict get $lv cm] - 0.3}] [expr {$xs + 0.3}] [expr {$yr + 4.0}]

    # ---- neutralising caps: top plate to the input, bottom plate to the output ----
    set reach [tcl::mathfunc::min {*}[lmap blocks [tail_rows $ngt] {lindex [row_extent $blocks] 1}]]
    set xs_tail [expr {min($xr - 0.9, $xc + $reach - 0.9)}]
    set half [expr {$cns / 2.0 + 0.6}]
    set xcap [expr {$xs_tail - 1.5 - $half}]
    set xin [expr {$xcap - $cns / 2.0}]
    set xout [expr {$xcap + $cns / 2.0}]
    set ycap [expr {$h + 1.7 + $half}]
    foreach side {1 -1} inst {xcnp xcnn} {
        device cap_cmim $inst $xcap [expr {$side * $ycap}] 0 [list w $cns l $cns]

        # input riser: gate bus m2 to TopMetal1, then over to the top plate
        set y [expr {$side * $yg}]
        stack 2 6 $xin $y
        set ya [expr {$side * ($yg - 0.86)}]
        set yb [expr {$side * $ycap}]
        rect m6 [expr {$xin - 0.86}] [expr {min($ya, $yb)}] [expr {$xin + 0.86}] [expr {max($ya, $yb)}]
        rect m6 [expr {$xin - 0.86}] [expr {$side * $ycap - 0.86}] $xcap [expr {$side * $ycap + 0.86}]

        # output tab: drain bus to the Metal5 bottom plate
        set y [expr {$side * 0.75}]
        via via2 $xout $y 0.2 0.42
        via via3 $xout $y 0.2 0.42
        via via4 $xout $y 0.2 0.42
        set ya [expr {$side * 0.5}]
        set yb [expr {$side * ($h + 1.8)}]
        rect m5 [expr {$xout - 0.5}] [expr {min($ya, $yb)}] [expr {$xout + 0.5}] [expr {max($ya, $yb)}]
    }

    # ---- loads: matched rppd a side, turned so that the current runs along x ----
    set xrc [expr {$xrl + $rl / 2.0 + 0.24}]
    set xrr [expr {$xrc + $rl / 2.0 + 0.24}]
    set yrp 3.6
    set xlp [expr {$xrr + 2.0}]
    foreach side {1 -1} inst {xrp xrn} {
        device rppd $inst $xrc [expr {$side * $yrp}] 90 [list w 4 l $rl bar 0 guard 0 doports 0]
        set y [expr {$side * $yrp}]
        rect via2 [expr {$xrl - 0.1}] [expr {$y - 1.8}] [expr {$xrl + 0.1}] [expr {$y + 1.8}]
        set ya [expr {$side * 0.65}]
        set yb [expr {$side * ($yrp + 1.85)}]
        rect m3 [expr {$xrl - 0.3}] [expr {min($ya, $yb)}] [expr {$xrl + 0.3}] [expr {max($ya, $yb)}]

        # coil port: the far end up to a TopMetal2 pad
        rect via2 [expr {$xrr - 0.1}] [expr {$y - 1.8}] [expr {$xrr + 0.1}] [expr {$y + 1.8}]
        rect m3 [expr {$xrr - 0.3}] [expr {$y - 1.85}] [expr {$xlp + 0.4}] [expr {$y + 1.85}]
        stack 3 7 $xlp $y 0.62 0.62
    }
    foreach side {1 -1} {
        set y1 [expr {$side * 0.65}]
        set y2 [expr {$side * 1.35}]
        rect m3 [expr {$xrl - 0.3}] [expr {min($y1, $y2)}] $width [expr {max($y1, $y2)}]
    }

    # ---- tail mirror: three rows, xmd in the middle of the middle one ----
    set rows [tail_rows $ngt]
    set rowinfo {}
    foreach level {upper middle lower} blocks $rows {
        lappend rowinfo [tail_row $level $xc [dict get $lv $level] $blocks]
    }
    set x2 [tcl::mathfunc::max {*}[lmap r $rowinfo {dict get $r x2}]]
    set xib [expr {$x2 + 1.0}]

    # tail strap from the pair's tail bus down through the rows' bars, with its like above
    # the axis; the rows' vss buses run left to the vss strap
    set ylow [expr {[dict get $lv lower] + 0.4}]
    rect m4 [expr {$xs_tail - 0.5}] $ylow [expr {$xs_tail + 0.5}] [expr {$h + 0.9}]
    via via2 $xs_tail 0 0.6 0.4
    via via3 $xs_tail 0 0.6 0.4
    foreach level {upper middle lower} r $rowinfo {
        set y [dict get $lv $level]
        rect m3 0.3 [expr {$y - 4.7}] [dict get $r x1] [expr {$y - 0.4}]
        rect via3 0.5 [expr {$y - 4.5}] 1.1 [expr {$y - 0.6}]
        set yb [expr {$y + 5.69}]
        rect m2 [expr {[dict get $r x2] - 0.2}] [expr {$yb - 0.2}] [expr {$xib + 0.3}] [expr {$yb + 0.2}]
        via via2 $xib $yb
    }

    # ib: the rows' buses joined right of the rows, port on a Metal4 pad
    set yib_top [expr {[dict get $lv upper] + 5.69}]
    set yib [expr {[dict get $lv lower] + 5.69}]
    rect m3 [expr {$xib - 0.3}] [expr {$yib - 0.3}] [expr {$xib + 0.3}] [expr {$yib_top + 0.3}]
    via via3 $xib $yib
    rect m4 [expr {$xib - 0.5}] [expr {$yib - 0.5}] [expr {$xib + 0.5}] [expr {$yib + 0.5}]

    # ---- replica: xmr above the middle row, left of xmd; drain on the ib bus, source on rs ----
    set yx [dict get $lv replica]
    set xx [expr {$xc - 2 * [pitch 0.3]}]
    set ymb [expr {[dict get $lv middle] + 5.69}]
    device sg13_lv_nmos replica $xx $yx 0 [list w $wr l 0.13 nf 1 guard 0 \
        conn_gates 0 gate_ring 0 viagate 0 doports 0]
    set hr [expr {$wr / 2.0}]
    rect m2 [expr {$xx - 0.355}] [expr {$ymb + 0.2}] [expr {$xx - 0.155}] [expr {$yx - $hr + 0.1}]
    gate_pad $xx $yx $hr -1
    rect via2 [expr {$xx + 0.155}] [expr {$yx - 0.31}] [expr {$xx + 0.355}] [expr {$yx + 0.31}]
    rect m3 [expr {$xx + 0.055}] [expr {[dict get $lv middle] + 0.4}] [expr {$xx + 0.455}] [expr {$yx + 0.4}]

    # cm: rhigh ends down the left side to the replica's gate
    set ycm [dict get $lv cm]
    set ycx [dict get $lv cm_replica]
    rect m4 1.7 [expr {$ycm - 0.3}] [expr {$xs + 0.3}] [expr {$ycm + 0.3}]
    rect m4 1.7 [expr {$ycx - 0.3}] 2.3 [expr {$ycm + 0.3}]
    via via3 2.0 $ycx
    rect m3 1.7 [expr {$ycx - 0.2}] [expr {$xx + 0.3}] [expr {$ycx + 0.2}]
    gate_up $xx $yx $hr 1 [expr {$ycx - $yx}]
    via via2 $xx $ycx

    # vss: the lower row straight onto the rail, and Metal5 straps from each row's
    # vss bus to the rail so that the three rows' sources sit within a millivolt
    set yl [dict get $lv lower]
    rect m3 [dict get [lindex $rowinfo 2] x1] [dict get $lv rail_bottom] [dict get [lindex $rowinfo 2] x2] [expr {$yl - 0.4}]
    set x1 [tcl::mathfunc::max {*}[lmap r $rowinfo {dict get $r x1}]]
    set x2 [tcl::mathfunc::min {*}[lmap r $rowinfo {dict get $r x2}]]
    set count [expr {max(3, int(round(($x2 - $x1) / 4.0)))}]
    set straps {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x1 + 1.2 + $i * ($x2 - $x1 - 2.4) / ($count - 1)}]
        if {abs($x - $xs_tail) > 2.2} {lappend straps $x}
    }
    foreach level {upper middle lower} {
        set y [dict get $lv $level]
        foreach {a b} [list [expr {$x1 + 0.1}] [expr {$xs_tail - 1.2}] [expr {$xs_tail + 1.2}] [expr {$x2 - 0.1}]] {
            if {$b - $a < 1.0} continue
            rect m4 $a [expr {$y - 4.7}] $b [expr {$y - 0.4}]
            rect via3 [expr {$a + 0.3}] [expr {$y - 4.4}] [expr {$b - 0.3}] [expr {$y - 0.7}]
        }
        foreach x $straps {
            rect via4 [expr {$x - 0.7}] [expr {$y - 4.4}] [expr {$x + 0.7}] [expr {$y - 0.7}]
        }
    }
    set yr [dict get $lv rail]
    foreach x $straps {
        rect m5 [expr {$x - 1.0}] [dict get $lv rail_bottom] [expr {$x + 1.0}] [expr {[dict get $lv upper] - 0.4}]
        rect via4 [expr {$x - 0.7}] [expr {$yr - 0.1}] [expr {$x + 0.7}] [expr {$yr + 0.1}]
    }

    # ---- substrate ties and rails, edge to edge ----
    foreach y [list [dict get $lv tie_top] [dict get $lv tie_middle] [dict get $lv rail]] {
        rect psd 0 [expr {$y - 0.4}] $width [expr {$y + 0.4}]
        rect psc 0.3 [expr {$y - 0.2}] [expr {$width - 0.3}] [expr {$y + 0.2}]
        rect m1 0 [expr {$y - 0.28}] $width [expr {$y + 0.28}]
    }
    set y [dict get $lv rail]
    rect m2 0 [expr {$y - 0.28}] $width [expr {$y + 0.28}]
    rect via1 0.3 [expr {$y - 0.1}] [expr {$width - 0.3}] [expr {$y + 0.1}]
    rect m3 0 [dict get $lv rail_bottom] $width [expr {$y + 0.28}]
    rect via2 0.3 [expr {$y - 0.1}] [expr {$width - 0.3}] [expr {$y + 0.1}]
    rect m4 0 [expr {$y - 0.28}] $width [expr {$y + 0.28}]
    rect via3 0.3 [expr {$y - 0.1}] [expr {$width - 0.3}] [expr {$y + 0.1}]

    # vss strap at the left edge: top ties to the rail
    rect m4 0.3 [dict get $lv rail_bottom] 1.3 [expr {[dict get $lv tie_top] + 0.28}]
    stack 1 4 0.8 [dict get $lv tie_top]
    stack 1 4 0.8 [dict get $lv tie_middle]

    # vdd rail on TopMetal2
    rect m7 0 [dict get $lv vdd] $width [expr {[dict get $lv vdd] + 3.0}]

    return [dict create width $width lp_x $xlp lp_y $yrp ib_x $xib ib_y $yib]
}

# ---- the chain -----------------------------------------------------------------

proc levels {table} {
    set top 9.81
    set wr 0.0
    foreach row $table {
        lassign $row wp ngp rl wt ngt wr_row cns
        set h [expr {double($wp) / $ngp / 2.0}]
        set top [expr {max($top, $h + 1.7 + $cns + 1.2)}]
        set wr [expr {max($wr, $wr_row)}]
    }
    set cm [expr {-($top + 0.6)}]
    set upper [expr {$cm - 0.7 - 5.89}]
    set tie_middle [expr {$upper - 5.37 - 1.0}]
    set cm_replica [expr {$tie_middle - 0.8}]
    set replica [expr {$cm_replica - 0.3 - ($wr / 2.0 + 0.30)}]
    set middle [expr {$replica - $wr / 2.0 - 0.5 - 5.89}]
    set lower [expr {$middle - 5.37 - 0.5 - 5.89}]
    set rail [expr {$lower - 5.37 - 1.0}]
    return [dict create cm $cm upper $upper tie_middle $tie_middle cm_replica $cm_replica \
        replica $replica middle $middle lower $lower rail $rail rail_bottom [expr {$rail - 0.28}] \
        tie_top [expr {$top + 1.0}] vdd [expr {$top + 2.0}]]
}

file mkdir $out
foreach f [glob -nocomplain -directory $out *.mag *.gds] {file delete $f}
cd $out

foreach row $table {
    lassign $row wp ngp rl wt ngt wr cns
    if {$ngp % 2 || abs($wt - 10.0 * $ngt) > 1e-6} {
        error "row {$row}: ngp must be even and wt must be ngt 10 um fingers"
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
set index 0
foreach {name y} {inp 1.0 inn -1.0} {label_port $name m3 0.5 $y [incr index]}
set last [lindex $placed end]
set xend [expr {[dict get $last x] + [dict get $last width] - 0.5}]
foreach {name y} {outp 1.0 outn -1.0} {label_port $name m3 $xend $y [incr index]}
set k 0
foreach info $placed {
    incr k
    set xl [expr {[dict get $info x] + [dict get $info lp_x]}]
    label_port l${k}p m7 $xl [dict get $info lp_y] [incr index]
    label_port l${k}n m7 $xl [expr {-[dict get $info lp_y]}] [incr index]
}
set k 0
foreach info $placed {
    incr k
    label_port ib$k m4 [expr {[dict get $info x] + [dict get $info ib_x]}] [dict get $info ib_y] [incr index]
}
label_port vdd m7 1.5 [expr {[dict get $lv vdd] + 1.5}] [incr index]
label_port vss m3 1.5 [dict get $lv rail] [incr index]

writeall force
gds write gain_chain.gds
quit -noprompt
