# ==============================================================================
# offset_loop.tcl  offset-loop filter and feedback pair in Magic
# ==============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/offset_loop.tcl
# Writes build/layout/offset_loop/ (Magic cells) and build/layout/offset_loop.gds.

# sizes (um), those of cells/offset_loop.spice
set segments {242.67 242.67 242.66}   ;# rhigh segments of a body, 728 in all, in 0.01 steps to centre on the grid
set res_w    0.5
set cap_side 28.85                    ;# cap_cmim unit, four a half
set cap_order {A B B A A B B A}       ;# top plate on fp (A) or fn (B)
set cap_gap  0.7                      ;# between plates, 0.1 over M5.f
set pair_w   3.0                      ;# feedback pair finger, four a device
set pair_l   0.2
set tail_w   10.0                     ;# tail and reference finger
set tail_l   0.3

# rows along y
set rail_y   0.4                      ;# vss rail, 0.8 tall
set cap_y0   1.2                      ;# bottom edge of the cap plates (Metal5)
set row_step 1.17                     ;# rhigh rows: 0.31 between their EXTBlock (0.18 around each body)
set res_y5   34.7                     ;# lowest rhigh row, on the pair's fn bar
set tail_y   26.5                     ;# tail row centre
set tie_y    33.3                     ;# substrate tie between tail and pair

# columns along x
set tail_x0  1.7                      ;# left edge of the tail row
set vss_x    0.7                      ;# Metal3 column from the rail to the tie
set cap_x0   12.5                     ;# left edge of the first cap plate
set res_x0   13.9                     ;# left end of the rhigh bodies

source layout/draw.tcl

# ---- helpers -------------------------------------------------------------------

proc nmos {name x y w l nf {more {}}} {
    device sg13_lv_nmos $name $x $y 0 [list w $w l $l nf $nf guard 0 \
        conn_gates 0 gate_ring 0 viagate 0 doports 0 {*}$more]
}

# A generated row of nf fingers centred on xc has its diffusion stripe k at
# xc + (k - nf/2) (l + 0.38) and gate j halfway between stripes j and j + 1. Each gate
# carries a contact pad at both ends, h + 0.14 to h + 0.30 from the row's centre line.
proc stripe_x {xc l nf k} {return [expr {$xc + ($k - $nf / 2.0) * ($l + 0.38)}]}
proc gate_x {xc l nf j} {return [expr {$xc + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}]}

# gate pad up (side 1) or down (side -1) to a via1 at yc + side dy
proc gate_via {gx yc h side dy} {
    rect m1 [expr {$gx - 0.13}] [expr {$yc + $side * ($h + 0.14)}] [expr {$gx + 0.13}] [expr {$yc + $side * $dy}]
    via via1 $gx [expr {$yc + $side * $dy}]
}

# a pad that stays unconnected, grown to the Metal1 minimum area
proc gate_stub {gx yc h side} {
    rect m1 [expr {$gx - 0.13}] [expr {$yc + $side * ($h + 0.14)}] [expr {$gx + 0.13}] [expr {$yc + $side * ($h + 0.50)}]
}

# dummy gate at gx tied to the diffusion stripe at sx, at both pads
proc dummy_gate {sx gx yc h} {
    foreach side {1 -1} {
        rect m1 [expr {$sx - 0.15}] [expr {$yc + $side * $h * 0.5}] [expr {$sx + 0.15}] [expr {$yc + $side * ($h + 0.30)}]
        rect m1 [expr {min($sx, $gx) - 0.15}] [expr {$yc + $side * ($h + 0.14)}] \
            [expr {max($sx, $gx) + 0.15}] [expr {$yc + $side * ($h + 0.30)}]
    }
}

# substrate tie along x, 0.8 tall, contacted over its length
proc tie {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect psc [expr {$x1 + 0.3}] [expr {$y - 0.2}] [expr {$x2 - 0.3}] [expr {$y + 0.2}]
    rect m1 $x1 [expr {$y - 0.28}] $x2 [expr {$y + 0.28}]
}

layout_begin offset_loop
load offset_loop -silent
edit

# ---- derived positions ---------------------------------------------------------

set length [tcl::mathfunc::max {*}$segments]
set res_x1 [expr {$res_x0 + $length}]
set head 0.28                         ;# body end to the centre of its contact head
set rows {}
for {set r 5} {$r >= 0} {incr r -1} {lappend rows [expr {$res_y5 + $r * $row_step}]}
lassign $rows y_r0 y_r1 y_r2 y_r3 y_r4 y_r5
set top_y [expr {$y_r0 + 1.0}]         ;# top edge, where the Metal3 pins end

set plate [expr {$cap_side + 1.2}]
set cap_pitch [expr {$plate + $cap_gap}]
set cap_y1 [expr {$cap_y0 + $plate}]
set bus_fp [expr {$cap_y1 + 1.0}]
set bus_fn [expr {$cap_y1 + 2.0}]

set tail_gap 1.0
set island_t [expr {4 * ($tail_l + 0.38) + 0.3}]
set island_r [expr {3 * ($tail_l + 0.38) + 0.3}]
set x_tail_a [expr {$tail_x0 + $island_t / 2.0}]
set x_ref [expr {$tail_x0 + $island_t + $tail_gap + $island_r / 2.0}]
set x_tail_b [expr {$tail_x0 + $island_t + 2 * $tail_gap + $island_r + $island_t / 2.0}]
set tail_x1 [expr {$x_tail_b + $island_t / 2.0}]

set pair_x $x_ref
set pair_h [expr {$pair_w / 2.0}]
set pair_y [expr {$y_r5 + $pair_h + 0.29}]

set x_fp [expr {$res_x0 - 3.0}]
set x_fn [expr {$res_x0 - 2.3}]
set x_pl [expr {$res_x0 - 1.6}]
set x_nl [expr {$res_x0 - 0.9}]
set x_pr [expr {$res_x1 + 0.9}]
set x_nr [expr {$res_x1 + 1.6}]
set width [expr {$x_nr + 0.8}]

# ---- filter bodies ---------------------------------------------------------------
# Three segments a body in six rows, p and n alternating from the top: r0 p1, r1 n1,
# r2 p2, r3 n2, r4 p3, r5 n3. The bodies start at the right (sip, sin), turn at each
# end and finish at the left next to the pair (fp, fn). Every row starts at res_x0.

set k 0
foreach leg {p n p n p n} y $rows {
    set l [lindex $segments [expr {$k / 2}]]
    device rhigh xrf${leg}_[incr k] [expr {$res_x0 + $l / 2.0}] $y 90 \
        [list w $res_w l $l bar 0 guard 0 doports 0]
}

# joins
# Metal2 stubs lead out of the heads to Metal3 columns. p turns on the outer column at
# the left and on the inner one at the right, n the other way round, so both legs carry
# equal stubs.
proc head_stub {x_head x_col y} {
    hwire m2 [expr {min($x_head, $x_col) - 0.2}] [expr {max($x_head, $x_col) + 0.2}] $y 0.15
    via via2 $x_col $y
}
proc column {x ya yb} {vwire m3 $x [expr {min($ya, $yb) - 0.2}] [expr {max($ya, $yb) + 0.2}] 0.15}

set left [expr {$res_x0 - $head}]
set right_long [expr {$res_x0 + [lindex $segments 0] + $head}]
set right_short [expr {$res_x0 + [lindex $segments 2] + $head}]
foreach {x_col x_head ya yb} [list \
    $x_pl $left $y_r0 $y_r2  $x_nl $left $y_r1 $y_r3 \
    $x_pr $right_long $y_r2 {}  $x_pr $right_short $y_r4 {} \
    $x_nr $right_long $y_r3 {}  $x_nr $right_short $y_r5 {}] {
    head_stub $x_head $x_col $ya
    if {$yb ne ""} {
        head_stub $x_head $x_col $yb
        column $x_col $ya $yb
    }
}
column $x_pr $y_r2 $y_r4
column $x_nr $y_r3 $y_r5

# sip and sin: the first rows' right heads up to the top edge
head_stub $right_long $x_nr $y_r0
vwire m3 $x_nr [expr {$y_r0 - 0.2}] $top_y 0.15
head_stub $right_long $x_pr $y_r1
vwire m3 $x_pr [expr {$y_r1 - 0.2}] $top_y 0.15

# ---- capacitor ------------------------------------------------------------------
# Eight units in a row, ABBAABBA. A bottom plate reaches its bus through a Metal5 tab,
# a top plate through a TopMetal1 riser and a via stack. fp runs on the inner Metal4 bus
# and fn on the outer one.

set cap_x1 $cap_x0
set i 0
set count(A) 0
set count(B) 0
foreach kind $cap_order {
    set ux [expr {$cap_x0 + $i * $cap_pitch}]
    set xc [expr {$ux + $plate / 2.0}]
    device cap_cmim xcf[string tolower $kind][incr count($kind)] $xc [expr {$cap_y0 + $plate / 2.0}] 0 \
        [list w $cap_side l $cap_side]
    incr i
    set top_bus [expr {$kind eq "A" ? $bus_fp : $bus_fn}]
    set bottom_bus [expr {$kind eq "A" ? $bus_fn : $bus_fp}]

    set xtab [expr {$ux + 6.5}]
    rect m5 [expr {$xtab - 0.5}] [expr {$cap_y1 - 0.5}] [expr {$xtab + 0.5}] [expr {$bottom_bus + 0.36}]
    via via4 $xtab $bottom_bus

    set xrise [expr {$ux + 23.5}]
    rect m6 [expr {$xrise - 0.86}] [expr {$cap_y1 - 2.0}] [expr {$xrise + 0.86}] [expr {$top_bus + 0.86}]
    stack 4 6 $xrise $top_bus
    set cap_x1 [expr {$ux + $plate}]
}
set bus_end [expr {$cap_x1 - 5.0}]
hwire m4 [expr {$x_fp - 0.3}] $bus_end $bus_fp 0.3
hwire m4 [expr {$x_fn - 0.3}] $bus_end $bus_fn 0.3

# ---- feedback pair ---------------------------------------------------------------
# One row of ten fingers: dummy, A A, B B, B B, A A, dummy (A xmf1, B xmf2), two-finger
# units around their own drains, so both centroids lie on the row's centre. A gates are
# joined above the row, B gates below it, the dummies sit at ftail.

set nf 10
nmos xmf $pair_x $pair_y $pair_w $pair_l $nf {viasrc 0 viadrn 0}
set gates_a {1 2 7 8}
set gates_b {3 4 5 6}
set sources {0 1 3 5 7 9 10}
set drains_p {2 8}
set drains_n {4 6}
foreach j $gates_b {gate_stub [gate_x $pair_x $pair_l $nf $j] $pair_y $pair_h 1}
foreach j $gates_a {gate_stub [gate_x $pair_x $pair_l $nf $j] $pair_y $pair_h -1}
dummy_gate [stripe_x $pair_x $pair_l $nf 0] [gate_x $pair_x $pair_l $nf 0] $pair_y $pair_h
dummy_gate [stripe_x $pair_x $pair_l $nf 10] [gate_x $pair_x $pair_l $nf 9] $pair_y $pair_h

# drain and source buses on Metal2 across the stripes
set y_ft [expr {$pair_y - 1.0}]
set y_dn [expr {$pair_y - 0.3}]
set y_dp [expr {$pair_y + 0.5}]
foreach group [list $sources $drains_n $drains_p] y [list $y_ft $y_dn $y_dp] hw {0.2 0.15 0.15} {
    set xs {}
    foreach k $group {
        set x [stripe_x $pair_x $pair_l $nf $k]
        cut via1 $x $y
        lappend xs $x
    }
    hwire m2 [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $y $hw
}

# injp and injn straight up to the top edge
set x_injp [stripe_x $pair_x $pair_l $nf 2]
set x_injn [stripe_x $pair_x $pair_l $nf 6]
via via2 $x_injp $y_dp
vwire m3 $x_injp [expr {$y_dp - 0.2}] $top_y 0.15
via via2 $x_injn $y_dn
vwire m3 $x_injn [expr {$y_dn - 0.2}] $top_y 0.15

# fp: A gate bars above the row, Metal2 across to the fp column
set y_ga [expr {$pair_y + $pair_h + 0.29}]
foreach unit {{1 2} {7 8}} {
    set xa [gate_x $pair_x $pair_l $nf [lindex $unit 0]]
    set xb [gate_x $pair_x $pair_l $nf [lindex $unit 1]]
    rect m1 [expr {$xa - 0.13}] [expr {$pair_y + $pair_h + 0.14}] [expr {$xb + 0.13}] [expr {$pair_y + $pair_h + 0.44}]
    cut via1 [expr {($xa + $xb) / 2.0}] $y_ga
}
set x_ga [expr {([gate_x $pair_x $pair_l $nf 1] + [gate_x $pair_x $pair_l $nf 2]) / 2.0}]
hwire m2 [expr {$x_ga - 0.2}] [expr {$x_fp + 0.2}] $y_ga 0.2
via via2 $x_fp $y_ga

# fn: B gate bar below the row, Metal2 on the last row's line to its head
set y_gb [expr {$pair_y - $pair_h - 0.29}]
rect m1 [expr {[gate_x $pair_x $pair_l $nf 3] - 0.13}] [expr {$pair_y - $pair_h - 0.44}] \
    [expr {[gate_x $pair_x $pair_l $nf 6] + 0.13}] [expr {$pair_y - $pair_h - 0.14}]
cut via1 $pair_x $y_gb
hwire m2 [expr {$pair_x - 0.2}] [expr {$left + 0.2}] $y_r5 0.15

# fp and fn columns: the last p row's head, then down to the buses
hwire m2 [expr {$x_fp - 0.2}] [expr {$left + 0.2}] $y_r4 0.15
via via2 $x_fp $y_r4
vwire m3 $x_fp [expr {$bus_fp - 0.2}] [expr {$y_ga + 0.2}] 0.15
via via3 $x_fp $bus_fp
via via2 $x_fn $y_r5
vwire m3 $x_fn [expr {$bus_fn - 0.2}] [expr {$y_r5 + 0.2}] 0.15
via via3 $x_fn $bus_fn

# ---- tail mirror -------------------------------------------------------------
# Three islands in a row: dummy, two xmt, dummy | dummy, xmd, dummy | dummy, two xmt,
# dummy. The reference keeps its own diffusion, so its drain meets no tail finger.

set h [expr {$tail_w / 2.0}]
set lower [list [expr {$tail_y - 4.7}] [expr {$tail_y - 0.4}]]
set upper [list [expr {$tail_y + 0.4}] [expr {$tail_y + 4.7}]]
set y_ib [expr {$tail_y + $h + 0.69}]
set ib_gates {}

# island nets: stripes, then gates (dv a dummy at vss, di a dummy at ib)
set islands [list \
    [list xmt_a $x_tail_a 4 {vss vss ftail vss vss} {dv ib ib dv}] \
    [list xmd $x_ref 3 {ib ib vss vss} {di ib dv}] \
    [list xmt_b $x_tail_b 4 {vss vss ftail vss vss} {dv ib ib dv}]]
foreach island $islands {
    lassign $island name xc nf nets gates
    nmos $name $xc $tail_y $tail_w $tail_l $nf
    for {set k 0} {$k <= $nf} {incr k} {
        set x [stripe_x $xc $tail_l $nf $k]
        switch [lindex $nets $k] {
            vss {rect via2 [expr {$x - 0.1}] [expr {[lindex $lower 0] + 0.04}] [expr {$x + 0.1}] [expr {[lindex $lower 1] - 0.04}]}
            ftail {rect via2 [expr {$x - 0.1}] [expr {[lindex $upper 0] + 0.04}] [expr {$x + 0.1}] [expr {[lindex $upper 1] - 0.04}]}
            ib {rect m2 [expr {$x - 0.1}] [expr {$tail_y + 4.9}] [expr {$x + 0.1}] $y_ib}
        }
    }
    for {set j 0} {$j < $nf} {incr j} {
        set gx [gate_x $xc $tail_l $nf $j]
        switch [lindex $gates $j] {
            ib - di {
                gate_via $gx $tail_y $h 1 [expr {$h + 0.69}]
                gate_stub $gx $tail_y $h -1
                lappend ib_gates $gx
            }
            dv {
                set sx [stripe_x $xc $tail_l $nf [expr {$j == 0 ? 0 : $nf}]]
                dummy_gate $sx $gx $tail_y $h
            }
        }
    }
    set x1 [expr {[stripe_x $xc $tail_l $nf 0] - 0.2}]
    set x2 [expr {[stripe_x $xc $tail_l $nf $nf] + 0.2}]
    if {$name ne "xmd"} {
        rect m3 $x1 [lindex $upper 0] $x2 [lindex $upper 1]
        rect via3 [expr {$x1 + 0.3}] [expr {[lindex $upper 0] + 0.3}] [expr {$x2 - 0.3}] [expr {[lindex $upper 1] - 0.3}]
    }
}

# ftail: Metal4 over the islands, a column up to the pair's source bus
rect m4 [expr {$tail_x0 + 0.15}] [lindex $upper 0] [expr {$tail_x1 - 0.15}] [lindex $upper 1]
stack 2 4 $pair_x $y_ft
vwire m4 $pair_x [expr {[lindex $upper 1] - 0.3}] $y_ft 0.3

# vss: the lower Metal3 bus over to the column from the rail
rect m3 [expr {$vss_x - 0.4}] [lindex $lower 0] [expr {$tail_x1 - 0.15}] [lindex $lower 1]

# ib: gate bus on Metal2, a Metal4 stub out to the left edge
set ib_x1 [expr {[tcl::mathfunc::min {*}$ib_gates] - 0.2}]
set ib_x2 [expr {[tcl::mathfunc::max {*}$ib_gates] + 0.2}]
hwire m2 $ib_x1 $ib_x2 $y_ib 0.2
stack 2 4 [expr {$ib_x1 + 0.2}] $y_ib
hwire m4 0 [expr {$ib_x1 + 0.4}] $y_ib 0.2

# ---- substrate ties and the vss rail -------------------------------------------
# The ties' diffusion starts 0.03 um inside the cell, because pSD grows that far past
# it and the cell's corner must stay at the origin.

tie 0.03 [expr {$pair_x + 3.4}] $tie_y
stack 1 3 $vss_x $tie_y
vwire m3 $vss_x 0 [expr {$tie_y + 0.2}] 0.4

rect psd 0.03 [expr {$rail_y - 0.37}] [expr {$width - 0.03}] [expr {$rail_y + 0.4}]
rect psc 0.3 [expr {$rail_y - 0.2}] [expr {$width - 0.3}] [expr {$rail_y + 0.2}]
foreach layer {m1 m2 m3} {rect $layer 0 [expr {$rail_y - 0.4}] $width [expr {$rail_y + 0.4}]}
rect via1 0.3 [expr {$rail_y - 0.1}] [expr {$width - 0.3}] [expr {$rail_y + 0.1}]
rect via2 0.3 [expr {$rail_y - 0.1}] [expr {$width - 0.3}] [expr {$rail_y + 0.1}]

# ---- ports, in the order of the .subckt line -----------------------------------

set index 0
label_port sip m3 $x_nr [expr {$top_y - 0.1}] [incr index]
label_port sin m3 $x_pr [expr {$top_y - 0.1}] [incr index]
label_port injp m3 $x_injp [expr {$top_y - 0.1}] [incr index]
label_port injn m3 $x_injn [expr {$top_y - 0.1}] [incr index]
label_port ib m4 0.1 $y_ib [incr index]
label_port vss m3 1.5 [expr {$rail_y + 0.3}] [incr index]

puts [format "offset_loop: width %.2f, top %.2f, caps %.2f to %.2f, bodies %.2f to %.2f" \
    $width $top_y $cap_x0 $cap_x1 $res_x0 $res_x1]
layout_end offset_loop
