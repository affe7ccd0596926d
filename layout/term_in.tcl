# ==============================================================================
# term_in.tcl  input termination and first stage in Magic
# ==============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/term_in.tcl
# Writes build/layout/term_in/ (Magic cells) and build/layout/term_in.gds.

# sizes of cells/term_in.spice, in um
set wp      100.0   ;# input pair, each device
set ngp     20      ;# fingers a device, ten two-finger units
set rl      1.92    ;# loads, w = 4
set wterm   10.0    ;# termination, 50 ohm
set lterm   1.65
set ngt     30      ;# tail fingers of 10 um / 0.3 um

# contact coverage of the pair's source stripes, in percent
set pair_cov 60

# vdd rail level with gain_chain's (10.92 to 13.92), so that the rails abut
set yvdd 10.92

source layout/draw.tcl
source layout/rows.tcl

# ---- tail row ------------------------------------------------------------------

# Blocks of a row: {T n} n tail fingers from a vss stripe, {R n} its mirror image,
# {I 1} the reference island (dummy, xmd, dummy, its drain on the left); each T and R
# block ends in dummies.
proc block_fingers {block} {
    lassign $block kind n
    return [expr {$kind eq "I" ? 3 : $n + 2}]
}

# left and right extent of a row about its island
proc row_extent {blocks} {
    set p [pitch 0.3]
    set x 0.0
    foreach block $blocks {
        set nf [block_fingers $block]
        if {[lindex $block 0] eq "I"} {set anchor [expr {$x + $nf * $p / 2.0}]}
        set x [expr {$x + $nf * $p + 1.02}]
    }
    set span [expr {$x - 1.02}]
    return [list [expr {$anchor + 0.2}] [expr {$span - $anchor + 0.2}]]
}

proc block_nets {block} {
    lassign $block kind n
    if {$kind eq "I"} {
        return [list {ib ib vss vss} {dummy ib dummy}]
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

# One row centred on its island at (xc, yc): vss stripes to a Metal3 plate over the lower
# half, tail stripes to Metal3 over the upper half under a Metal4 bar that runs right to
# xtail, gates to the ib bus on Metal2 above. The island's drain goes up to the ib bus.
proc tail_row {name xc yc blocks xtail} {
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
            set d1 [diff_x $bx 0.3 $nf 1]
            set island [expr {($d0 + $d1) / 2.0}]
            rect m3 [expr {$d0 - 0.2}] [lindex $upper 0] [expr {$d1 + 0.2}] [lindex $upper 1]
            vwire m3 $island [lindex $upper 1] [expr {$yc + 5.89}] 0.2
        } else {
            rect m3 [expr {$d0 - 0.2}] [lindex $upper 0] [expr {$dn + 0.2}] [lindex $upper 1]
            rect via3 [expr {$d0 + 0.1}] [expr {[lindex $upper 0] + 0.3}] [expr {$dn - 0.1}] [expr {[lindex $upper 1] - 0.3}]
        }
        set x [expr {$x + $nf * $p + 1.02}]
    }
    set x1 [expr {$xc - $left}]
    set x2 [expr {$xc + $right}]
    rect m3 $x1 [lindex $lower 0] $x2 [lindex $lower 1]
    rect m4 $x1 [lindex $upper 0] $xtail [lindex $upper 1]
    foreach fx $gates {
        gate_up $fx $yc 5.0 1 5.69
        gate_pad $fx $yc 5.0 -1
    }
    set yb [expr {$yc + 5.69}]
    hwire m2 [expr {[lindex $gates 0] - 0.3}] [expr {[lindex $gates end] + 0.3}] $yb 0.2
    return [dict create x1 $x1 x2 $x2 island $island]
}

# ---- input pair ----------------------------------------------------------------
# Units of two fingers around a shared drain, xm1 (A: gate inp, drain outn) and xm2
# (B: gate inn, drain outp), with a dummy at each end. A gates are contacted at the top
# and B gates at the bottom. Ten units a device, so the row is a mirror image and both
# centroids lie at its middle.

# ---- the block -----------------------------------------------------------------
# Origin: x = 0 at the left edge, y = 0 on the signal axis; the p side lies above the
# axis and the n side below it, routed alike. From the left: the termination pair with
# its vdd ends facing on the axis, the drop to the gate buses, the pair with the loads
# over its right end, and the tail column. The tail row lies below the n load, its right
# end at the tail column and its island under the pair.

if {$ngp % 4} {
    error "ngp = $ngp must be a multiple of 4 (an even count of two-finger units a device)"
}

layout_begin term_in
load term_in -silent
edit

set fw [expr {$wp / $ngp}]
set ytop [expr {$fw / 2.0 + 0.14}]
set yh [expr {$fw / 2.0 + 0.29}]
set y2 [expr {$fw / 2.0 + 0.9}]
set ypin 2.64
set yl [expr {$y2 + 2.3}]
set tie_n [expr {-($yl + 2.98)}]
set yrow [expr {$tie_n - 6.4}]
set rail [expr {$yrow - 6.4}]
set bottom [expr {$rail - 0.4}]

# ---- columns along x ----
set xterm [expr {0.4 + $wterm / 2.0 + 0.2}]
set xdrop [expr {$xterm + $wterm / 2.0 + 1.0}]
set x0 [expr {$xdrop + 0.6}]
set nst [expr {2 * $ngp + 2}]
set xlast [expr {$x0 + $nst * 0.51}]
set wt 1.6
set xtail [expr {$xlast + 0.4 + $wt / 2.0}]
set width [expr {$xtail + $wt / 2.0 + 0.6}]
set xvdd 1.5
set xvss 1.5

# ---- termination: input ends on the pins' line, vdd ends facing on the axis ----
# Each input end is centred 0.05 um off the pins' line, away from the axis, so that the
# two resistors' EXTBlock stand 0.38 um apart (EXTB.b).
set yterm [expr {$ypin + 0.05 - 1.065}]
foreach side {1 -1} inst {xtp xtn} {
    device rppd $inst $xterm [expr {$side * $yterm}] 0 [list w $wterm l $lterm bar 0 guard 0 doports 0]
    set xa [expr {$xterm - $wterm / 2.0 + 0.3}]
    set xb [expr {$xterm + $wterm / 2.0 - 0.3}]
    hwire via2 $xa $xb [expr {$side * ($ypin + 0.05)}] 0.1
}
# vdd ends joined, up to the rail on Metal5
rect m2 [expr {$xterm - $wterm / 2.0 + 0.07}] [expr {-($yterm - 0.88)}] \
    [expr {$xterm + $wterm / 2.0 - 0.07}] [expr {$yterm - 0.88}]
stack 2 5 $xvdd 0
vwire m5 $xvdd -0.3 [expr {$yvdd + 1.5}] 0.3
stack 5 7 $xvdd [expr {$yvdd + 1.5}]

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

# tail: every source stripe up to a Metal4 bus on the axis, wide for 3 mA
set sources {}
for {set j 1} {$j < $nst} {incr j 2} {lappend sources [expr {$x0 + $j * 0.51}]}
lappend sources $x0 $xlast
foreach xs $sources {
    cut via1 $xs 0
    cut via2 $xs 0
    via via3 $xs 0 0.2 1.2
}
hwire m2 [expr {$x0 - 0.15}] [expr {$xlast + 0.15}] 0 0.3
hwire m3 [expr {$x0 - 0.15}] [expr {$xlast + 0.15}] 0 0.65
hwire m4 [expr {$x0 - 0.2}] [expr {$xtail + $wt / 2.0}] 0 [expr {$wt / 2.0}]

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

# outputs: down to the pins' line at the right edge
foreach side {1 -1} {
    vwire m3 [expr {$width - 0.2}] [expr {$side * ($ypin - 0.2)}] [expr {$side * ($y2 + 0.2)}] 0.2
}

# gate buses: p on Metal1 over the A contacts and fed on Metal2 past the dummy's
# contact, n on Metal1 the whole way
set firstA [tcl::mathfunc::min {*}$heads(A)]
set lastA [tcl::mathfunc::max {*}$heads(A)]
rect m1 [expr {$firstA - 0.13}] $ytop [expr {$lastA + 0.13}] [expr {$ytop + 0.3}]
cut via1 $firstA $yh
hwire m2 [expr {$xdrop - 0.15}] [expr {$firstA + 0.15}] $yh 0.15
rect m1 [expr {$xdrop - 0.15}] [expr {-$ytop - 0.3}] [expr {$xlast + 0.15}] [expr {-$ytop}]

# ---- inputs: over the termination's input ends to the drop ----
foreach side {1 -1} {
    hwire m3 0 [expr {$xdrop + 0.2}] [expr {$side * $ypin}] 0.2
    vwire m2 $xdrop [expr {$side * ($ypin - 0.2)}] [expr {$side * ($yh + 0.15)}] 0.15
    cut via2 $xdrop [expr {$side * $ypin}]
}
cut via1 $xdrop [expr {-$yh}]

# ---- loads: over the pair's right end, current along x ----
# The near end stands on the strap at the last outp drain, on both sides.
set length [expr {$rl + 0.86}]
set xnear [lindex [lsort -real $drains(B)] end]
set xl [expr {$xnear + 0.19 - $length / 2.0}]
set xfar [expr {$xnear + 0.19 - $length + 0.19}]
foreach side {1 -1} inst {xrp xrn} {
    device rppd $inst $xl [expr {$side * $yl}] 90 [list w 4 l $rl bar 0 guard 0 doports 0]
    rect m2 [expr {$xnear - 0.185}] [expr {$side * ($y2 - 0.15)}] [expr {$xnear + 0.185}] [expr {$side * ($yl - 1.8)}]
    if {$side < 0} {cut via2 $xnear [expr {$side * $y2}]}

    # coil port: the far end up to a TopMetal2 pad
    stack 2 7 $xfar [expr {$side * $yl}] 0.2 0.62
}

# ---- tail row ----
set blocks [list [list T [expr {$ngt / 2}]] {I 1} [list R [expr {$ngt - $ngt / 2}]]]
lassign [row_extent $blocks] left right
set xrow [expr {$xtail + $wt / 2.0 + 0.1 - $right}]
set row [tail_row term_in_tail $xrow $yrow $blocks [expr {$xtail + $wt / 2.0}]]
set x1 [dict get $row x1]
set x2 [dict get $row x2]
if {$x2 < $xtail + $wt / 2.0} {
    error "tail row ends at $x2, left of the tail column at $xtail"
}

# tail column from the axis down to the row's Metal4 bar
vwire m4 $xtail 0 [expr {$yrow + 4.7}] [expr {$wt / 2.0}]

# vss: the lower plate down into the rail
rect m3 $x1 $rail $x2 [expr {$yrow - 0.4}]

# ib: from the island's riser on the ib bus, down on Metal5 to the bottom edge
set xib [dict get $row island]
set yib [expr {$yrow + 5.69}]
stack 2 5 $xib $yib
vwire m5 $xib $bottom [expr {$yib + 0.2}] 0.3

# ---- substrate ties, vss rail and vdd rail ----
# The ties' diffusion stops 0.03 um inside the cell, where its pSD ends.
foreach y [list $tie_n $rail] {
    rect psd 0.03 [expr {$y - 0.37}] [expr {$width - 0.03}] [expr {$y + 0.37}]
    rect psc 0.3 [expr {$y - 0.2}] [expr {$width - 0.3}] [expr {$y + 0.2}]
    rect m1 0 [expr {$y - 0.28}] $width [expr {$y + 0.28}]
}
stack 1 3 $xvss $tie_n
vwire m3 $xvss $rail [expr {$tie_n + 0.28}] 0.5
rect m2 0 $bottom $width [expr {$rail + 0.4}]
rect via1 0.3 [expr {$rail - 0.1}] [expr {$width - 0.3}] [expr {$rail + 0.1}]
rect m3 0 $bottom $width [expr {$rail + 0.4}]
rect via2 0.3 [expr {$rail - 0.2}] [expr {$width - 0.3}] [expr {$rail + 0.2}]
rect m7 0 $yvdd $width [expr {$yvdd + 3.0}]

# ---- ports in the order of the .subckt line ----
set index 0
label_port inp m3 0.1 $ypin [incr index]
label_port inn m3 0.1 [expr {-$ypin}] [incr index]
label_port outp m3 [expr {$width - 0.1}] $ypin [incr index]
label_port outn m3 [expr {$width - 0.1}] [expr {-$ypin}] [incr index]
label_port lp m7 $xfar $yl [incr index]
label_port ln m7 $xfar [expr {-$yl}] [incr index]
label_port ib m5 $xib [expr {$bottom + 0.1}] [incr index]
label_port vdd m7 1.5 [expr {$yvdd + 1.5}] [incr index]
label_port vss m3 1.5 $rail [incr index]

layout_end term_in
