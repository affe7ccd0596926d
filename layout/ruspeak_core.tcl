# ==============================================================================
# ruspeak_core.tcl  the analog macro: placed leaves and their wiring
# ==============================================================================
# Run from the project's root after every leaf is drawn:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ruspeak_core.tcl
# Writes build/layout/ruspeak_core/ (Magic cells) and build/layout/ruspeak_core.gds.

source layout/draw.tcl

set leaves {term_in gain_chain out_driver offset_loop bias_tree}

# floorplan (um): x = 0 the macro's left edge, y = 0 the signal axis
set strap_x1  0.5                     ;# vdd (TopMetal2) and vss (TopMetal1) straps, one over the other
set strap_x2  5.5
set column_x0 7.5                     ;# first bias line of the column, Metal5 at the tracks' pitch
set term_x    21.0                    ;# term_in's left edge
set gap_in    9.0                     ;# term_in to gain_chain: the injection risers, 6 um apart
set gap_out   7.5                     ;# gain_chain to out_driver: the sense taps
set margin    1.0                     ;# right of the last leaf
set bus_h     1.5                     ;# vss bus under the row, Metal3
set track     0.8                     ;# channel pitch, Metal4 tracks of 0.4 um
set loop_gap  1.0                     ;# last track to the loop's top edge
set bias_gap  2.0                     ;# loop's rail to the bias tree's vdd rail
set bias_x    21.0                    ;# bias tree's left edge
set head_l    7.35                    ;# sense tap head pieces, rhigh 0.5 um, 20 kohm
set head_end  3.955                   ;# body centre to the centre of a contact head

# bias lines: the column's order from the left, then the channel's tracks from the top; the
# loop's break shares the first four tracks at the right end, past the lines' last stubs
set bias_lines {ib_in ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6 ib_g7 ib_g8 ib_g9 ib_drv ib_ofc}
set tracks {{ib_in sop} {ib_g1 son} {ib_g2 sin} {ib_g3 sip} ib_g4 ib_g5 ib_g6 ib_g7 ib_g8 ib_g9 ib_drv}

# ---- leaf geometry ---------------------------------------------------------------

layout_begin ruspeak_core
path search [concat [path search] [lmap leaf $leaves {string cat ../ $leaf}]]

# ports of a .subckt line, continuation lines joined, parameters left out
proc subckt_ports {name} {
    set fh [open ../../../cells/$name.spice]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            return [lsearch -all -inline -not [lrange $words 2 end] *=*]
        }
    }
    error "cells/$name.spice: no .subckt $name"
}

# Each leaf's extent and the centre of each port label, in the leaf's own coordinates.
# findlabel needs a box to exist before it moves it, and leaves it where it was when the
# label is missing.
foreach leaf $leaves {
    load $leaf
    select top cell
    set extent($leaf) [box values]
    select clear
    foreach name [subckt_ports $leaf] {
        box values 0 0 0 0
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} {error "$leaf: no label $name"}
        set pin($leaf,$name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
}

proc left {leaf} {global extent; return [lindex $extent($leaf) 0]}
proc bottom {leaf} {global extent; return [lindex $extent($leaf) 1]}
proc right {leaf} {global extent; return [lindex $extent($leaf) 2]}
proc top {leaf} {global extent; return [lindex $extent($leaf) 3]}
proc width {leaf} {return [expr {[right $leaf] - [left $leaf]}]}
proc height {leaf} {return [expr {[top $leaf] - [bottom $leaf]}]}

# a port's place in the macro, once its leaf is placed at origin($leaf)
proc at {leaf name} {
    global pin origin
    lassign $pin($leaf,$name) x y
    lassign $origin($leaf) ox oy
    return [list [expr {$x + $ox}] [expr {$y + $oy}]]
}
proc xat {leaf name} {return [lindex [at $leaf $name] 0]}
proc yat {leaf name} {return [lindex [at $leaf $name] 1]}

# ---- placement -------------------------------------------------------------------

# row: term_in, gain_chain and out_driver on the signal axis
set origin(term_in) [list [expr {$term_x - [left term_in]}] 0]
set chain_x [expr {$term_x + [width term_in] + $gap_in}]
set origin(gain_chain) [list [expr {$chain_x - [left gain_chain]}] 0]
set driver_x [expr {$chain_x + [width gain_chain] + $gap_out}]
set origin(out_driver) [list [expr {$driver_x - [left out_driver]}] 0]
set row_right [expr {$driver_x + [width out_driver]}]
set row_bottom [tcl::mathfunc::min [bottom term_in] [bottom gain_chain] [bottom out_driver]]
set row_top [tcl::mathfunc::max [top term_in] [top gain_chain] [top out_driver]]

# vss bus under the row, then the channel's tracks
set bus_y2 [expr {$row_bottom - 1.0}]
set bus_y1 [expr {$bus_y2 - $bus_h}]
set k 0
foreach slot $tracks {
    foreach name $slot {set track_y($name) [expr {$bus_y1 - 1.0 - $k * $track}]}
    incr k
}
set channel_bottom [expr {$bus_y1 - 1.0 - ($k - 1) * $track - 0.2}]

# loop: its feedback drains rise in the gap between term_in and gain_chain
set riser(p) [expr {$chain_x - $gap_in + 1.5}]
set riser(n) [expr {$chain_x - 1.5}]
lassign $pin(offset_loop,injp) injp_x
set loop_top [expr {$channel_bottom - $loop_gap}]
set origin(offset_loop) [list [expr {$riser(p) - $injp_x}] [expr {$loop_top - [top offset_loop]}]]
set loop_bottom [expr {$loop_top - [height offset_loop]}]

# bias tree under the loop
set bias_top [expr {$loop_bottom - $bias_gap}]
set origin(bias_tree) [list [expr {$bias_x - [left bias_tree]}] [expr {$bias_top - [top bias_tree]}]]

set macro_right [expr {max($row_right, [lindex $origin(offset_loop) 0] + [right offset_loop],
                           $bias_x + [width bias_tree]) + $margin}]

load ruspeak_core -silent
edit
foreach leaf $leaves {
    lassign $origin($leaf) ox oy
    getcell $leaf 0 child 0 0 parent [um $ox] [um $oy]
    identify x$leaf
    select clear
}

# ---- signal path -----------------------------------------------------------------

# inputs from the left edge
foreach name {inp inn} {
    hwire m3 0 [xat term_in $name] [yat term_in $name] 0.2
}

# term_in to gain_chain, gain_chain to out_driver
foreach {from to} {outp inp outn inn} {
    hwire m3 [xat term_in $from] [xat gain_chain $to] [yat term_in $from] 0.2
}
foreach {from to} {outp inp outn inn} {
    hwire m3 [xat gain_chain $from] [xat out_driver $to] [yat gain_chain $from] 0.2
}

# outputs on to the right edge
foreach name {outp outn} {
    hwire m5 [xat out_driver $name] $macro_right [yat out_driver $name] 0.5
}

# ---- sense taps --------------------------------------------------------------------
# Each 20 kohm head piece stands at the driver's input with its near head on the bridge,
# p above the axis and n below it; the far heads go down to the channel on Metal5. The
# generator's heads carry their own Via1 and Metal2.

set tap_x(p) [expr {$chain_x + [width gain_chain] + 1.6}]
set tap_x(n) [expr {$tap_x(p) + 1.6}]
foreach side {p n} sign {1 -1} {
    set yb [yat gain_chain out$side]
    set yc [expr {$yb + $sign * ($head_end + 0.6)}]
    device rhigh xrs$side $tap_x($side) $yc 0 [list w 0.5 l $head_l bar 0 guard 0 doports 0]
    set near [expr {$yc - $sign * $head_end}]
    set far($side) [expr {$yc + $sign * $head_end}]

    # the heads' Metal1 again in the macro's own cell, so that its abstract covers it
    foreach y [list $near $far($side)] {
        rect m1 [expr {$tap_x($side) - 0.23}] [expr {$y - 0.145}] [expr {$tap_x($side) + 0.23}] [expr {$y + 0.145}]
    }
    via via2 $tap_x($side) $near
    vwire m3 $tap_x($side) $yb $near 0.2
}
set far_x(p) [expr {$tap_x(n) + 1.4}]
set far_x(n) [expr {$far_x(p) + 1.0}]
foreach side {p n} {
    hwire m2 [expr {$tap_x($side) - 0.2}] [expr {$far_x($side) + 0.2}] $far($side) 0.2
    stack 2 5 $far_x($side) $far($side)
    vwire m5 $far_x($side) $track_y(so$side) $far($side) 0.2
    via via4 $far_x($side) $track_y(so$side)
    hwire m4 [expr {$far_x($side) - 0.2}] $macro_right $track_y(so$side) 0.2
}

# ---- offset loop ---------------------------------------------------------------------

# feedback drains up to term_in's outputs
# The drains leave the loop 2.3 um apart; n steps over to its own riser at once, because two
# risers side by side over 80 um couple 3 fF, which the differential signal sees twice.
foreach side {p n} {
    lassign [at offset_loop inj$side] x y
    set yj [expr {$y + 0.6}]
    stack 3 5 $x $y
    vwire m5 $x $y $yj 0.15
    hwire m5 [expr {min($x, $riser($side)) - 0.15}] [expr {max($x, $riser($side)) + 0.15}] $yj 0.15
    set yb [yat term_in out$side]
    vwire m5 $riser($side) $yj $yb 0.15
    stack 3 5 $riser($side) $yb
}

# filter inputs over to the right edge
foreach side {p n} {
    lassign [at offset_loop si$side] x y
    via via3 $x $y
    vwire m4 $x $y $track_y(si$side) 0.2
    hwire m4 [expr {$x - 0.2}] $macro_right $track_y(si$side) 0.2
}

# ---- bias lines ------------------------------------------------------------------------
# From the bias tree's left edge into the column, up the column on Metal5, then along the
# channel on Metal4 to each block's stub; the loop's line turns into its left edge.

set consumers {ib_in {term_in ib} ib_drv {out_driver ib} ib_ofc {offset_loop ib}}
for {set k 1} {$k <= 9} {incr k} {dict set consumers ib_g$k [list gain_chain ib$k]}

set k 0
foreach name $bias_lines {
    set xc [expr {$column_x0 + $k * $track}]
    incr k
    lassign [at bias_tree $name] xb yb
    hwire m4 [expr {$xc - 0.2}] $xb $yb 0.2
    via via4 $xc $yb
    lassign [dict get $consumers $name] leaf port
    lassign [at $leaf $port] xs ys
    set yt [expr {$name eq "ib_ofc" ? $ys : $track_y($name)}]
    vwire m5 $xc $yb $yt 0.2
    via via4 $xc $yt
    hwire m4 [expr {$xc - 0.2}] [expr {$xs + 0.2}] $yt 0.2
    if {$name ne "ib_ofc"} {
        via via4 $xs $yt
        vwire m5 $xs $yt $ys 0.25
    }
}

# macro pins of the bias tree: out to the left edge
foreach name {iref en th0 th1 th2} {
    lassign [at bias_tree $name] xb yb
    hwire m4 0 $xb $yb 0.2
}

# ---- supplies --------------------------------------------------------------------------

# vdd: the row's rails joined on TopMetal2 over the row's top, down the left strap to the
# bias tree's rail
rect m7 $strap_x1 [expr {$row_top - 3.0}] $row_right $row_top
rect m7 $strap_x1 [expr {[top bias_tree] + [lindex $origin(bias_tree) 1] - 3.0}] $strap_x2 $row_top
rect m7 $strap_x1 [expr {$bias_top - 3.0}] $bias_x $bias_top

# vss: each row leaf's rail down to the bus, the bus, the loop's and the bias tree's rails
# out to the left strap on TopMetal1
foreach leaf {term_in gain_chain out_driver} {
    set x1 [expr {[lindex $origin($leaf) 0] + [left $leaf] + 0.5}]
    set yr [yat $leaf vss]
    vwire m3 [expr {$x1 + 1.0}] $bus_y1 [expr {$yr + 0.2}] 1.0
}
rect m3 $strap_x1 $bus_y1 $row_right $bus_y2
set ylr [yat offset_loop vss]
set ybr [yat bias_tree vss]
hwire m3 $strap_x1 [expr {[lindex $origin(offset_loop) 0] + 1.0}] $ylr 0.3
hwire m3 $strap_x1 [expr {$bias_x + 1.0}] $ybr 0.3
set xs [expr {($strap_x1 + $strap_x2) / 2.0}]
foreach y [list [expr {($bus_y1 + $bus_y2) / 2.0}] $ylr $ybr] {
    stack 3 6 $xs $y 1.0 0.4
}
rect m6 $strap_x1 [expr {$ybr - 1.0}] $strap_x2 [expr {($bus_y1 + $bus_y2) / 2.0 + 1.0}]

# ---- ports, in the order of the .subckt line ------------------------------------------------

set index 0
label_port inp m3 0.3 [yat term_in inp] [incr index]
label_port inn m3 0.3 [yat term_in inn] [incr index]
label_port outp m5 [expr {$macro_right - 0.3}] [yat out_driver outp] [incr index]
label_port outn m5 [expr {$macro_right - 0.3}] [yat out_driver outn] [incr index]
foreach side {p n} {
    label_port l0$side m7 {*}[at term_in l$side] [incr index]
}
for {set k 1} {$k <= 9} {incr k} {
    foreach side {p n} {
        label_port l$k$side m7 {*}[at gain_chain l$k$side] [incr index]
    }
}
foreach name {sop son sip sin} {
    label_port $name m4 [expr {$macro_right - 0.3}] $track_y($name) [incr index]
}
foreach name {iref en th0 th1 th2} {
    label_port $name m4 0.3 [yat bias_tree $name] [incr index]
}
label_port vdd m7 [expr {($strap_x1 + $strap_x2) / 2.0}] [expr {$row_top - 1.5}] [incr index]
label_port vss m6 [expr {($strap_x1 + $strap_x2) / 2.0}] [expr {($ylr + $ybr) / 2.0}] [incr index]

# Only the macro's own cell is saved: the leaves' cells stay as their scripts wrote them.
save ruspeak_core
gds write ../ruspeak_core.gds
quit -noprompt
