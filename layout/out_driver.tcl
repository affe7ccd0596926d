# ==============================================================================
# out_driver.tcl  back-terminated CML output driver in Magic
# ==============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/out_driver.tcl
# Writes build/layout/out_driver/ (Magic cells) and build/layout/out_driver.gds.

# sizes of cells/out_driver.spice, in um
set wp      80.0    ;# switching pair, each device
set ngp     16      ;# fingers a device, eight two-finger units
set wterm   10.0    ;# back-termination, 50 ohm
set lterm   1.65
set ngt     90      ;# tail fingers of 10 um / 0.3 um
set wr      1.25    ;# replica pair, l = 0.13

# contact coverage of the pair's source stripes, in percent
set pair_cov 50

# vdd rail level with gain_chain's (10.92 to 13.92), so that the rails abut
set yvdd 10.92

# Current widths for 9 mA, at the kit's 2 mA/um (Metal2 to Metal5) and 0.4 mA a cut
# (Via1 to Via4): drain straps 2.4 um (4.5 mA a side on average, 6.75 mA at full
# switch into the 100 ohm load), tail bus 2.4 um and tail column 2.6 um, each on Metal4
# and on Metal5, vss column 3.2 um, vss rail 3.0 um on Metal2 and on Metal3.
set strap_h 2.4
set wt      2.6
set wvss    3.2
set rail_h  3.0

source layout/draw.tcl
source layout/rows.tcl

# ---- tail rows -----------------------------------------------------------------

# Blocks of a row: {T n} n tail fingers from a vss stripe, {R n} its mirror image,
# {I 1} the reference island (dummy, xmd, dummy, its drain rs on the left), {G w} an
# empty gap of w um; each T and R block ends in dummies.
proc block_width {block} {
    lassign $block kind n
    switch $kind {
        G {return $n}
        I {return [expr {3 * [pitch 0.3]}]}
        default {return [expr {($n + 2) * [pitch 0.3]}]}
    }
}

# left and right extent of a row about its island, or about its middle
proc row_extent {blocks} {
    set x 0.0
    set anchor {}
    foreach block $blocks {
        set bw [block_width $block]
        if {[lindex $block 0] eq "I"} {set anchor [expr {$x + $bw / 2.0}]}
        set x [expr {$x + $bw + 1.02}]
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

# One row centred on (xc, yc): vss stripes to a Metal3 plate over the lower half, which
# runs left to xcol, tail stripes to Metal3 over the upper half under a Metal4 bar that
# runs left to xcol, gates to the ib bus on Metal2 above, which runs right to xib. A gap
# block leaves the lower plate only a strip along its bottom edge.
proc tail_row {name xc yc blocks xcol xib} {
    set p [pitch 0.3]
    lassign [row_extent $blocks] left right
    set x [expr {$xc - $left + 0.2}]
    set lower [list [expr {$yc - 4.7}] [expr {$yc - 0.4}]]
    set upper [list [expr {$yc + 0.4}] [expr {$yc + 4.7}]]
    set gates {}
    set island {}
    set k 0
    set plate_from $xcol
    foreach block $blocks {
        set bw [block_width $block]
        if {[lindex $block 0] eq "G"} {
            rect m3 $plate_from [lindex $lower 0] [expr {$x - 0.82}] [lindex $lower 1]
            rect m3 [expr {$x - 0.82}] [lindex $lower 0] [expr {$x + $bw + 0.82}] [expr {[lindex $lower 0] + 0.8}]
            set plate_from [expr {$x + $bw + 0.82}]
            set x [expr {$x + $bw + 1.02}]
            continue
        }
        set nf [expr {int(round($bw / $p))}]
        set bx [expr {$x + $bw / 2.0}]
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
            set island [list $d0 [diff_x $bx 0.3 $nf 1] $dn]
        } else {
            rect m3 [expr {$d0 - 0.2}] [lindex $upper 0] [expr {$dn + 0.2}] [lindex $upper 1]
            rect via3 [expr {$d0 + 0.1}] [expr {[lindex $upper 0] + 0.3}] [expr {$dn - 0.1}] [expr {[lindex $upper 1] - 0.3}]
        }
        set x [expr {$x + $bw + 1.02}]
    }
    set x1 [expr {$xc - $left}]
    set x2 [expr {$xc + $right}]
    rect m3 $plate_from [lindex $lower 0] $x2 [lindex $lower 1]
    rect m4 $xcol [lindex $upper 0] $x2 [lindex $upper 1]
    foreach fx $gates {
        gate_up $fx $yc 5.0 1 5.69
        gate_pad $fx $yc 5.0 -1
    }
    hwire m2 [expr {[lindex $gates 0] - 0.3}] [expr {$xib + 0.2}] [expr {$yc + 5.69}] 0.2
    stack 2 5 $xib [expr {$yc + 5.69}]
    return [dict create x1 $x1 x2 $x2 island $island]
}

# ---- switching pair ------------------------------------------------------------
# Units of two fingers around a shared drain, xm1 (A: gate inp, drain outn) and xm2
# (B: gate inn, drain outp), with a dummy at each end. A gates are contacted at the top
# and B gates at the bottom. Eight units a device, so the row is a mirror image and both
# centroids lie at its middle.

# ---- replica pair --------------------------------------------------------------
# xr1 (gate inp) and xr2 (gate inn) on one diffusion with fingers along y, centred on
# (xr + 0.51, yr): ib, inp, rs, inn, ib. Both gates are contacted below and led on Metal1
# to the feeds at xleft (inp) and xright (inn) at height ys; rs leaves on Metal2 from the
# middle stripe, the ib stripes join on Metal1 above and leave on Metal2 at xr + 1.5.
proc replica {xr yr w ys xleft xright} {
    set h [expr {$w / 2.0}]
    rect ndiff [expr {$xr - 0.15}] [expr {$yr - $h}] [expr {$xr + 1.17}] [expr {$yr + $h}]
    foreach xg [list [expr {$xr + 0.255}] [expr {$xr + 0.765}]] xf [list $xleft $xright] {
        rect nmos [expr {$xg - 0.065}] [expr {$yr - $h}] [expr {$xg + 0.065}] [expr {$yr + $h}]
        rect poly [expr {$xg - 0.065}] [expr {$yr + $h}] [expr {$xg + 0.065}] [expr {$yr + $h + 0.18}]
        rect poly [expr {$xg - 0.065}] [expr {$yr - $h}] [expr {$xg + 0.065}] [expr {$yr - $h - 0.07}]
        rect poly [expr {$xg - 0.15}] [expr {$yr - $h - 0.07}] [expr {$xg + 0.15}] [expr {$yr - $h - 0.37}]
        rect pc [expr {$xg - 0.08}] [expr {$yr - $h - 0.30}] [expr {$xg + 0.08}] [expr {$yr - $h - 0.14}]
        rect m1 [expr {$xg - 0.13}] [expr {$ys - 0.15}] [expr {$xg + 0.13}] [expr {$yr - $h - 0.14}]
        rect m1 [expr {min($xg, $xf) - 0.15}] [expr {$ys - 0.15}] [expr {max($xg, $xf) + 0.15}] [expr {$ys + 0.15}]
    }
    foreach xs [list $xr [expr {$xr + 0.51}] [expr {$xr + 1.02}]] {
        contact_stripe $xs [expr {$yr - $h + 0.07}] [expr {$yr + $h - 0.07}]
    }
    foreach xs [list $xr [expr {$xr + 1.02}]] {
        rect m1 [expr {$xs - 0.13}] $yr [expr {$xs + 0.13}] [expr {$yr + $h + 0.43}]
    }
    rect m1 [expr {$xr - 0.13}] [expr {$yr + $h + 0.13}] [expr {$xr + 1.65}] [expr {$yr + $h + 0.43}]
    cut via1 [expr {$xr + 1.5}] [expr {$yr + $h + 0.28}]
    cut via1 [expr {$xr + 0.51}] $yr
}

# ---- the block -----------------------------------------------------------------
# Origin: x = 0 at the left edge, y = 0 on the signal axis; the p side lies above the
# axis and the n side below it, routed alike. From the left: the tail and vss columns,
# the drop to the gate buses, the pair, the back-termination pair with a Metal5 vdd
# plate over it, and the outputs. The tail rows lie below, xmd at the middle row's
# centre and the replica pair in a gap of the upper row right above it, fed straight
# down from the gate buses.

if {$ngp % 4} {
    error "ngp = $ngp must be a multiple of 4 (an even count of two-finger units a device)"
}

layout_begin out_driver
load out_driver -silent
edit

set fw [expr {$wp / $ngp}]
set h [expr {$fw / 2.0}]
set ytop [expr {$h + 0.14}]
set yh [expr {$h + 0.29}]
set ypin 2.64
set ys0 [expr {$h + 0.75}]
set ys1 [expr {$ys0 + $strap_h}]
set yo [expr {($ys0 + $ys1) / 2.0}]
set yhead [expr {$ys1 - 0.35}]
set tie_n -8.6
set yrows [list [expr {$tie_n - 6.4}] [expr {$tie_n - 19.2}] [expr {$tie_n - 32.0}]]
set rail [expr {$tie_n - 38.4}]
set bottom [expr {$rail - $rail_h + 0.4}]

# ---- columns along x ----
set xcol 0.4
set xdrop [expr {$xcol + $wt + 1.8}]
set x0 [expr {$xdrop + 0.6}]
set nst [expr {2 * $ngp + 2}]
set xlast [expr {$x0 + $nst * 0.51}]
set xterm [expr {$xlast + 1.0 + $wterm / 2.0 + 0.2}]
set xplate0 [expr {$xterm - $wterm / 2.0 + 0.1}]
set xplate1 [expr {$xterm + $wterm / 2.0 - 0.1}]
set xo [expr {$xplate1 - 1.2}]
set width [expr {$xterm + $wterm / 2.0 + 0.5}]

# ---- switching pair ----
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
pair_row $x0 $xlast $fw $gates $drains(A) $drains(B) $pair_cov 0.85

# dummies: gate to the outer stripe over the top contact
set sc [expr {($fw - 0.14) * $pair_cov / 200.0}]
foreach xouter [list $x0 $xlast] xg [list [expr {$x0 + 0.255}] [expr {$xlast - 0.255}]] {
    rect m1 [expr {$xouter - 0.13}] [expr {$sc - 0.1}] [expr {$xouter + 0.13}] [expr {$ytop + 0.16}]
    rect m1 [expr {min($xouter, $xg) - 0.13}] $ytop [expr {max($xouter, $xg) + 0.13}] [expr {$ytop + 0.16}]
}

# replica feeds: inp from an A unit at the top, inn from a B unit three units to its
# right at the bottom. The feeds run 3 um apart, because 1 um apart they coupled inp to
# inn by 2.8 fF.
set uA [expr {$ngp / 2 + 3}]
if {[string index $pattern $uA] ne "A" || [string index $pattern [expr {$uA + 3}]] ne "B"} {
    error "units $uA and [expr {$uA + 3}] of $pattern are not A and B"
}
set xinp [expr {$x0 + (2 + 2 * $uA) * 0.51}]
set xinn [expr {$xinp + 3.06}]

# tail rows, centred under the feeds
# The lower row holds a third of the fingers and the upper row four fewer, which the
# middle row takes, so that the upper row's gap for the replica leaves rows of like width.
set nlow [expr {int(round(($ngt + 6) / 3.0))}]
set nup [expr {$nlow - 4}]
set nmid [expr {$ngt - $nlow - $nup}]
set xc [expr {($xinp + $xinn) / 2.0}]
set blocks [list \
    [list [list T [expr {$nup / 2}]] {G 2.4} [list R [expr {$nup - $nup / 2}]]] \
    [list [list T [expr {$nmid / 2}]] {I 1} [list R [expr {$nmid - $nmid / 2}]]] \
    [list [list T $nlow]]]
set xib 0
foreach b $blocks {
    set xib [expr {max($xib, $xc + [lindex [row_extent $b] 1] + 0.6)}]
}
set width [expr {max($width, $xib + 0.5)}]

# tail: every source stripe up to the Metal4 bus on the axis, with Metal5 from the
# pair's left part to the tail column
set sources {}
for {set j 1} {$j < $nst} {incr j 2} {lappend sources [expr {$x0 + $j * 0.51}]}
lappend sources $x0 $xlast
foreach xs $sources {
    via via1 $xs 0 0.2 1.0
    via via2 $xs 0 0.2 1.0
    via via3 $xs 0 0.2 1.0
}
hwire m2 [expr {$x0 - 0.15}] [expr {$xlast + 0.15}] 0 0.6
hwire m3 [expr {$x0 - 0.15}] [expr {$xlast + 0.15}] 0 0.65
hwire m4 $xcol [expr {$xlast + 0.2}] 0 1.2
hwire m5 $xcol [expr {$xinp - 0.75}] 0 1.2
rect via4 [expr {$xcol + 0.2}] -1.0 [expr {$xinp - 0.95}] 1.0

# drains: outp (B) up to the p strap, outn (A) down to the n strap, three contacts and
# two via1 and two via2 cuts each
foreach kind {B A} side {1 -1} {
    foreach xd $drains($kind) {
        set ya [expr {$side * ($h - 0.495)}]
        rect via1 [expr {$xd - 0.1}] [expr {$ya - 0.3}] [expr {$xd + 0.1}] [expr {$ya + 0.3}]
        vwire m2 $xd [expr {$side * ($h - 0.87)}] [expr {$side * ($ys0 + 0.75)}] 0.15
        set yv [expr {$side * ($ys0 + 0.35)}]
        rect via2 [expr {$xd - 0.1}] [expr {$yv - 0.3}] [expr {$xd + 0.1}] [expr {$yv + 0.3}]
    }
}
set pstart [expr {[tcl::mathfunc::min {*}$drains(B)] - 0.25}]
set nstart [expr {[tcl::mathfunc::min {*}$drains(A)] - 0.25}]
rect m3 $pstart $ys0 [expr {$xplate1 + 0.1}] $ys1
rect m3 $nstart [expr {-$ys1}] [expr {$xplate1 + 0.1}] [expr {-$ys0}]

# gate buses: p on Metal1 over the A contacts and fed on Metal2 past the dummy's
# contact, n on Metal1 the whole way
set firstA [tcl::mathfunc::min {*}$heads(A)]
set lastA [tcl::mathfunc::max {*}$heads(A)]
rect m1 [expr {$firstA - 0.13}] $ytop [expr {$lastA + 0.13}] [expr {$ytop + 0.3}]
cut via1 $firstA $yh
hwire m2 [expr {$xdrop - 0.15}] [expr {$firstA + 0.15}] $yh 0.15
rect m1 [expr {$xdrop - 0.15}] [expr {-$ytop - 0.3}] [expr {$xlast + 0.15}] [expr {-$ytop}]

# ---- inputs: incoming wires and their drop to the gate buses ----
foreach side {1 -1} {
    hwire m3 0 [expr {$xdrop + 0.2}] [expr {$side * $ypin}] 0.2
    vwire m2 $xdrop [expr {$side * ($ypin - 0.2)}] [expr {$side * ($yh + 0.15)}] 0.15
    cut via2 $xdrop [expr {$side * $ypin}]
}
cut via1 $xdrop [expr {-$yh}]

# ---- back-termination: outp and outn ends on the straps, vdd ends outside ----
set yterm [expr {$yhead + 1.065}]
foreach side {1 -1} inst {xrp xrn} {
    device rppd $inst $xterm [expr {$side * $yterm}] 0 [list w $wterm l $lterm bar 0 guard 0 doports 0]
    set xa [expr {$xterm - $wterm / 2.0 + 0.3}]
    set xb [expr {$xterm + $wterm / 2.0 - 0.3}]
    hwire via2 $xa $xb [expr {$side * $yhead}] 0.1

    # vdd end: a cut row at every level up to the Metal5 plate
    set yv [expr {$side * ($yterm + 1.065)}]
    hwire m3 [expr {$xa - 0.1}] [expr {$xb + 0.1}] $yv 0.2
    hwire m4 [expr {$xa - 0.1}] [expr {$xb + 0.1}] $yv 0.2
    hwire via2 $xa $xb $yv 0.1
    hwire via3 $xa $xb $yv 0.1
    hwire via4 $xa $xb $yv 0.1
}

# vdd: Metal5 over each resistor's vdd half, joined by a trunk across the straps that is
# only as wide as xrn's current needs, to keep the outputs' coupling to vdd low
set yplate [expr {$yterm + 1.065 - 0.2}]
rect m5 $xplate0 $yplate $xplate1 [expr {$yvdd + 2.7}]
rect m5 $xplate0 [expr {-$yterm - 1.265 - 0.7}] $xplate1 [expr {-$yplate}]
rect m5 $xplate0 [expr {-$yplate}] [expr {$xplate0 + $wt}] $yplate
via via5 $xterm [expr {$yvdd + 1.5}] [expr {$xplate1 - $xplate0 - 0.2}] 1.6
via via6 $xterm [expr {$yvdd + 1.5}] [expr {$xplate1 - $xplate0 - 0.2}] 1.9

# ---- outputs: the straps up to Metal5 over the resistors' right end, on to the edge ----
# 2.4 um of Metal5 and 16 cuts a level carry 4.8 mA, the most that a 50 ohm load to vdd
# draws from a pin.
foreach side {1 -1} {
    set y [expr {$side * $yo}]
    via via3 $xo $y 2.0 2.0
    via via4 $xo $y 2.0 2.0
    hwire m5 [expr {$xo - 0.85}] $width $y 1.2
}

# ---- tail rows ----
set rows {}
foreach yc $yrows b $blocks {
    set r [tail_row out_driver_tail[llength $rows] $xc $yc $b $xcol $xib]
    if {[dict get $r x1] < $xcol + max($wt, $wvss) + 0.3} {
        error "tail row at $yc starts at [dict get $r x1], over the columns"
    }
    lappend rows $r
}

# the replica pair in the upper row's gap, right above xmd, its feeds straight down from
# the gate buses
set yup [lindex $yrows 0]
set ymid [lindex $yrows 1]
set yr [expr {$yup - 1.6}]
set yfeed [expr {$yup - 3.4}]
set xr [expr {$xc - 0.51}]
replica $xr $yr $wr $yfeed $xinp $xinn
stack 1 5 $xinp $yh
stack 1 5 $xinn [expr {-$yh}]
stack 1 5 $xinp $yfeed
stack 1 5 $xinn $yfeed
vwire m5 $xinp $yfeed $yh 0.15
vwire m5 $xinn $yfeed [expr {-$yh}] 0.15

# rs: the replica's middle stripe down to the island's drain plate, on Metal2 past the
# gap's vss strip and on Metal3 past the middle row's ib bus
lassign [dict get [lindex $rows 1] island] d0 d1 d3
vwire m2 $xc [expr {$ymid + 6.15}] [expr {$yr + 0.15}] 0.15
via via2 $xc [expr {$ymid + 6.35}]
vwire m3 $xc [expr {$ymid + 4.5}] [expr {$ymid + 6.55}] 0.2
rect m3 [expr {$d0 - 0.2}] [expr {$ymid + 0.4}] [expr {$xc + 0.2}] [expr {$ymid + 4.7}]

# ib: the replica's drains up to the upper row's ib bus
vwire m2 [expr {$xr + 1.5}] [expr {$yr + $wr / 2.0 + 0.13}] [expr {$yup + 5.89}] 0.15

# ---- columns: tail on Metal4 and Metal5, vss on Metal3 ----
set ylow [lindex $yrows 2]
set xcm [expr {$xcol + $wt / 2.0}]
vwire m4 $xcm [expr {$ylow + 0.4}] 1.2 [expr {$wt / 2.0}]
vwire m5 $xcm [expr {$ylow + 0.4}] 1.2 [expr {$wt / 2.0}]
foreach yc $yrows {
    rect via4 [expr {$xcol + 0.2}] [expr {$yc + 0.6}] [expr {$xcol + $wt - 0.2}] [expr {$yc + 4.5}]
}
rect via4 [expr {$xcol + 0.2}] -1.0 [expr {$xcol + $wt - 0.2}] 1.0
vwire m3 [expr {$xcol + $wvss / 2.0}] $rail [expr {$tie_n + 0.28}] [expr {$wvss / 2.0}]

# vss: the lower row's plate down into the rail
rect m3 $xcol [expr {$rail - 0.4}] [dict get [lindex $rows 2] x2] [expr {$ylow - 0.4}]

# ib: on Metal5 from the upper row's bus down to the bottom edge
vwire m5 $xib $bottom [expr {[lindex $yrows 0] + 5.89}] 0.3

# ---- substrate ties, vss rail and vdd rail ----
# The ties' diffusion stops 0.03 um inside the cell, where its pSD ends.
foreach y [list $tie_n [expr {$tie_n - 12.8}] [expr {$tie_n - 25.6}] $rail] {
    rect psd 0.03 [expr {$y - 0.37}] [expr {$width - 0.03}] [expr {$y + 0.37}]
    rect psc 0.3 [expr {$y - 0.2}] [expr {$width - 0.3}] [expr {$y + 0.2}]
    rect m1 0 [expr {$y - 0.28}] $width [expr {$y + 0.28}]
    stack 1 3 $xcm $y
}
rect m2 0 $bottom $width [expr {$rail + 0.4}]
rect m3 0 $bottom $width [expr {$rail + 0.4}]
rect via1 0.3 [expr {$rail - 0.1}] [expr {$width - 0.3}] [expr {$rail + 0.1}]
rect via2 0.3 [expr {$bottom + 0.3}] [expr {$width - 0.3}] [expr {$rail + 0.2}]
rect m7 0 $yvdd $width [expr {$yvdd + 3.0}]

# ---- ports in the order of the .subckt line ----
set index 0
label_port inp m3 0.1 $ypin [incr index]
label_port inn m3 0.1 [expr {-$ypin}] [incr index]
label_port outp m5 [expr {$width - 0.1}] $yo [incr index]
label_port outn m5 [expr {$width - 0.1}] [expr {-$yo}] [incr index]
label_port ib m5 $xib [expr {$bottom + 0.1}] [incr index]
label_port vdd m7 1.5 [expr {$yvdd + 1.5}] [incr index]
label_port vss m3 1.5 $rail [incr index]

layout_end out_driver
