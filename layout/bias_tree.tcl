# ==============================================================================
# bias_tree.tcl  bias tree in Magic: mirror rows, master, resistor strings
# ==============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias_tree.tcl
# Writes build/layout/bias_tree/ (Magic cells) and build/layout/bias_tree.gds.

# finger sizes of cells/bias_tree.spice and cells/trim_leg.spice, in um
#   group              w      l
set sizes {
  mirror_unit        4      2
  leg_switch         2      0.13
  master_unit        10     2
  master_pmos        4      4
  vgsr_pmos          4      4
  cascode            10     1
  iref_cascode       10     0.5
  iref_copy          3      1
  vgsr_nmos          10     1
  share_unit         1      3
  startup_nmos       1      1
  logic_p            1      0.13
  logic_n            0.5    0.13
  pulldown_n         1      0.13
  rb_unit            4      40
  rv_unit            4      37.7
}
foreach {group w l} $sizes {
    set W($group) $w
    set L($group) $l
}

source layout/draw.tcl

# ---- strips ------------------------------------------------------------------
# A strip is one row of fingers drawn from its layers, given as tokens from the left:
#   {s NET ROUTE}        source or drain region with a contact stripe
#   {g NET W L HEAD}     gate finger; HEAD t or b joins an M1 bus of its net along the
#                        top or bottom heads, B is a stub down to the net's M2 bus
#   {x GAP}              end of one diffusion, start of the next GAP um on (0.21)
# ROUTE of a region: t runs M2 to the net's M3 track, =t and =b join the M1 head bus
# above or below, t=t and t=b do both, - leaves the contact alone.
# All gates are centred on the strip's axis. A region between gates of unequal width
# steps down to the narrower one 0.27 um from the wider gate, clear of the narrow poly.

proc strip_place {x0 tokens} {
    set items {}
    set x $x0
    set n [llength $tokens]
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $tokens $i]
        switch [lindex $t 0] {
            x {set x [expr {$x + ([llength $t] > 1 ? [lindex $t 1] : 0.21)}]}
            g {
                lassign $t kind net w l head
                lappend items [list g $x [expr {$x + $l}] $net $w $l $head]
                set x [expr {$x + $l}]
            }
            s {
                lassign $t kind net route
                set prev [expr {$i > 0 ? [lindex $tokens [expr {$i - 1}] 0] : "x"}]
                set next [expr {$i < $n - 1 ? [lindex $tokens [expr {$i + 1}] 0] : "x"}]
                set width [expr {($prev eq "g" && $next eq "g") ? 0.38 : 0.34}]
                set xc [expr {$prev eq "g" ? $x + 0.19 : $x + 0.15}]
                lappend items [list s $x [expr {$x + $width}] $net $route $xc]
                set x [expr {$x + $width}]
            }
        }
    }
    return $items
}

# half lengths of a region's contact and of its Metal1 stripe, at least 0.36 um long
# (M1.d), for a diffusion w wide
proc stripe {w} {
    set ch [expr {$w / 2.0 - 0.14}]
    return [list $ch [expr {max($ch + 0.05, 0.18)}]]
}

proc strip_draw {type x0 y0 tokens} {
    set diff [expr {$type eq "p" ? "pdiff" : "ndiff"}]
    set fet [expr {$type eq "p" ? "pfet" : "nfet"}]
    set dc [expr {$type eq "p" ? "pdc" : "ndc"}]
    set items [strip_place $x0 $tokens]
    set n [llength $items]
    set wmax 0
    foreach it $items {
        if {[lindex $it 0] eq "g"} {set wmax [expr {max($wmax, [lindex $it 4])}]}
    }

    # head contacts level along the strip, clear of the longest contact stripe
    set hy [expr {$wmax / 2.0 + 0.22}]
    foreach it $items {
        if {[lindex $it 0] eq "g"} {set hy [expr {max($hy, [lindex [stripe [lindex $it 4]] 1] + 0.31)}]}
    }
    set cols {}
    set gates {}
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {[lindex $it 0] eq "g"} {
            lassign $it kind xl xr net w l head
            set hw [expr {$w / 2.0}]
            set xc [expr {($xl + $xr) / 2.0}]
            rect $fet $xl [expr {$y0 - $hw}] $xr [expr {$y0 + $hw}]
            foreach side {1 -1} {
                if {($side > 0 && $head eq "t") || ($side < 0 && $head in {b B})} {
                    set yc [expr {$y0 + $side * $hy}]
                    rect poly $xl [expr {$y0 + $side * $hw}] $xr [expr {$yc + $side * 0.15}]
                    if {$l < 0.3} {
                        rect poly [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$xc + 0.15}] [expr {$yc + 0.15}]
                        rect pc [expr {$xc - 0.08}] [expr {$yc - 0.08}] [expr {$xc + 0.08}] [expr {$yc + 0.08}]
                    } else {
                        rect pc [expr {$xl + 0.07}] [expr {$yc - 0.08}] [expr {$xr - 0.07}] [expr {$yc + 0.08}]
                    }
                } else {
                    rect poly $xl [expr {$y0 + $side * $hw}] $xr [expr {$y0 + $side * ($hw + 0.18)}]
                }
            }
            lappend gates [list $xl $xr $net $w $l $head]
        } else {
            lassign $it kind xl xr net route xc
            set wl 0
            set wr 0
            if {$i > 0 && [lindex $items [expr {$i - 1}] 0] eq "g"} {set wl [lindex $items [expr {$i - 1}] 4]}
            if {$i < $n - 1 && [lindex $items [expr {$i + 1}] 0] eq "g"} {set wr [lindex $items [expr {$i + 1}] 4]}
            set wa [expr {max($wl, $wr)}]
            set wb [expr {($wl > 0 && $wr > 0) ? min($wl, $wr) : $wa}]
            rect $diff $xl [expr {$y0 - $wb / 2.0}] $xr [expr {$y0 + $wb / 2.0}]
            if {$wa > $wb} {
                if {$wl > $wr} {
                    rect $diff $xl [expr {$y0 - $wa / 2.0}] [expr {$xl + 0.27}] [expr {$y0 + $wa / 2.0}]
                } else {
                    rect $diff [expr {$xr - 0.27}] [expr {$y0 - $wa / 2.0}] $xr [expr {$y0 + $wa / 2.0}]
                }
            }
            lassign [stripe $wb] cc mh
            rect $dc [expr {$xc - 0.08}] [expr {$y0 - $cc}] [expr {$xc + 0.08}] [expr {$y0 + $cc}]
            lappend cols [list $xc $net $route [expr {$y0 - $mh}] [expr {$y0 + $mh}] $xl $xr]
        }
    }
    return [dict create type $type cols $cols gates $gates hy $hy y0 $y0 wmax $wmax \
        x1 [lindex $items 0 1] x2 [lindex $items end 2]]
}

# an M2 line between vias at y1 and y2, at least 0.5 um long (M2.d)
proc m2_line {x y1 y2} {
    set a [expr {min($y1, $y2) - 0.15}]
    set b [expr {max($y1, $y2) + 0.15}]
    if {$b - $a < 0.5} {
        set m [expr {($a + $b) / 2.0}]
        set a [expr {$m - 0.25}]
        set b [expr {$m + 0.25}]
    }
    rect m2 [expr {$x - 0.15}] $a [expr {$x + 0.15}] $b
}

# Metal of a drawn strip. tracks: net -> y of its M3 track above the strip's bottom
# edge; buses: net -> y of its M2 bus below; risers: net x pairs, M2 from a top head
# bus to the net's track; reach: net -> x list, spine crossings the tracks and buses
# run on to. Nets may share a track's y where their spans do not meet.
proc strip_wire {s tracks buses risers reach} {
    set y0 [dict get $s y0]
    set hy [dict get $s hy]
    set yt [expr {$y0 + $hy}]
    set yb [expr {$y0 - $hy}]
    set span [dict create]

    # head buses: a bus runs on over fingers without a head on its side, and ends at a
    # head or a joined contact of another net (or any stub, below)
    set stops {}
    foreach c [dict get $s cols] {
        lassign $c xc net route
        if {[string match *=t* $route]} {lappend stops [list $xc t $net]}
        if {[string match *=b* $route]} {lappend stops [list $xc b $net]}
    }
    foreach g [dict get $s gates] {
        lassign $g xl xr net w l head
        set xc [expr {($xl + $xr) / 2.0}]
        if {$head eq "t"} {lappend stops [list $xc t $net]}
        if {$head eq "b"} {lappend stops [list $xc b $net]}
        if {$head eq "B"} {lappend stops [list $xc b ""]}
    }
    foreach side {t b} yc [list $yt $yb] {
        set run {}
        set runnet ""
        foreach g [concat [dict get $s gates] {{1e9 1e9 "" 0 0 end}}] {
            lassign $g xl xr net w l head
            if {$head ne $side && $head ne "end"} continue
            set hx1 [expr {$l < 0.3 ? ($xl + $xr) / 2.0 - 0.13 : $xl}]
            set hx2 [expr {$l < 0.3 ? ($xl + $xr) / 2.0 + 0.13 : $xr}]
            set join 0
            if {$run ne "" && $net eq $runnet} {
                set join 1
                foreach st $stops {
                    lassign $st x sd n
                    if {$sd eq $side && $n ne $runnet && $x > [lindex $run 1] && $x < $hx1} {set join 0}
                }
            }
            if {$join} {
                lset run 1 $hx2
                continue
            }
            if {$run ne ""} {
                lassign $run a b
                if {$side eq "t"} {
                    rect m1 $a [expr {$yc - 0.13}] $b [expr {$yc + 0.17}]
                } else {
                    rect m1 $a [expr {$yc - 0.17}] $b [expr {$yc + 0.13}]
                }
            }
            set run [list $hx1 $hx2]
            set runnet $net
        }
    }

    # stubs from bottom heads to their M2 buses
    foreach g [dict get $s gates] {
        lassign $g xl xr net w l head
        if {$head ne "B"} continue
        set xc [expr {($xl + $xr) / 2.0}]
        set hx1 [expr {$l < 0.3 ? $xc - 0.13 : $xl}]
        set hx2 [expr {$l < 0.3 ? $xc + 0.13 : $xr}]
        rect m1 $hx1 [expr {$yb - 0.17}] $hx2 [expr {$yb + 0.13}]
        set by [dict get $buses $net]
        rect m1 [expr {$xc - 0.13}] [expr {$by - 0.15}] [expr {$xc + 0.13}] $yb
        cut via1 $xc $by
        dict lappend span m2$net $xc
    }

    # contact stripes, joins and M2 up to the tracks
    foreach c [dict get $s cols] {
        lassign $c xc net route ylo yhi rx1 rx2
        if {[string match *=t* $route]} {
            set yhi $yt
            rect m1 $rx1 [expr {$yt - 0.13}] $rx2 [expr {$yt + 0.17}]
        }
        if {[string match *=b* $route]} {
            set ylo $yb
            rect m1 $rx1 [expr {$yb - 0.17}] $rx2 [expr {$yb + 0.13}]
        }
        rect m1 [expr {$xc - 0.13}] $ylo [expr {$xc + 0.13}] $yhi
        if {[string index $route 0] eq "t"} {
            set ty [dict get $tracks $net]
            set vy [expr {$ty > $y0 ? [lindex $c 4] - 0.15 : [lindex $c 3] + 0.15}]
            cut via1 $xc $vy
            m2_line $xc $vy $ty
            cut via2 $xc $ty
            dict lappend span m3$net $xc
        }
    }

    foreach {net x} $risers {
        set ty [dict get $tracks $net]
        cut via1 $x $yt
        m2_line $x $yt $ty
        cut via2 $x $ty
        dict lappend span m3$net $x
    }

    # tracks and buses, on to the spines that cross them
    dict for {net xs} $reach {
        if {[dict exists $tracks $net]} {foreach x $xs {dict lappend span m3$net $x}}
        if {[dict exists $buses $net]} {foreach x $xs {dict lappend span m2$net $x}}
    }
    set drawn {}
    dict for {key xs} $span {
        set layer [string range $key 0 1]
        set net [string range $key 2 end]
        set y [dict get [expr {$layer eq "m3" ? $tracks : $buses}] $net]
        set a [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set b [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $a + 0.5)}]
        foreach d $drawn {
            lassign $d l2 y2 a2 b2 n2
            if {$l2 eq $layer && abs($y2 - $y) < 0.55 && $a < $b2 + 0.25 && $a2 < $b + 0.25} {
                error "strip at $y0: $layer $net ($a..$b) meets $n2 ($a2..$b2) at y $y"
            }
        }
        lappend drawn [list $layer $y $a $b $net]
        hwire $layer $a $b $y 0.15
    }
    dict set s tracks $tracks
    dict set s buses $buses
    return $s
}

# ---- substrate and well ties -------------------------------------------------

# a tie stripe from x1 to x2 at y (diffusion, contacts, Metal1), with M2 drops to the
# rail's M3 track at ty at each of xs
proc tie {kind x1 x2 y xs ty} {
    set d [expr {$kind eq "n" ? "nsd" : "psd"}]
    set c [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $d $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $c [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    foreach x $xs {
        cut via1 $x $y
        m2_line $x $y $ty
        cut via2 $x $ty
    }
}

# ---- mirror rows -------------------------------------------------------------
# A leg is a mirror unit in series with its switch; two legs of one output face each
# other across their shared output contact, and pairs share the vdd contact between
# them. Each output is split into two halves of ten legs placed mirror-wise about the
# row's centre, where the rail's diode sits, so every output's centroid is the diode's.
# Legs: B (base, d_ net, switch enb) or T0 T1 T2 (trim leg, floating mid, switch thbN).

set half_left  {{B B} {B B} {T0 T1} {B B} {B B}}
set half_right {{B B} {B B} {T2 B} {B B} {B B}}

proc leg_tokens {leg out rail} {
    global W L
    if {$leg eq "B"} {
        set mid [list s d_$out t]
        set sw enb
    } else {
        set mid {s - -}
        set sw thb[string index $leg 1]
    }
    return [list [list g $rail $W(mirror_unit) $L(mirror_unit) t] $mid \
        [list g $sw $W(leg_switch) $L(leg_switch) B]]
}

proc pair_tokens {pair out rail} {
    lassign $pair a b
    set left [leg_tokens $a $out $rail]
    set right [lreverse [leg_tokens $b $out $rail]]
    return [concat $left [list [list s ib_$out t]] $right]
}

# pairs of one half, joined by the vdd contacts between them
proc half_tokens {pairs out rail} {
    set tokens {}
    foreach pair $pairs {
        if {$tokens ne ""} {lappend tokens {s vdd t}}
        set tokens [concat $tokens [pair_tokens $pair $out $rail]]
    }
    return $tokens
}

proc diode_tokens {fingers rail} {
    global W L
    set g [list g $rail $W(mirror_unit) $L(mirror_unit) t]
    set tokens {}
    for {set k 0} {$k < $fingers / 2} {incr k} {
        if {$tokens ne ""} {lappend tokens {s vdd t}}
        lappend tokens $g [list s $rail =t] $g
    }
    return $tokens
}

# a dummy finger tied to net at the left (side 1) or right (side -1) end
proc dummy_tokens {net w l side} {
    set d [list [list s $net t=b] [list g $net $w $l b] [list s $net t]]
    return [expr {$side > 0 ? $d : [lreverse $d]}]
}

# legs of every output, then the diode, then the mirror halves
proc legs_row {outs fingers rail} {
    global W L half_left half_right
    set blocks {}
    foreach out $outs {lappend blocks [half_tokens $half_left $out $rail]}
    lappend blocks [diode_tokens $fingers $rail]
    foreach out [lreverse $outs] {
        set pairs {}
        foreach pair [lreverse $half_right] {lappend pairs [lreverse $pair]}
        lappend blocks [half_tokens $pairs $out $rail]
    }
    set tokens [dummy_tokens vdd $W(mirror_unit) $L(mirror_unit) 1]
    foreach block $blocks {
        if {[lindex $tokens end] ne {s vdd t}} {lappend tokens {s vdd t}}
        set tokens [concat $tokens $block]
    }
    lappend tokens {s vdd t}
    return [concat $tokens [lrange [dummy_tokens vdd $W(mirror_unit) $L(mirror_unit) -1] 1 end]]
}

# Rail pi: its diode flanked by the two xgi_p fingers, then the start-up units xmk and
# xvk, then the driver's and the loop's legs.
proc legs_row_pi {outs fingers} {
    global W L half_left half_right
    set g [list g pi $W(mirror_unit) $L(mirror_unit) t]
    set tokens [dummy_tokens vdd $W(mirror_unit) $L(mirror_unit) 1]
    foreach out $outs {
        if {[lindex $tokens end] ne {s vdd t}} {lappend tokens {s vdd t}}
        set tokens [concat $tokens [half_tokens $half_left $out pi]]
    }
    lappend tokens {s vdd t} $g {s x t} {x} {s gi t} $g {s vdd t}
    set tokens [concat $tokens [diode_tokens $fingers pi]]
    lappend tokens {s vdd t} $g {s gi t} {x} {s y t} $g {s vdd t}
    foreach out [lreverse $outs] {
        set pairs {}
        foreach pair [lreverse $half_right] {lappend pairs [lreverse $pair]}
        if {[lindex $tokens end] ne {s vdd t}} {lappend tokens {s vdd t}}
        set tokens [concat $tokens [half_tokens $pairs $out pi]]
    }
    lappend tokens {s vdd t}
    return [concat $tokens [lrange [dummy_tokens vdd $W(mirror_unit) $L(mirror_unit) -1] 1 end]]
}

# ---- other PMOS --------------------------------------------------------------

# xm3 (diode pm), xm4 and xm5's five units, xm3 in the middle of the seven
proc master_pmos_tokens {} {
    global W L
    set w $W(master_pmos)
    set l $L(master_pmos)
    set g [list g pm $w $l t]
    set tokens [dummy_tokens vdd $w $l 1]
    lappend tokens $g {s gm t} $g {s vdd t} $g {s n1 t} {x} \
        {s pm t=t} $g {s vdd t} $g {s gm t} $g {s vdd t} $g
    return [concat $tokens [dummy_tokens gm $w $l -1]]
}

# xvp1 (diode pv), xvp2 and xvp3 in pairs about their drains, common centroid:
# vp3 vp2 vp1 vp3 vp1 vp2 vp3
proc vgsr_pmos_tokens {} {
    global W L
    set w $W(vgsr_pmos)
    set l $L(vgsr_pmos)
    set g [list g pv $w $l t]
    set tokens [dummy_tokens vdd $w $l 1]
    foreach drain {{gv t} {va t} {pv t=t} {gv t} {pv t=t} {va t} {gv t}} {
        lappend tokens $g [concat s $drain] $g {s vdd t}
    }
    return [concat [lrange $tokens 0 end-1] [dummy_tokens vdd $w $l -1]]
}

# pull-ups of every rail to vdd, the inverters' PMOS and the iref copy's PMOS gate
proc pmos_logic_tokens {} {
    global W L
    set w $W(logic_p)
    set l $L(logic_p)
    foreach net {en th0 th1 th2 enb} {set g($net) [list g $net $w $l B]}
    return [list {s pi t} $g(en) {s vdd t} $g(en) {s pm t} {x} \
        {s pv t} $g(en) {s vdd t} $g(en) {s pb t} {x} \
        {s enb t} $g(en) {s vdd t} $g(th0) {s thb0 t} {x} \
        {s thb1 t} $g(th1) {s vdd t} $g(th2) {s thb2 t} {x} \
        {s cg t} $g(enb) {s iref t}]
}

# ---- floor plan --------------------------------------------------------------
# From the top: the vdd rail, the mirror rows A to D in one n-well (A also holds the
# master's PMOS, C the Vgs/R branch's and D the pull-ups and inverters), the NMOS rows
# beside the resistor strings, the share copies and the NMOS logic, the vss rail. Every
# net between strips runs on an M3 track inside its strip and a Metal4 spine across.

# strips start 4 um in; the outputs' jogs to their pins run over the rows' left ends
set x0 4.0

# tracks of a row, from its lowest slot upwards (pitch 0.6); a slot may hold several
# nets that never meet along x
proc slots {y0 base names} {
    set t [dict create]
    set y [expr {$y0 + $base}]
    foreach slot $names {
        foreach net $slot {dict set t $net $y}
        set y [expr {$y + 0.6}]
    }
    return $t
}

# M2 buses below a strip, from the first level under its heads downwards
proc levels {s names} {
    set t [dict create]
    set y [expr {[dict get $s y0] - [dict get $s hy] - 0.6}]
    foreach slot $names {
        foreach net $slot {dict set t $net $y}
        set y [expr {$y - 0.6}]
    }
    return $t
}

# ---- NMOS --------------------------------------------------------------------

# One unit of the master, six fingers about its drains, a dummy at each end tied to
# its source: xm2 (drain d2, source s2) or xm1 (diode n1, source vss).
proc master_unit {kind} {
    global W L
    set w $W(master_unit)
    set l $L(master_unit)
    set g [list g n1 $w $l t]
    if {$kind eq "m1"} {
        set src vss
        set drain {s n1 t=t}
    } else {
        set src s2
        set drain {s d2 t}
    }
    set tokens [dummy_tokens $src $w $l 1]
    for {set k 0} {$k < 3} {incr k} {
        lappend tokens $g $drain $g [list s $src t]
    }
    return [concat [lrange $tokens 0 end-1] [dummy_tokens $src $w $l -1]]
}

proc master_row {kinds} {
    set tokens {}
    foreach kind $kinds {
        if {$tokens ne ""} {lappend tokens {x 0.6}}
        set tokens [concat $tokens [master_unit $kind]]
    }
    return $tokens
}

# fingers about alternating regions a b a b ... (n fingers), written as tokens
proc fingers {gate w l head n a b} {
    set tokens [list $a]
    for {set k 0} {$k < $n} {incr k} {
        lappend tokens [list g $gate $w $l $head] [expr {$k % 2 ? $a : $b}]
    }
    return $tokens
}

# A share's cascodes with the self-cascoded diode's cascode among them, one island
# each: the copies' fingers split about it (n1 left, n2 right).
proc cascode_share {gate diode src n1 n2} {
    global W L
    set w $W(cascode)
    set l $L(cascode)
    set right [fingers $gate $w $l t $n2 {s pb t} [list s $src t]]
    if {$n2 % 2 == 0} {set right [fingers $gate $w $l t $n2 [list s $src t] {s pb t}]}
    return [concat [fingers $gate $w $l t $n1 [list s $src t] {s pb t}] {x} \
        [fingers $gate $w $l t 2 [list s $diode t] [list s $gate t=t]] {x} $right]
}

# xm2's cascode, then the gm share's (gate gm)
proc cascodes_gm {} {
    global W L
    return [concat [fingers gm $W(cascode) $L(cascode) t 2 {s d2 t} {s pm t}] {x} \
        [cascode_share gm am sm 5 5]]
}

# the gv share's cascodes, then xv1 and xv2
proc cascodes_gv {} {
    global W L
    return [concat [cascode_share gv av sv 2 3] {x} \
        [list {s va t} [list g vr $W(vgsr_nmos) $L(vgsr_nmos) t] {s vss t}] {x} \
        [list {s pv t} [list g va $W(vgsr_nmos) $L(vgsr_nmos) t] {s vr t}]]
}

# The gi share's cascodes, then the iref copy: xmca and xmcb cascodes, xma and xmb
# about their shared source with a dummy at each end.
proc cascodes_gi {} {
    global W L
    set wc $W(iref_cascode)
    set lc $L(iref_cascode)
    set wa $W(iref_copy)
    set la $L(iref_copy)
    set copy [dummy_tokens m $wa $la 1]
    lappend copy [list g iref $wa $la t] {s vss t} [list g iref $wa $la t]
    return [concat [cascode_share gi ai si 2 3] {x} \
        [fingers cg $wc $lc B 4 {s mb t} {s pi t}] {x} \
        [fingers iref $wc $lc t 4 {s m t} {s iref t=t}] {x} \
        $copy [dummy_tokens mb $wa $la -1]]
}

# Share copies in pairs about their drains, each group with its diode's pair in the
# middle and a dummy at each end: gm (xgm, xsm, start-up sink xmx), gv (xgv, xsv,
# xvy), gi (xgi, xsi). An odd share leaves one finger alone at the group's end.
proc share_group {gate order single} {
    global W L
    set w $W(share_unit)
    set l $L(share_unit)
    set g [list g $gate $w $l t]
    set tokens {}
    if {$single ne ""} {
        set tokens [dummy_tokens $single $w $l 1]
        lappend tokens $g {s vss t}
    } else {
        set tokens [dummy_tokens vss $w $l 1]
    }
    foreach drain $order {
        lappend tokens $g [list s $drain t] $g {s vss t}
    }
    return [concat [lrange $tokens 0 end-1] [dummy_tokens vss $w $l -1]]
}

proc startup_nmos {} {
    global W L
    set w $W(startup_nmos)
    set l $L(startup_nmos)
    return [list {s pm t} [list g x $w $l t] {s n1 t} {x} {s pv t} [list g y $w $l t] {s vr t}]
}

proc shares {} {
    return [concat [share_group gm {sm x sm am sm sm x sm} ""] {{x 1.0}} \
        [share_group gv {y sv av sv y} sv] {{x 1.0}} \
        [share_group gi {si ai si} si]]
}

# inverters, the iref copy's gate switch and the pull-downs of the master, the Vgs/R
# branch and both start-up nodes
proc nmos_logic {} {
    global W L
    set l $L(logic_n)
    foreach net {en th0 th1 th2 enb} {set g($net) [list g $net $W(logic_n) $l B]}
    set pd [list g enb $W(pulldown_n) $l B]
    return [list {s enb t} $g(en) {s vss t} $g(th0) {s thb0 t} {x} \
        {s thb1 t} $g(th1) {s vss t} $g(th2) {s thb2 t} {x} \
        {s iref t} $g(en) {s cg t} $g(enb) {s vss t} $pd {s n1 t} {x} \
        {s va t} $pd {s vss t} $g(enb) {s x t} {x} \
        {s y t} $g(enb) {s vss t}]
}

# ---- resistor pattern --------------------------------------------------------
# rb's 12 and rv's 15 units side by side, b at every second place from the third so
# the pattern is its own mirror image: v v b v b ... b v v, with a dummy at each end.
proc resistor_pattern {} {
    set p {}
    for {set k 0} {$k < 27} {incr k} {
        lappend p [expr {($k % 2 == 0 && $k >= 2 && $k <= 24) ? "b" : "v"}]
    }
    return $p
}

# ---- spines ------------------------------------------------------------------
# A spine is a Metal4 line along y at x, joined to its net's track (via3) or bus (via2
# and via3) in every strip it lists, and to any further points given.
set spines {}

proc spine {net x strips {points {}}} {
    global spines
    lappend spines [list $net $x $strips $points]
}

# spine crossings of each strip's nets, for strip_wire
proc reach_of {name} {
    global spines reach_more
    set r [dict create]
    foreach sp $spines {
        lassign $sp net x strips
        if {$name in $strips} {dict lappend r $net $x}
    }
    if {[info exists reach_more($name)]} {
        foreach {net x} $reach_more($name) {dict lappend r $net $x}
    }
    return $r
}

proc draw_spines {} {
    global spines S
    set drawn {}
    foreach sp $spines {
        lassign $sp net x strips points
        set ys $points
        foreach name $strips {
            set s $S($name)
            set hit 0
            if {[dict exists $s tracks $net]} {
                set y [dict get $s tracks $net]
                cut via3 $x $y
                lappend ys $y
                set hit 1
            }
            if {[dict exists $s buses $net]} {
                set y [dict get $s buses $net]
                cut via2 $x $y
                rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
                cut via3 $x $y
                lappend ys $y
                set hit 1
            }
            if {!$hit} {error "spine $net at $x: no track or bus in $name"}
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        foreach d $drawn {
            lassign $d n2 x2 a2 b2
            if {abs($x2 - $x) < 0.59 && $y1 < $b2 + 0.3 && $a2 < $y2 + 0.3} {
                error "spine $net at $x meets spine $n2 at $x2"
            }
        }
        lappend drawn [list $net $x $y1 $y2]
        rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }
}

# x of the k-th contact of net in a strip, or of the k-th gate of net
proc col_x {s net {k 0}} {
    set xs {}
    foreach c [dict get $s cols] {if {[lindex $c 1] eq $net} {lappend xs [lindex $c 0]}}
    return [lindex $xs $k]
}

proc gate_x {s net {k 0}} {
    set xs {}
    foreach g [dict get $s gates] {
        if {[lindex $g 2] eq $net} {lappend xs [expr {([lindex $g 0] + [lindex $g 1]) / 2.0}]}
    }
    return [lindex $xs $k]
}

# the middle one of the gates of net (a diode finger in a mirror row)
proc gate_mid {s net} {
    set n 0
    foreach g [dict get $s gates] {if {[lindex $g 2] eq $net} {incr n}}
    return [gate_x $s $net [expr {$n / 2}]]
}

# ---- resistor units ----------------------------------------------------------

# One unit at x, centred on yc; returns its head level (the M1 and M2 pads' centre).
proc res_unit {name x yc l} {
    global W
    device rppd $name $x $yc 0 [list w $W(rb_unit) l $l bar 0 guard 0 doports 0]
    return [expr {$l / 2.0 + 0.24}]
}

# Series joins on Metal1 at the head level, alternating bottom and top, from the
# string's first unit; returns the far end's side (1 top, -1 bottom).
proc res_string {xs yc level} {
    set side -1
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set y [expr {$yc + $side * $level}]
        rect m1 [lindex $xs $k] [expr {$y - 0.145}] [lindex $xs [expr {$k + 1}]] [expr {$y + 0.145}]
        set side [expr {-$side}]
    }
    return $side
}

# ---- drawing -----------------------------------------------------------------

layout_begin bias_tree
load bias_tree -silent
edit

# Strip axes from the vss rail up. Each strip's buses and heads clear the tie above
# the strip below; row D also clears the resistor heads.
set y_s  4.8
set y_n3 18.0
set y_n2 30.4
set y_n1 42.8
set y_rc 32.8
set y_d  60.7
set y_c  72.4
set y_b  81.1
set y_a  91.0
set y_rail [expr {$y_a + 4.2}]

# along x: the master after the widest island group, the resistor strings after it
set x_master 37.0
set x_res 99.5

# ---- tokens ------------------------------------------------------------------

# tokens and a gap, so that the next part starts at x
proc pad_to {tokens x0 x} {
    set it [strip_place $x0 $tokens]
    return [concat $tokens [list [list x [expr {$x - [lindex $it end 2]}]]]]
}

set tok(A) [concat [master_pmos_tokens] {{x 3.0}} [legs_row {in g1 g2} 6 pb]]
set tok(B) [legs_row {g3 g4 g5 g6} 8 pb]
set tok(C) [concat [vgsr_pmos_tokens] {{x 3.0}} [legs_row {g7 g8 g9} 6 pb]]
set tok(D) [concat [pmos_logic_tokens] {{x 8.0}} [legs_row_pi {drv ofc} 20]]
set tok(N1) [concat [pad_to [cascodes_gm] $x0 $x_master] [master_row {m2 m2 m2}]]
set tok(N2) [concat [pad_to [cascodes_gv] $x0 $x_master] [master_row {m2 m1 m2}]]
set tok(N3) [concat [pad_to [cascodes_gi] $x0 $x_master] [master_row {m2 m2 m2}]]
set tok(S) [concat [nmos_logic] {{x 2.0}} [startup_nmos] {{x 2.0}} [shares]]

foreach {name type y} [list A p $y_a B p $y_b C p $y_c D p $y_d N1 n $y_n1 N2 n $y_n2 N3 n $y_n3 S n $y_s] {
    set S($name) [strip_draw $type $x0 $y $tok($name)]
}

# ---- tracks and buses --------------------------------------------------------

set tracks(A) [slots $y_a -1.5 {{d_g2 pm} {d_g1 gm} {d_in n1} ib_g2 ib_g1 ib_in pb vdd}]
set tracks(B) [slots $y_b -1.5 {d_g6 ib_g6 d_g5 ib_g5 d_g4 ib_g4 d_g3 ib_g3 pb vdd}]
set tracks(C) [slots $y_c -1.5 {{d_g9 pv} {d_g8 va} {d_g7 gv} ib_g9 ib_g8 ib_g7 pb vdd}]
set tracks(D) [slots $y_d -1.5 {{d_ofc pm} {d_drv pv} {x pb} {y enb} {gi thb0} thb1 thb2 cg iref \
    ib_ofc ib_drv pi vdd}]
set tracks(N1) [slots $y_n1 -4.5 {d2 {pm n1} am {gm s2} sm pb}]
set tracks(N2) [slots $y_n2 -4.5 {d2 av gv sv pb {va n1} vr pv s2}]
set tracks(N3) [slots $y_n3 -4.5 {d2 ai gi si pb mb {pi n1} m iref s2}]
foreach name {N1 N2 N3} y [list $y_n1 $y_n2 $y_n3] {dict set tracks($name) vss [expr {$y + 5.8}]}
set tracks(S) [slots $y_s -0.6 {{enb sm sv si} {thb0 gm am gv av gi ai} thb1 thb2 {iref pv} {cg vr} \
    va pm n1 x y vss}]

foreach name {A B C} {set buses($name) [levels $S($name) {enb thb0 thb1 thb2}]}
set buses(D) [levels $S(D) {enb thb0 thb1 thb2 en th0 th1 th2}]
set buses(N1) {}
set buses(N2) {}
set buses(N3) [levels $S(N3) {cg}]
set buses(S) [levels $S(S) {en th0 th1 th2 enb}]

# risers from head buses: the rails' diodes, every xm2 unit, xv1, xv2, xma, the shares
foreach name {A B C} {set risers($name) [list pb [gate_mid $S($name) pb]]}
set risers(D) [list pi [gate_mid $S(D) pi]]
foreach name {N1 N2 N3} {
    set risers($name) {}
    foreach k {2 8 14} {lappend risers($name) n1 [gate_x $S($name) n1 $k]}
}
lappend risers(N2) vr [gate_x $S(N2) vr] va [gate_x $S(N2) va]
lappend risers(N3) iref [gate_x $S(N3) iref 4]
set risers(S) [list gm [gate_x $S(S) gm 0] gv [gate_x $S(S) gv 0] gi [gate_x $S(S) gi 0] \
    x [gate_x $S(S) x] y [gate_x $S(S) y]]

# ---- pin places --------------------------------------------------------------
# Outputs from the top, each at its track's height unless that is under 2 um below the
# one before; the inputs follow under the lowest output track.

set outputs {in A g1 A g2 A g3 B g4 B g5 B g6 B g7 C g8 C g9 C drv D ofc D}
set pin_y {}
set low 1e9
foreach {out row} $outputs {
    set ty [dict get $tracks($row) ib_$out]
    set py [expr {$pin_y eq "" ? $ty : min($ty, [lindex $pin_y end] - 2.0)}]
    lappend pin_y $py
    set low [expr {min($low, $ty, $py)}]
}
set in_y {}
foreach net {iref en th0 th1 th2} {
    lappend in_y $net [expr {$low - 2.0 * (1 + [llength $in_y] / 2)}]
}

# ---- spine places ------------------------------------------------------------
# The hub left of the master carries the controls, the rails and the master's and the
# Vgs/R branch's nodes; the shares' nets drop at their groups.

set hub 9.3
foreach {net strips} {
    en   {D S}
    th0  {D S}
    th1  {D S}
    th2  {D S}
    iref {D S N3}
    cg   {D S N3}
    enb  {A B C D S}
    thb0 {A B C D S}
    thb1 {A B C D S}
    thb2 {A B C D S}
    pb   {A B C D N1 N2 N3}
    pm   {A D N1 S}
    pv   {C D N2 S}
    va   {C N2 S}
    pi   {D N3}
    vr   {N2 S}
    gm   {A N1 S}
} {
    spine $net $hub $strips [expr {[dict exists $in_y $net] ? [dict get $in_y $net] : {}}]
    set spine_x($net) $hub
    set hub [expr {$hub + 0.6}]
}
spine n1 36.0 {A N1 N2 N3 S}
spine sm [expr {([col_x $S(N1) sm 4] + [col_x $S(S) sm 0]) / 2.0}] {N1 S}
spine am [col_x $S(S) am] {N1 S}
spine gv 80.7 {C N2 S}
spine sv [col_x $S(S) sv 1] {N2 S}
spine av [col_x $S(S) av] {N2 S}
spine si [col_x $S(S) si 1] {N3 S}
spine ai [col_x $S(S) ai] {N3 S}
spine x [col_x $S(D) x] {D S}
spine y [col_x $S(D) y] {D S}
spine gi 120.0 {D N3 S}
spine d2 66.0 {N1 N2 N3}
spine s2 67.2 {N1 N2 N3}
foreach x {36.6 96.9} {spine vss $x {N1 N2 N3 S} {0.3}}
foreach x {45.0 100.0 160.0 200.0} {spine vdd $x {A B C D} [list [expr {$y_rail + 1.5}]]}

# ---- resistor places ---------------------------------------------------------
# 29 places from x_res: a dummy, the 27 units of the pattern, a dummy. rb runs from s2
# at its leftmost unit's top to vss, rv from vr at its leftmost unit's top to vss.

# The kit's EXTBlock, grown 0.18 um round each body, must keep 0.31 um apart (EXTB.b).
set gap_res 0.7
set pitch_res [expr {$W(rb_unit) + $gap_res}]
set res_places {}
set rb_x {}
set rv_x {}
set k 0
foreach kind [concat d [resistor_pattern] d] {
    set x [expr {$x_res + $W(rb_unit) / 2.0 + $k * $pitch_res}]
    lappend res_places $kind $x
    if {$kind eq "b"} {lappend rb_x $x}
    if {$kind eq "v"} {lappend rv_x $x}
    incr k
}
set x_res_end [expr {$x_res + 29 * $pitch_res - $gap_res}]

# the terminals' tracks in N2 run on over the master to them
set reach_more(N2) [list s2 [lindex $rb_x 0] vr [lindex $rv_x 0]]

# ---- metal of the strips -----------------------------------------------------

foreach name {A B C D N1 N2 N3 S} {
    if {![info exists risers($name)]} {set risers($name) {}}
    set S($name) [strip_wire $S($name) $tracks($name) $buses($name) $risers($name) [reach_of $name]]
}
draw_spines

# ---- resistor strings --------------------------------------------------------
# The dummies and both vss ends sit on Metal3 lines along the heads above and below.

set nb 0
set nv 0
foreach {kind x} $res_places {
    switch $kind {
        d {
            set level [res_unit xrd$x $x $y_rc $L(rb_unit)]
            foreach side {1 -1} {cut via2 $x [expr {$y_rc + $side * $level}]}
        }
        b {set level_b [res_unit xrb[incr nb] $x $y_rc $L(rb_unit)]}
        v {set level_v [res_unit xrv[incr nv] $x $y_rc $L(rv_unit)]}
    }
}
set end_b [res_string $rb_x $y_rc $level_b]
set end_v [res_string $rv_x $y_rc $level_v]
foreach side {1 -1} {
    hwire m3 [expr {$x_res + 1.0}] [expr {$x_res_end - 1.0}] [expr {$y_rc + $side * $level_b}] 0.15
}
cut via2 [lindex $rb_x end] [expr {$y_rc + $end_b * $level_b}]
set yv [expr {$y_rc + $end_v * $level_v}]
set yl [expr {$y_rc + $end_v * $level_b}]
cut via2 [lindex $rv_x end] $yv
vwire m3 [lindex $rv_x end] [expr {min($yv, $yl) - 0.15}] [expr {max($yv, $yl) + 0.15}] 0.15

# terminals down to their tracks in N2
foreach x [list [lindex $rb_x 0] [lindex $rv_x 0]] net {s2 vr} level [list $level_b $level_v] {
    set ty [dict get $tracks(N2) $net]
    vwire m2 $x [expr {$ty - 0.15}] [expr {$y_rc + $level}] 0.15
    cut via2 $x $ty
}

# vss: both lines to the rail at the dummies
foreach x [list [expr {$x_res + $W(rb_unit) / 2.0}] [expr {$x_res_end - $W(rb_unit) / 2.0}]] {
    foreach y [list [expr {$y_rc + $level_b}] [expr {$y_rc - $level_b}] 0.3] {cut via3 $x $y}
    vwire m4 $x 0.15 [expr {$y_rc + $level_b + 0.15}] 0.15
}

# ---- ties --------------------------------------------------------------------
# An n-tap above every PMOS row and a substrate tie above every NMOS row, each dropped
# on M2 to the row's own rail track at its rail's contacts.

proc tie_row {name kind rail gap} {
    global S
    set s $S($name)
    set ty [dict get $s tracks $rail]
    set y [expr {$ty + $gap}]
    set xs {}
    foreach c [dict get $s cols] {
        if {[lindex $c 1] eq $rail && [string index [lindex $c 2] 0] eq "t"} {lappend xs [lindex $c 0]}
    }
    tie $kind [dict get $s x1] [dict get $s x2] $y $xs $ty
}
foreach name {A B C D} {tie_row $name n vdd 0.8}
foreach name {N1 N2 N3 S} {tie_row $name p vss 0.8}

set width [expr {[dict get $S(C) x2] + 0.9}]
rect nwell [expr {$x0 - 0.4}] [expr {$y_d - 2.31}] [expr {[dict get $S(C) x2] + 0.31}] [expr {[dict get $S(A) tracks vdd] + 1.34}]

# ---- rails -------------------------------------------------------------------

# The tie keeps its pSD, which the GDS grows by 0.03 um, inside the cell.
rect psd 0.1 0.05 [expr {$width - 0.1}] 0.4
rect psc 0.4 0.12 [expr {$width - 0.4}] 0.28
foreach layer {m1 m2 m3} {rect $layer 0 0 $width 0.6}
rect via1 0.3 0.35 [expr {$width - 0.3}] 0.55
rect via2 0.3 0.35 [expr {$width - 0.3}] 0.55
rect m7 0 $y_rail $width [expr {$y_rail + 3.0}]
foreach sp $spines {
    lassign $sp net x
    if {$net eq "vdd"} {stack 4 7 $x [expr {$y_rail + 1.5}]}
    if {$net eq "vss"} {cut via3 $x 0.3}
}

# ---- pins --------------------------------------------------------------------

set index 0
foreach {net y} $in_y {
    set x $spine_x($net)
    rect m4 0 [expr {$y - 0.15}] 1.35 [expr {$y + 0.15}]
    via via4 1.2 $y
    hwire m5 1.0 [expr {$x + 0.2}] $y 0.15
    via via4 $x $y
    label_port $net m4 0.1 $y [incr index]
}
set j 0
foreach {out row} $outputs py $pin_y {
    set x [expr {1.0 + 0.7 * $j}]
    set ty [dict get $tracks($row) ib_$out]
    hwire m3 [expr {$x - 0.15}] [col_x $S($row) ib_$out] $ty 0.15
    via via3 $x $ty
    via via4 $x $ty
    if {abs($ty - $py) > 0.01} {
        vwire m5 $x $py $ty 0.15
        via via4 $x $py
    }
    rect m4 0 [expr {$py - 0.15}] [expr {$x + 0.15}] [expr {$py + 0.15}]
    label_port ib_$out m4 0.1 $py [incr index]
    incr j
}
label_port vdd m7 1.5 [expr {$y_rail + 1.5}] [incr index]
label_port vss m3 1.5 0.3 [incr index]

layout_end bias_tree
