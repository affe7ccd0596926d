# ==============================================================================
# draw.tcl  drawing helpers that every layout script sources
# ==============================================================================

# ---- shapes, vias and wires (um) ------------------------------------------------

proc um {v} {
    return "[format %.3f [expr {round($v / 0.005) * 0.005}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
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
    # centre on the 5 nm grid, so that rounding each edge cannot narrow the cut
    set x [expr {round($x / 0.005) * 0.005}]
    set y [expr {round($y / 0.005) * 0.005}]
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

# a bare cut of 0.2 um on (x, y), its metals drawn by the caller
proc cut {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a wire of half width hw along x (from x1 to x2 at y) or along y (from y1 to y2 at x)
proc hwire {layer x1 x2 y hw} {rect $layer $x1 [expr {$y - $hw}] $x2 [expr {$y + $hw}]}
proc vwire {layer x y1 y2 hw} {rect $layer [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2}

proc label_port {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ---- kit devices ---------------------------------------------------------------

# One generated cell for each set of parameters, placed with its origin (the centre of
# its bounding box) at (x, y).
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

# ---- output folder -------------------------------------------------------------

# Each block keeps its Magic cells in build/layout/NAME/ and its GDS in build/layout/NAME.gds.
# Generated device cells are named by a hash of their parameters, so equal names in two
# blocks' folders hold equal devices; hand-drawn subcells carry the block's name.
proc layout_begin {name} {
    set dir build/layout/$name
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir *.mag] {file delete $f}
    file delete -force build/layout/$name.gds
    cd $dir
}

proc layout_end {name} {
    writeall force
    gds write ../$name.gds
    quit -noprompt
}
