# ----------------------------------------------------------------------------
# bias_dac.tcl : Magic layout of the PMOS current DAC
# ----------------------------------------------------------------------------

set out build/layout/bias_dac.gds

# Kit PCells
gds readonly true
foreach pcell {npn3_qc cmim_kick cmim_cm} {
    gds read build/layout/pcells/$pcell.gds
}
load bias_dac -silent
snap internal
source layout/draw.tcl

# ============================================================================
# Helpers
# ============================================================================

# TopVia1 from TopMetal1 down to a Metal5 pad
proc topvia {x y} {
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via5   [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# ============================================================================
# Outline and substrate ties
# ============================================================================

set W 98.0
set H 63.0
ring 0 0 $W $H
tie ptap 1.5 5.0 [expr {$W - 1.5}] 6.0           ;# between MNk and the switch row
rect metal1 1.0 5.0 [expr {$W - 1.0}] 6.0

# ============================================================================
# Switch and inverter channel
# ============================================================================
# NMOS tops on yN and PMOS bottoms on yP. Source and drain strips reach the
# Metal2 tracks between the rows on Metal1, gates on Metal3. An inverter or
# transmission gate shares its column, with the NMOS gate track below the
# PMOS one. Nets of different bits or blocks share a track where their
# spans do not overlap.

set yN  9.0
set yP  16.2
set yNT 23.2                ;# channel ntap, also the ntap of array row 0
array set track {
    vss 0  iref 1  c0l 1  c1l 1  c2l 1  c3l 1  cal 2  bd 3  c0b 3  c1b 3
    c2b 3  c3b 3  cab 4  pdb 5  g0 5  g1 5  g2 5  g3 5  pdl 6  gu0 6  gu1 6
    gu2 6  gu3 6  gl 7  bx 8  bb 9  vdda 10
}
proc ty {net} { expr {$::yN + 0.5 + 0.6 * $::track($net)} }
set inputs {c0 c1 c2 c3 pd charge_all}
set cursor 2.6
set gap 0.6

proc pin {net x} { lappend ::pins($net) $x }

proc nline {xl net} {
    rect metal1 $xl [expr {$::yN - 0.17}] [expr {$xl + 0.26}] [expr {[ty $net] + 0.15}]
    via via1 [expr {$xl + 0.13}] [ty $net]
    pin $net [expr {$xl + 0.13}]
}
proc pline {xl net} {
    rect metal1 $xl [expr {[ty $net] - 0.15}] [expr {$xl + 0.26}] [expr {$::yP + 0.17}]
    via via1 [expr {$xl + 0.13}] [ty $net]
    pin $net [expr {$xl + 0.13}]
}
proc npline {xl net} {
    rect metal1 $xl [expr {$::yN - 0.17}] [expr {$xl + 0.26}] [expr {$::yP + 0.17}]
    via via1 [expr {$xl + 0.13}] [ty $net]
    pin $net [expr {$xl + 0.13}]
}

# Gate contact stacks up to Metal3, returning the far edge of the pad
proc npad {x wn} {
    set yb [expr {$::yN - $wn - 0.30}]
    rect metal1 [expr {$x - 0.15}] [expr {$yb - 0.14}] [expr {$x + 0.15}] [expr {$yb + 0.16}]
    via {via1 via2} $x [expr {$yb + 0.01}]
    return [expr {$yb - 0.14}]
}
proc ppad {x wp} {
    set yb [expr {$::yP + $wp + 0.14}]
    rect metal1 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] [expr {$yb + 0.30}]
    via {via1 via2} $x [expr {$yb + 0.15}]
    return [expr {$yb + 0.30}]
}

# One column: an NMOS (nname), a PMOS (pname) or both, one finger each.
# sn and sp list the nets of strips 0 and 1, gn and gp the gate nets.
proc column {nname pname l wn wp sn sp gn gp {ntype sg13_lv_nmos}} {
    set h [half $l 1]
    set x [expr {$::cursor + $h}]
    set ::cursor [expr {$x + $h + $::gap}]
    if {$nname ne "-"} {
        device $nname $ntype $wn $l 1 $x [expr {$::yN - $wn / 2.0 - 0.095}] topc 0 botc 1
        set yn [npad $x $wn]
    }
    if {$pname ne "-"} {
        device $pname sg13_lv_pmos $wp $l 1 $x [expr {$::yP + $wp / 2.0 + 0.095}] topc 1 botc 0
        set yp [ppad $x $wp]
    }
    for {set k 0} {$k < 2} {incr k} {
        set xl [strip $x $l 1 $k]
        set a [lindex $sn $k]
        set b [lindex $sp $k]
        if {$nname ne "-" && $pname ne "-" && $a eq $b} {
            npline $xl $a
            continue
        }
        if {$nname ne "-" && $pname ne "-" && $::track($a) >= $::track($b)} {
            error "column $nname $pname: strip $k tracks $a and $b cross"
        }
        if {$nname ne "-"} { nline $xl $a }
        if {$pname ne "-"} { pline $xl $b }
    }

    # gates
    if {$gn in $::inputs || $gp in $::inputs} {
        riser $x 0.5 $yp                    ;# input from the bottom edge
        set ::inputx([expr {$gn in $::inputs ? $gn : $gp}]) $x
    } elseif {$nname ne "-" && $pname ne "-" && $gn eq $gp} {
        riser $x $yn $yp
        via via2 $x [ty $gn]
        pin $gn $x
    } else {
        if {$nname ne "-" && $pname ne "-" && $::track($gn) >= $::track($gp)} {
            error "column $nname $pname: gate tracks $gn and $gp cross"
        }
        if {$nname ne "-"} {
            riser $x $yn [expr {[ty $gn] + 0.15}]
            via via2 $x [ty $gn]
            pin $gn $x
        }
        if {$pname ne "-"} {
            riser $x [expr {[ty $gp] - 0.15}] $yp
            via via2 $x [ty $gp]
            pin $gp $x
        }
    }
    return $x
}

# Metal3 from a track up or down to y, at the cursor or at x
proc spur {net y {x ""}} {
    if {$x eq ""} {
        set x [expr {$::cursor + 0.15}]
    } elseif {$x - 0.15 < $::cursor} {
        error "spur $net at $x overlaps the column before it"
    }
    set ::cursor [expr {$x + 0.15 + $::gap}]
    riser $x [expr {min($y, [ty $net] - 0.15)}] [expr {max($y, [ty $net] + 0.15)}]
    via via2 $x [ty $net]
    pin $net $x
    return $x
}

# Bit blocks, one for each code bit, under the array
set yTop 58.9               ;# top gate track of array row 2
for {set i 0} {$i < 4} {incr i} {
    set xg($i) [spur g$i $yTop]
    column MNinvc1_$i MPinvc1_$i 0.5  0.3 0.5 [list c${i}b vss]  [list c${i}b vdda]  c$i     c$i
    column MNinvc2_$i MPinvc2_$i 0.13 0.5 1   [list c${i}l vss]  [list c${i}l vdda]  c${i}b  c${i}b
    column MNgb_$i    MPgb_$i    0.2  1   2   [list gl g$i]      [list gl g$i]       c${i}l  c${i}b
    column MNga_$i    MPga_$i    0.2  1   2   [list gl g$i]      [list gl g$i]       cal     cab
    column -          MPgu_$i    0.13 0   1   {}                 [list gu$i vdda]    -       c${i}l
    column -          MPgv_$i    0.13 0   1   {}                 [list g$i gu$i]     -       cal
}

# Power-down, fast-charge, pin and base-current devices
set xgl 45.2                ;# gate line riser, beside the array
set xbx 88.9                ;# Qc collector
set xbb 93.95               ;# Qc base
spur gl $yTop $xgl
column MNinvpd1 MPinvpd1 0.5  0.3 0.5 {pdb vss}  {pdb vdda}  pd          pd
column MNinvpd2 MPinvpd2 0.13 0.5 1   {pdl vss}  {pdl vdda}  pdb         pdb
column MNinvca1 MPinvca1 0.5  0.3 0.5 {cab vss}  {cab vdda}  charge_all  charge_all
column MNinvca2 MPinvca2 0.13 0.5 1   {cal vss}  {cal vdda}  cab         cab
column MNpin    MPpin    0.13 2   2   {gl iref}  {gl iref}   pdb         pdl
set xiref [spur iref 0.5]
column -        MPpu     0.13 0   1   {}         {gl vdda}   -           pdb
set xpdl [spur pdl 24.05]
column MNxpd    -        0.13 1   0   {bx vss}   {}          pdl         -
set xgld [spur gl 2.85]
set xbxd [spur bx 4.14]
set cursor [expr {$cursor + 1.5}]
column MNb      -        8    2   0   {bd vss}   {}          bx          -   sg13_hv_nmos
set cursor [expr {$cursor + 1.5}]
column -        MPb      1    0   1   {}         {bd vdda}   -           bd
column -        MPb1     1    0   1   {}         {bb vdda}   -           bd
column -        MPx      3    0   6   {}         {bx vdda}   -           gl
spur bx 39.15 $xbx
spur bb 34.55 $xbb
puts "bias_dac: channel ends at $cursor um"

# vss to the ring sides, vdda up to the ntap
lappend pins(vss) 0.5 [expr {$W - 0.5}]
via via1 0.5 [ty vss]
via via1 [expr {$W - 0.5}] [ty vss]
lappend pins(vdda) 1.85 96.25
via via1 1.85 [ty vdda]
via via1 96.25 [ty vdda]
rect metal1 96.0 [expr {[ty vdda] - 0.15}] 96.5 [expr {$yNT + 1.0}]

# tracks, refused where two nets of one track come closer than 0.3 um
foreach net [array names pins] {
    set xs [lsort -real $pins($net)]
    set y [ty $net]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    foreach {other o1 o2} [lindex [array get spans $track($net)] 1] {
        if {$x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} { error "tracks $net and $other meet" }
    }
    lappend spans($track($net)) $net $x1 $x2
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# PMOS well and the ntap above the row
rect nwell 1.6 [expr {$yP - 0.31}] 96.5 [expr {$yNT + 1.3}]
tie ntap 1.9 $yNT 96.2 [expr {$yNT + 1.0}]

# ============================================================================
# MNk
# ============================================================================
# One 11-finger hv device under the channel. Sources drop to the ring, drains
# join on a Metal2 bar (gl) and the gates on a Metal1 bar above (bx).

set xk 49.0
set lk 8
device MNk sg13_hv_nmos 2 $lk 11 $xk 3.095 topc 1 botc 0 conn_gates 1
for {set k 0} {$k <= 11} {incr k} {
    set xl [strip $xk $lk 11 $k]
    if {$k % 2} {
        via via1 [expr {$xl + 0.13}] 3.0
    } else {
        rect metal1 $xl 0.9 [expr {$xl + 0.26}] 2.3
    }
}
rect metal2 [expr {[strip $xk $lk 11 1] - 0.02}] 2.85 [expr {[strip $xk $lk 11 11] + 0.28}] 3.15
rect metal1 [expr {[strip $xk $lk 11 0] + 0.4}] 4.14 [expr {[strip $xk $lk 11 11] - 0.14}] 4.44
via via2 $xgld 3.0
via {via1 via2} $xbxd 4.29

# ============================================================================
# Unit array
# ============================================================================
# Three rows of seven 6 x 3 um units between dummies, point-symmetric about
# Mref at the centre. F marks the five fixed units, 0 to 3 the code bits.
# Each row has its ntap and idac track below and its gate tracks above.

set ax0 5.0
set pitch 4.6
set rows {
    {3 1 3 0 3 2 F}
    {3 F 2 R 2 F 3}
    {F 2 3 F 3 1 3}
}
set gatenets {gl g0 g1 g2 g3}
set xidac 44.3
set unit 0
for {set r 0} {$r < 3} {incr r} {
    set y0 [expr {$yNT + 12.0 * $r}]
    set yA [expr {$y0 + 2.2}]
    set yI [expr {$y0 + 1.5}]
    if {$r > 0} { tie ntap 1.9 $y0 43.5 [expr {$y0 + 1.0}] }
    set slots [concat D [lindex $rows $r] D]
    array unset on
    for {set c 0} {$c < 9} {incr c} {
        set kind [lindex $slots $c]
        set x [expr {$ax0 + $pitch * $c}]
        switch $kind {
            D       { set name Mdum${r}_$c; set net "" }
            R       { set name Mref;        set net gl }
            F       { set name Mu$unit;     set net gl; incr unit }
            default { set name Mu$unit;     set net g$kind; incr unit }
        }
        device $name sg13_lv_pmos 6 3 1 $x [expr {$yA + 3.095}] topc 1 botc 0
        set xs [strip $x 3 1 0]
        set xd [strip $x 3 1 1]
        rect metal1 $xs [expr {$y0 + 0.5}] [expr {$xs + 0.26}] [expr {$yA + 0.17}]
        if {$kind eq "D"} {
            rect metal1 $xd [expr {$y0 + 0.5}] [expr {$xd + 0.26}] [expr {$yA + 0.17}]
            rect metal1 $xs [expr {$yA + 5.7}] [expr {$x - 1.2}] [expr {$yA + 6.30}]
            continue
        }
        if {$kind eq "R"} {
            rect metal1 [expr {$x + 1.2}] [expr {$yA + 5.7}] [expr {$xd + 0.26}] [expr {$yA + 6.30}]
        } else {
            rect metal1 $xd [expr {$yI - 0.15}] [expr {$xd + 0.26}] [expr {$yA + 0.17}]
            via via1 [expr {$xd + 0.13}] $yI
            lappend on(idac) [expr {$xd + 0.13}]
        }
        set yg [expr {$yA + 6.9 + 0.6 * [lsearch $gatenets $net]}]
        rect metal1 [expr {$x - 0.15}] [expr {$yA + 6.14}] [expr {$x + 0.15}] [expr {$yg + 0.15}]
        via via1 $x $yg
        lappend on($net) $x
    }

    # row tracks, each out to its riser
    foreach net [concat idac $gatenets] {
        if {![info exists on($net)]} continue
        if {$net eq "idac"} {
            set y $yI; set xr $xidac
        } else {
            set y [expr {$yA + 6.9 + 0.6 * [lsearch $gatenets $net]}]
            set xr [expr {$net eq "gl" ? $xgl : $xg([string index $net 1])}]
        }
        set xs [lsort -real [concat $on($net) $xr]]
        rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] \
                    [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
        via via2 $xr $y
    }
    array unset on
}
rect nwell 1.6 [expr {$yNT - 0.3}] 44.0 [expr {$yNT + 36.0}]
rect metal1 1.6 [expr {[ty vdda] - 0.15}] 2.1 [expr {$yNT + 25.0}]
riser $xidac [expr {$yNT + 1.35}] [expr {$H - 0.5}]

# ============================================================================
# Ckick
# ============================================================================
# The top plate (gl) reaches the gate line riser on TopMetal1, the bottom
# plate (pdl) drops to its riser through a Metal5 tab.

set kx 47.6
set ky 25.0
place cmim_kick Ckick $kx $ky
rect metal6 [expr {$xgl - 1.0}] 39.0 [expr {$kx + 1.0}] 41.0
topvia $xgl 40.0
via {via3 via4} $xgl 40.0
rect metal5 [expr {$xpdl - 0.5}] 23.5 [expr {$xpdl + 0.5}] [expr {$ky - 0.3}]
via {via3 via4} $xpdl 23.9

# ============================================================================
# Qc and Cm
# ============================================================================
# Qc's collector (bx) and base (bb) stacks sit on the two risers from the
# channel, which go on up to Cm. The emitter bar runs to the ring.

set qx 89.5
set qy 29.5
place npn3_qc Qc $qx $qy
via {via1 via2} $xbx [expr {$qy + 1.24}]
rect metal1 [expr {$qx + 4.2}] [expr {$qy - 2.0}] [expr {$qx + 4.675}] [expr {$qy - 1.02}]
via {via1 via2} $xbb [expr {$qy - 1.7}]
rect metal2 [expr {$qx + 4.5}] [expr {$qy - 0.5}] [expr {$W - 0.2}] [expr {$qy + 0.5}]
via via1 [expr {$W - 0.5}] $qy

set cx 88.0
set cy 36.0
place cmim_cm Cm $cx $cy
rect metal6 85.0 38.0 [expr {$cx + 1.0}] 40.0
topvia 86.0 39.0
via {via3 via4} 86.0 39.0
rect metal3 86.0 38.85 $xbx 39.15
rect metal5 [expr {$xbb - 0.5}] 33.9 [expr {$xbb + 0.5}] [expr {$cy - 0.3}]
via {via3 via4} $xbb 34.4

# ============================================================================
# Labels, ports in the order of the schematic
# ============================================================================

label_at iref       metal3 $xiref 1.5 1
label_at idac       metal3 $xidac [expr {$H - 1.5}] 2
label_at pd         metal3 $inputx(pd) 1.5 3
label_at charge_all metal3 $inputx(charge_all) 1.5 4
for {set i 0} {$i < 4} {incr i} {
    label_at c$i metal3 $inputx(c$i) 1.5 [expr {5 + $i}]
}
label_at vdda       metal1 20.0 [expr {$yNT + 0.5}] 9
label_at vss        metal1 [expr {$W / 2.0}] 0.5 10

label_at gl metal3 $xgl 30.0
label_at bx metal3 $xbx 25.0
label_at bb metal3 $xbb 25.0

select top cell
puts "bias_dac: [box size] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
