# ==============================================================================
# rows.tcl  NMOS finger rows and pairs shared by the signal blocks
# ==============================================================================

# ---- generated rows --------------------------------------------------------------
# A generated row of nf fingers (pitch l + 0.38) centred on (xc, yc), half width h, has
# diffusion j at xc + (j - nf/2) pitch and its gate pads at yc +- (h + 0.22).

proc mos {name x y w l nf {more {}}} {
    device sg13_lv_nmos $name $x $y 0 [list w $w l $l nf $nf guard 0 \
        conn_gates 0 gate_ring 0 viagate 0 doports 0 {*}$more]
}

proc pitch {l} {return [expr {$l + 0.38}]}

proc diff_x {xc l nf j} {return [expr {$xc + ($j - $nf / 2.0) * [pitch $l]}]}

# gate pad of the finger at fx to a via1 at yv (side 1 = top, -1 = bottom)
proc gate_up {fx yc h side yv} {
    set y0 [expr {$yc + $side * ($h + 0.14)}]
    set y1 [expr {$yc + $side * $yv}]
    rect m1 [expr {$fx - 0.13}] $y0 [expr {$fx + 0.13}] $y1
    via via1 $fx $y1
}

# an unconnected gate pad grown to the Metal1 minimum area
proc gate_pad {fx yc h side} {
    set y0 [expr {$yc + $side * ($h + 0.14)}]
    set y1 [expr {$yc + $side * ($h + 0.50)}]
    rect m1 [expr {$fx - 0.13}] $y0 [expr {$fx + 0.13}] $y1
}

# the dummy at fx tied to its outer diffusion at dx, at both gate pads
proc dummy_tie {dx fx yc h} {
    foreach side {1 -1} {
        set ya [expr {$yc + $side * $h * 0.5}]
        set yb [expr {$yc + $side * ($h + 0.30)}]
        rect m1 [expr {$dx - 0.15}] $ya [expr {$dx + 0.15}] $yb
        set ya [expr {$yc + $side * ($h + 0.14)}]
        rect m1 [expr {min($dx, $fx) - 0.15}] $ya [expr {max($dx, $fx) + 0.15}] $yb
    }
}

# via2 from the stripe of diffusion at dx onto a Metal3 bus spanning y1..y2
proc stripe_via {dx y1 y2} {
    rect via2 [expr {$dx - 0.1}] [expr {$y1 + 0.04}] [expr {$dx + 0.1}] [expr {$y2 - 0.04}]
}

# ---- hand-drawn pairs --------------------------------------------------------------
# Units of two fingers around a shared drain, A and B, with a dummy at each end. Each
# device has an even count of units, so the row is a mirror image and both centroids lie at
# its middle.

proc pair_pattern {ngp} {
    set half [string map {ABAB ABBA} [string repeat AB [expr {$ngp / 4}]]]
    return "${half}[string reverse $half]"
}

proc contact_stripe {x y1 y2} {
    rect ndc [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# The row drawn from its layers: one diffusion, gates of 0.13 um, each gate contacted at
# the top (A and the dummies) or the bottom (B). Sources are contacted over the middle
# cov percent of their width; each drain carries a contact dl long at its far end only
# (the top for B, the bottom for A), so no drain metal runs beside source metal.
proc pair_row {x0 xlast fw gates drainsA drainsB cov {dl 0.5}} {
    set h [expr {$fw / 2.0}]
    rect ndiff [expr {$x0 - 0.15}] [expr {-$h}] [expr {$xlast + 0.15}] $h
    foreach gate $gates {
        lassign $gate xg kind
        set side [expr {$kind eq "B" ? -1 : 1}]
        rect nmos [expr {$xg - 0.065}] [expr {-$h}] [expr {$xg + 0.065}] $h
        rect poly [expr {$xg - 0.065}] [expr {-$side * $h}] [expr {$xg + 0.065}] [expr {-$side * ($h + 0.18)}]
        rect poly [expr {$xg - 0.065}] [expr {$side * $h}] [expr {$xg + 0.065}] [expr {$side * ($h + 0.07)}]
        rect poly [expr {$xg - 0.15}] [expr {$side * ($h + 0.07)}] [expr {$xg + 0.15}] [expr {$side * ($h + 0.37)}]
        rect pc [expr {$xg - 0.08}] [expr {$side * ($h + 0.14)}] [expr {$xg + 0.08}] [expr {$side * ($h + 0.30)}]
        rect m1 [expr {$xg - 0.13}] [expr {$side * ($h + 0.14)}] [expr {$xg + 0.13}] [expr {$side * ($h + 0.30)}]
    }
    set sc [expr {($fw - 0.14) * $cov / 200.0}]
    set nst [expr {int(round(($xlast - $x0) / 0.51))}]
    set sources [list 0 $nst]
    for {set j 1} {$j < $nst} {incr j 2} {lappend sources $j}
    foreach j $sources {contact_stripe [expr {$x0 + $j * 0.51}] [expr {-$sc}] $sc}
    foreach xd $drainsB {contact_stripe $xd [expr {$h - 0.07 - $dl}] [expr {$h - 0.07}]}
    foreach xd $drainsA {contact_stripe $xd [expr {0.07 - $h}] [expr {0.07 - $h + $dl}]}
}
