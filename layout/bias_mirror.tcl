# ----------------------------------------------------------------------------
# bias_mirror.tcl : Magic layout of bias_mirror
# ----------------------------------------------------------------------------

set out build/layout/bias_mirror.gds

# Kit PCells
# The rppd and cmim cells are kit KLayout PCells written by layout/pcells.py
# from layout/bias_mirror.pcells. The MOS devices come from Magic's generator.
gds readonly true
foreach pcell {rppd_rf rppd_riso cmim_cf} {
    gds read build/layout/pcells/$pcell.gds
}
load bias_mirror -silent
snap internal
source layout/draw.tcl

# ============================================================================
# Outline, substrate ring and strips
# ============================================================================
# Units are microns
set W 157.0
set H 126.0
set X0 126.0                ;# left edge of the resistor rows and MOS block

# A ptap ring surrounds the cell, with strips beside C_f and under the NMOS row.
tie ptap 0 0 $W 1.0
tie ptap 0 [expr {$H - 1.0}] $W $H
tie ptap 0 0 1.0 $H
tie ptap [expr {$W - 1.0}] 0 $W $H
tie ptap 123.6 0 124.6 $H                       ;# between C_f and the rows

# ============================================================================
# C_f capacitor block
# ============================================================================
# Four 58 um cmim in a 2 x 2 block. Bottom plates join on Metal5 (vss), top
# plates on TopMetal1, taken to vbias by a TopVia1 stack.
set k 0
foreach {px py} {4 4 64 4 4 64 64 64} {
    place cmim_cf Cf$k $px $py
    incr k
}
rect metal5 3.4 3.4 122.6 122.6                 ;# bottom plates joined
rect metal5 0 0 122.6 3.4                       ;# and taken to the ring
rect metal5 0 0 3.4 122.6
for {set x 6.0} {$x < 121} {set x [expr {$x + 4.0}]} { via {via1 via2 via3 via4} $x 0.5 }
for {set y 6.0} {$y < 121} {set y [expr {$y + 4.0}]} { via {via1 via2 via3 via4} 0.5 $y }
rect metal6 61 20 65 40                         ;# top plates joined
rect metal6 61 84 65 104
rect metal6 20 61 40 65
rect metal6 84 61 104 65
# TopMetal1 strap from Cf3 to the vbias stack at the left of the rows
set xvb [expr {$X0 - 0.4}]
rect metal6 110 69.4 [expr {$xvb + 1.2}] 71.6
rect via5 [expr {$xvb - 0.5}] 70.0 [expr {$xvb + 0.5}] 71.0
via {via4 via3} $xvb 70.5

# ============================================================================
# Resistor rows
# ============================================================================
# R_iso replica at the bottom, R_f row above it, pitch 1.5 um
set P 1.5
set YRI 4.0
set YRF 48.0
proc rx {i} { return [expr {$::X0 + $::P * $i}] }
# Metal1 contact head of unit i: bottom (b) or top (t) of row ri or rf
proc pady {row end} {
    if {$row eq "ri"} { set y $::YRI; set l 13.5 } else { set y $::YRF; set l 19.25 }
    if {$end eq "b"} { return [list [expr {$y - 0.43}] [expr {$y - 0.13}]] }
    return [list [expr {$y + $l + 0.13}] [expr {$y + $l + 0.43}]]
}
proc padc {row i end} {
    lassign [pady $row $end] y1 y2
    return [list [expr {[rx $i] + 0.25}] [expr {($y1 + $y2) / 2.0}]]
}
# Metal1 bar joining the heads of units i and j
proc bar {row i j end} {
    lassign [pady $row $end] y1 y2
    rect metal1 [expr {[rx $i] + 0.02}] $y1 [expr {[rx $j] + 0.48}] $y2
}
# dummy: both heads to a vss tie, left (to the strip) or right (to the ring)
proc dummy {row i side} {
    foreach end {b t} {
        lassign [pady $row $end] y1 y2
        if {$side eq "left"} {
            rect metal1 124.3 $y1 [expr {[rx $i] + 0.48}] $y2
        } else {
            rect metal1 [expr {[rx $i] + 0.02}] $y1 [expr {$::W - 0.7}] $y2
        }
    }
}

# R_iso replica: Rrepi0 at unit 10 (top: rmid) down to Rrepi9 at unit 1 (top: qb)
place rppd_riso DRi0 [rx 0] $YRI
for {set k 0} {$k < 10} {incr k} { place rppd_riso Rrepi$k [rx [expr {10 - $k}]] $YRI }
place rppd_riso DRi1 [rx 11] $YRI
foreach {i j} {9 10 7 8 5 6 3 4 1 2} { bar ri $i $j b }
foreach {i j} {8 9 6 7 4 5 2 3} { bar ri $i $j t }
dummy ri 0 left
dummy ri 11 right

# R_f row: dummy, Rrepf0..4, Rf, Rrepf5..9, dummy
# Rf is one unit of its own 10 x R_f replica.
place rppd_rf DRf0 [rx 0] $YRF
for {set k 0} {$k < 5} {incr k} { place rppd_rf Rrepf$k [rx [expr {$k + 1}]] $YRF }
place rppd_rf Rf [rx 6] $YRF
for {set k 5} {$k < 10} {incr k} { place rppd_rf Rrepf$k [rx [expr {$k + 2}]] $YRF }
place rppd_rf DRf1 [rx 12] $YRF
foreach {i j} {1 2 3 4 8 9 10 11} { bar rf $i $j t }
foreach {i j} {2 3 4 5 7 8 9 10} { bar rf $i $j b }
dummy rf 0 left
dummy rf 12 right
# rf5: Rrepf4 to Rrepf5 on Metal2 over the head of Rf
lassign [padc rf 5 t] xa ya
lassign [padc rf 7 t] xb yb
via via1 $xa $ya
via via1 $xb $yb
rect metal2 [expr {$xa - 0.15}] [expr {$ya - 0.15}] [expr {$xb + 0.15}] [expr {$ya + 0.15}]

# left-margin Metal3 risers to the channel: vbias (xvb, above), idac, rmid
set xid [expr {$X0 + 0.6}]
set xrm [expr {$X0 + 1.4}]

# idac: bottoms of Rrepf0 and Rf on Metal2, up on Metal3
lassign [padc rf 1 b] x1 yid
lassign [padc rf 6 b] x6 yid
via via1 $x1 $yid
via via1 $x6 $yid
via via2 $xid $yid
rect metal2 [expr {$xid - 0.15}] [expr {$yid - 0.15}] [expr {$x6 + 0.15}] [expr {$yid + 0.15}]

# rmid: top of Rrepi0 (unit 10 of R_iso) to the bottom of Rrepf9 (unit 11 of R_f)
lassign [padc ri 10 t] xr yr
lassign [padc rf 11 b] xf yf
set ym 45.35
rect metal1 [expr {$xr - 0.23}] [expr {$yr - 0.15}] [expr {$xr + 0.23}] [expr {$ym + 0.15}]
rect metal1 [expr {$xr - 0.23}] [expr {$ym - 0.15}] [expr {$xf + 0.23}] [expr {$ym + 0.15}]
rect metal1 [expr {$xf - 0.23}] [expr {$ym - 0.15}] [expr {$xf + 0.23}] [expr {$yf + 0.15}]
set xmv [expr {($xr + $xf) / 2.0}]
via via1 $xmv $ym
via via2 $xrm $ym
rect metal2 [expr {$xrm - 0.15}] [expr {$ym - 0.15}] [expr {$xmv + 0.15}] [expr {$ym + 0.15}]

# vbias: top of Rf up on Metal1, Metal2 to the vbias riser
lassign [padc rf 6 t] xt yt
set yv 69.35
rect metal1 [expr {$xt - 0.23}] [expr {$yt - 0.15}] [expr {$xt + 0.23}] [expr {$yv + 0.15}]
via via1 $xt $yv
via via2 $xvb $yv
rect metal2 [expr {$xvb - 0.15}] [expr {$yv - 0.15}] [expr {$xt + 0.15}] [expr {$yv + 0.15}]

# qb: top of Rrepi9 (unit 1 of R_iso) on Metal1 towards the capacitors
lassign [padc ri 1 t] xq yq
rect metal1 [expr {$xq - 0.23}] [expr {$yq - 0.15}] [expr {$xq + 0.23}] 44.0
rect metal1 125.0 43.6 [expr {$xq + 0.23}] 44.0

# ============================================================================
# MOS block
# ============================================================================
set yN 74.5                 ;# top of every NMOS active
set yP 80.5                 ;# bottom of every PMOS active
tie ptap 124.6 71.0 [expr {$W - 1.0}] 72.0
# Channel tracks, bottom to top
# Nine Metal2 tracks run between the NMOS row and the PMOS row, and the gates
# reach them on Metal3.
set nets {vss idac vbias rmid pdl fcl pdb fcb vdda}
for {set k 0} {$k < 9} {incr k} { set t([lindex $nets $k]) [expr {$yN + 0.5 + 0.6 * $k}] }

# columns: name, nmos, pmos, nf, l, w nmos, w pmos, x
set cols {
    A MNfc     MPfc     10 0.13 1   2   6.5
    B MNfcrep  MPfcrep  1  0.13 1   2   11.2
    C MNpdv    -        1  0.13 1   0   13.6
    D MNpdr    -        1  0.13 1   0   16.0
    E MNinvpd1 MPinvpd1 1  0.5  0.3 0.5 18.6
    F MNinvpd2 MPinvpd2 1  0.13 0.5 1   21.2
    G MNinvfc1 MPinvfc1 1  0.5  0.3 0.5 23.8
    H MNinvfc2 MPinvfc2 1  0.13 0.5 1   26.4
}
foreach {c mn mp nf l wn wp dx} $cols {
    set x [expr {$X0 + $dx}]
    set cx($c) $x; set cl($c) $l; set cnf($c) $nf; set cwn($c) $wn; set cwp($c) $wp
    # NMOS take their gate contacts below the channel and PMOS above it, so the
    # source and drain strips of both rows face the channel.
    device $mn sg13_lv_nmos $wn $l $nf $x [expr {$yN - $wn / 2.0 - 0.095}] topc 0 botc 1
    if {$mp ne "-"} { device $mp sg13_lv_pmos $wp $l $nf $x [expr {$yP + $wp / 2.0 + 0.095}] topc 1 botc 0 }
}

# Metal1 line on strip k of column c, from the NMOS (n), the PMOS (p) or both
# (np) to the track of net, where it drops a Via1
proc line {c k from net} {
    set xl [strip $::cx($c) $::cl($c) $::cnf($c) $k]
    set yt $::t($net)
    switch $from {
        np { set y1 [expr {$::yN - 0.17}]; set y2 [expr {$::yP + 0.17}] }
        n  { set y1 [expr {$::yN - 0.17}]; set y2 [expr {$yt + 0.15}] }
        p  { set y1 [expr {$yt - 0.15}];   set y2 [expr {$::yP + 0.17}] }
    }
    rect metal1 $xl $y1 [expr {$xl + 0.26}] $y2
    via via1 [expr {$xl + 0.13}] $yt
    return [expr {$xl + 0.13}]
}
# Via stack from a gate contact (nmos below, pmos above) up to Metal3
proc gatevia {c side x} {
    if {$side eq "n"} {
        set yb [expr {$::yN - $::cwn($c) - 0.30}]
        rect metal1 [expr {$x - 0.15}] [expr {$yb - 0.14}] [expr {$x + 0.15}] [expr {$yb + 0.16}]
        via {via1 via2} $x [expr {$yb + 0.01}]
        return [expr {$yb - 0.14}]
    }
    set yb [expr {$::yP + $::cwp($c) + 0.14}]
    rect metal1 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] [expr {$yb + 0.30}]
    via {via1 via2} $x [expr {$yb + 0.15}]
    return [expr {$yb + 0.30}]
}
proc track {net x1 x2} {
    set y $::t($net)
    rect metal2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

# A: fc gate, 10 fingers; even strips idac, odd strips vbias
for {set k 0} {$k <= 10} {incr k} {
    line A $k np [expr {$k % 2 ? "vbias" : "idac"}]
}
foreach side {n p} {
    if {$side eq "n"} { set yb [expr {$yN - 1.30}] } else { set yb [expr {$yP + 2.14}] }
    rect metal1 [expr {[gate $cx(A) $cl(A) $cnf(A) 0] - 0.13}] $yb \
                [expr {[gate $cx(A) $cl(A) $cnf(A) 9] + 0.13}] [expr {$yb + 0.16}]
}
set yg [gatevia A n $cx(A)];  riser $cx(A) $yg [expr {$t(fcl) + 0.15}];  via via2 $cx(A) $t(fcl)
set yg [gatevia A p $cx(A)];  riser $cx(A) [expr {$t(fcb) - 0.15}] $yg;  via via2 $cx(A) $t(fcb)
# B: fcrep gate; strip 0 idac, strip 1 rmid
line B 0 np idac
set xb1 [line B 1 np rmid]
set yg [gatevia B n $cx(B)];  riser $cx(B) $yg [expr {$t(fcl) + 0.15}];  via via2 $cx(B) $t(fcl)
set yg [gatevia B p $cx(B)];  riser $cx(B) [expr {$t(fcb) - 0.15}] $yg;  via via2 $cx(B) $t(fcb)
# C, D: pd pull-downs on vbias and idac
set xc0 [line C 0 n vbias]
line C 1 n vss
set xd0 [line D 0 n idac]
line D 1 n vss
foreach c {C D} {
    set yg [gatevia $c n $cx($c)];  riser $cx($c) $yg [expr {$t(pdl) + 0.15}];  via via2 $cx($c) $t(pdl)
}
# E..H: inverters pd1 (pd -> pdb), pd2 (pdb -> pdl), fc1 (fc -> fcb), fc2 (fcb -> fcl)
set ytop [expr {$yP + 6.8}]           ;# pd and fc ports, above the ntap
foreach {c in outn} {E pd pdb F pdb pdl G fc fcb H fcb fcl} {
    set xo($c) [line $c 0 np $outn]
    set xs($c) [line $c 1 n vss]
    set xp($c) [line $c 1 p vdda]
    set y1 [gatevia $c n $cx($c)]
    set y2 [gatevia $c p $cx($c)]
    if {$in eq "pd" || $in eq "fc"} {
        riser $cx($c) $y1 $ytop                 ;# to the pd and fc ports
    } else {
        riser $cx($c) $y1 $y2
        via via2 $cx($c) $t($in)
    }
}

# tracks
set xvss [expr {$X0 + 2.75}]
track vss   $xvss $xs(H)
track idac  $xid $xd0
track vbias $xvb $xc0
track rmid  $xrm $xb1
track pdl   $cx(C) $xo(F)
track fcl   $cx(A) $xo(H)
track pdb   $xo(E) $cx(F)
track fcb   $cx(A) $cx(H)
set xdd [expr {$X0 + 28.3}]
track vdda  $xp(E) $xdd
via via2 $xid $t(idac)
via via2 $xvb $t(vbias)
via via2 $xrm $t(rmid)
riser $xid [expr {$yid - 0.15}] [expr {$t(idac) + 0.15}]
riser $xrm [expr {$ym - 0.15}] [expr {$t(rmid) + 0.15}]
riser $xvb [expr {$yv - 0.15}] [expr {$t(vbias) + 0.15}]
# vss: the NMOS ptap strip up to its track
rect metal1 [expr {$xvss - 0.15}] 71.5 [expr {$xvss + 0.15}] [expr {$t(vss) + 0.15}]
via via1 $xvss $t(vss)

# PMOS well and its ntap (vdda)
set yt0 [expr {$yP + 3.3}]
rect nwell [expr {$cx(A) - 3.01}] [expr {$yP - 0.31}] [expr {$X0 + 29.0}] [expr {$yt0 + 1.3}]
tie ntap [expr {$cx(A) - 2.7}] $yt0 [expr {$X0 + 28.6}] [expr {$yt0 + 1.0}]
rect metal1 [expr {$xdd - 0.15}] [expr {$t(vdda) - 0.15}] [expr {$xdd + 0.15}] $yt0
via via1 $xdd $t(vdda)

# ============================================================================
# Ports, in the order of the schematic
# ============================================================================
proc port_label {name layer x y n} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make $n
}
port_label idac  metal3 $xid 60.0 1
port_label qb    metal1 125.3 43.8 2
port_label vbias metal3 $xvb 73.0 3
port_label pd    metal3 $cx(E) [expr {$ytop - 0.3}] 4
port_label fc    metal3 $cx(G) [expr {$ytop - 0.3}] 5
port_label vdda  metal1 [expr {$X0 + 15.0}] [expr {$yt0 + 0.5}] 6
port_label vss   metal1 60.0 0.5 7

select top cell
puts "bias_mirror: [box size] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
