# ----------------------------------------------------------------------------
# draw.tcl : drawing helpers shared by the Magic layout scripts
# ----------------------------------------------------------------------------

# Units are microns. Coordinates go to Magic rounded to the 5 nm grid, lower
# left corner first.
proc grid {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
}

# Single-cut vias, 0.3 um square, via1 to via4
# The metals between two cuts of a stack get 0.4 um pads, because M2.d to M4.d
# ask for 0.144 um2.
proc via {kinds x y} {
    set seen {}
    foreach kind $kinds {
        rect $kind [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        set n [string index $kind end]
        foreach m [list $n [expr {$n + 1}]] {
            if {$m in $seen} {
                rect metal$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
            lappend seen $m
        }
    }
}

proc riser {x y1 y2} { rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

# Substrate and well ties
proc tie {kind x1 y1 x2 y2} {
    rect $kind $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Ring of ptap, 1 um wide. The sides keep their diffusion 0.5 um clear of
# the corners, because Magic cuts contacts badly where ptapc areas overlap.
proc ring {x1 y1 x2 y2} {
    tie ptap $x1 $y1 $x2 [expr {$y1 + 1.0}]
    tie ptap $x1 [expr {$y2 - 1.0}] $x2 $y2
    foreach x [list $x1 [expr {$x2 - 1.0}]] {
        tie ptap $x [expr {$y1 + 1.5}] [expr {$x + 1.0}] [expr {$y2 - 1.5}]
        rect metal1 $x $y1 [expr {$x + 1.0}] $y2
    }
}

proc place {cell name x y {orient 0}} {
    set x [grid $x]
    set y [grid $y]
    box values $x $y $x $y
    getcell $cell $orient child 0 0 parent $x $y
    identify $name
}

proc label_at {name layer x y {port 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    if {$port} { port make $port }
}

# MOS from Magic's generator, its origin at (x, y)
proc device {name type w l nf x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf {*}$args \
        viagate 0 viasrc 0 viadrn 0 doports 0
    set def [instance list celldef $name]
    select cell $name
    delete
    place $def $name $x $y
}

# Geometry of an nf-finger device from Magic's generator
# strip gives the left edge of source/drain strip k, gate the centre of gate k.
proc half {l nf} { expr {($nf * $l + ($nf + 1) * 0.26 + 2 * $nf * 0.06 + 0.04) / 2.0} }
proc strip {x l nf k} { expr {$x - [half $l $nf] + 0.02 + $k * ($l + 0.38)} }
proc gate {x l nf k} { expr {$x - [half $l $nf] + 0.34 + $l / 2.0 + $k * ($l + 0.38)} }
