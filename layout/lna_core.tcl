# ----------------------------------------------------------------------------
# lna_core.tcl : Magic layout of the cascode core
# ----------------------------------------------------------------------------

set out build/layout/lna_core.gds

# Kit PCells
gds readonly true
foreach pcell {npn10 npn3 npn1 rppd_rcb rppd_riso rppd_re rppd_rsh rhigh_rb
               cmim_ccb cmim_cs cmim_c1 cmim_c2 cmim_ctrim cmim_csh cmim_cbe} {
    gds read build/layout/pcells/$pcell.gds
}
load lna_core -silent
snap internal
source layout/draw.tcl

# ============================================================================
# Helpers
# ============================================================================

proc mos {name type x y args} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sg13g2::$type $name {*}$args viagate 0 viasrc 0 viadrn 0 doports 0
}

# ============================================================================
# Transistor array
# ============================================================================
# Eleven rows of npn13G2 with a dummy at each end. Row 5 holds Qref as ten
# Nx=3 devices and the others Q1 as three Nx=10 devices, with Nx=1 dummies on
# the inner emitter of a full dummy's place (extraction splits a shorted
# Nx=10 into ten devices). Metal3 carries the emitter and base stripes,
# Metal4 the collector strap of each row, Metal5 and TopMetal1 the capacitor
# plates.

set pitch_x 24.0
set pitch_y 8.0
proc ox {j} { expr {12.0 + $::pitch_x * $j} }
proc oy {i} { expr {32.0 + $::pitch_y * $i} }
set centre [expr {[ox 2] + 8.325}]
set qref_row 5

# Q1 rows' Nx=1 dummies, on the inner emitters of full dummies at j = 0 and 4
set dummy_left  [expr {[ox 0] + 16.65}]
set dummy_right [ox 4]

# Qref row at a 9.5 um pitch, so that neighbours share their substrate ring
# and twelve devices fit inside the tie ring. qx gives the first emitter.
set qref_pitch 9.5
proc qx {k} { expr {$::centre - 1.85 + $::qref_pitch * ($k - 5.5)} }

for {set i 0} {$i < 11} {incr i} {
    if {$i == $qref_row} {
        for {set k 0} {$k < 12} {incr k} { place npn3 N${i}_$k [qx $k] [oy $i] }
    } else {
        for {set j 1} {$j < 4} {incr j} { place npn10 N${i}_$j [ox $j] [oy $i] }
        place npn1 N${i}_0 $dummy_left [oy $i]
        place npn1 N${i}_4 $dummy_right [oy $i]
    }
}

# Row strips on Metal1
# Collector strips are joined along each row, with a pad in each gap. Q1 bases
# get a pad under their stripe only, while the Qref row joins its bases and
# emitters along the row for the stacks in the gaps. The Qref row keeps the
# Q1 rows' gap positions, because only there do the Metal3 stripes leave room
# for a stack, so its pads land on the devices' own strips.
proc gap {k} { expr {[ox $k] + 20.325} }
set qref_left  [expr {[qx 1] - 0.975}]
set qref_right [expr {[qx 10] + 3.7 + 0.975}]
for {set i 0} {$i < 11} {incr i} {
    set y [oy $i]
    if {$i == $qref_row} {
        rect metal1 $qref_left [expr {$y + 1.02}] $qref_right [expr {$y + 1.46}]
    } else {
        rect metal1 31.0 [expr {$y + 1.02}] 105.65 [expr {$y + 1.46}]
    }
    for {set k 0} {$k < 4} {incr k} {
        rect metal1 [expr {[gap $k] - 0.7}] [expr {$y + 1.02}] [expr {[gap $k] + 0.7}] [expr {$y + 2.6}]
    }
}
set y [oy $qref_row]
rect metal1 $qref_left [expr {$y - 1.26}] $qref_right [expr {$y - 1.02}]
rect metal2 $qref_left [expr {$y - 0.785}] $qref_right [expr {$y + 0.77}]
for {set k 0} {$k < 4} {incr k} {
    rect metal1 [expr {[gap $k] - 0.7}] [expr {$y - 2.6}] [expr {[gap $k] + 0.7}] [expr {$y - 1.02}]
}

# Dummies: collector, base and emitter to the ring, on the outer side
for {set i 0} {$i < 11} {incr i} {
    set y [oy $i]
    if {$i == $qref_row} {
        set ends [list [qx 0] -1 6.3 [expr {[qx 11] + 3.7}] 1 130.35]
    } else {
        set ends [list $dummy_left -1 6.3 $dummy_right 1 130.35]
    }
    foreach {x d xring} $ends {
        set xa [expr {$x + $d * 1.6}]
        set xb [expr {$x + $d * 2.6}]
        set xc [expr {$x + $d * 0.9}]
        rect metal1 $xa [expr {$y - 1.26}] $xb [expr {$y + 1.46}]
        rect metal1 $xb [expr {$y + 1.02}] $xc [expr {$y + 1.46}]
        rect metal1 $xb [expr {$y - 1.26}] $xc [expr {$y - 1.02}]
        rect metal2 $xb [expr {$y - 0.785}] $xc [expr {$y + 0.77}]
        rect via1 [expr {$x + $d * 1.7}] [expr {$y - 0.5}] [expr {$x + $d * 2.5}] [expr {$y + 0.5}]
        rect metal1 $xb [expr {$y - 0.5}] $xring [expr {$y + 0.5}]
    }
}

# Emitter and base stripes, mirror-symmetric per device
set stripe_gap 1.6
set base_half  1.5
set edge [expr {8.325 - $base_half - $stripe_gap}]
for {set j 1} {$j <= 3} {incr j} {
    set xc [expr {[ox $j] + 8.325}]
    rect metal3 [expr {$xc - 9.225}] 19.0 [expr {$xc - 8.325 + $edge}] 112.9
    rect metal3 [expr {$xc + 8.325 - $edge}] 19.0 [expr {$xc + 9.225}] 112.9
    rect metal3 [expr {$xc - $base_half}] 29.3 [expr {$xc + $base_half}] 123.0
    for {set i 0} {$i < 11} {incr i} {
        if {$i == $qref_row} continue
        set y [oy $i]
        foreach side {-1 1} {
            rect via2 [expr {$xc + $side * 9.025}] [expr {$y - 0.6}] \
                      [expr {$xc + $side * (8.525 - $edge)}] [expr {$y + 0.6}]
        }
        rect metal1 [expr {$xc - $base_half}] [expr {$y - 2.6}] [expr {$xc + $base_half}] [expr {$y - 1.02}]
        stack {via1 via2} [expr {$xc - $base_half + 0.2}] [expr {$y - 2.4}] \
                          [expr {$xc + $base_half - 0.2}] [expr {$y - 1.4}]
    }
}
rect metal3 35.1 19.0 101.55 25.0
rect metal3 42.8 119.0 93.85 123.0

# Collector stacks and straps
# Each row has stacks in its four gaps up to its Metal4 strap. Q1 rows run
# their straps right to the c1 bus. The Qref row runs qc and qb left to its
# ports and qe down the centre on Metal5.
for {set i 0} {$i < 11} {incr i} {
    set y [oy $i]
    for {set k 0} {$k < 4} {incr k} {
        set x1 [expr {[gap $k] - 0.5}]
        set x2 [expr {[gap $k] + 0.5}]
        stack {via1 via2 via3} $x1 [expr {$y + 1.6}] $x2 [expr {$y + 2.4}]
        if {$i == $qref_row} {
            stack {via1 via2 via3} $x1 [expr {$y - 2.4}] $x2 [expr {$y - 1.6}]
            stack {via2 via3}      $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
        }
    }
    if {$i == $qref_row} {
        rect metal4 0.5    [expr {$y + 1.5}] 105.025 [expr {$y + 2.5}]
        rect metal4 31.625 [expr {$y - 0.6}] 105.025 [expr {$y + 0.6}]
        rect metal4 0.5    [expr {$y - 2.5}] 105.025 [expr {$y - 1.5}]
        rect via4 [expr {$centre - 1.5}] [expr {$y - 0.4}] [expr {$centre + 1.5}] [expr {$y + 0.4}]
        rect metal5 [expr {$centre - 1.5}] 13.0 [expr {$centre + 1.5}] [expr {$y + 0.6}]
    } else {
        rect metal4 31.625 [expr {$y + 1.5}] 136.0 [expr {$y + 2.5}]
    }
}
rect metal4 132.0 33.2 136.0 135.5

# ============================================================================
# Substrate ties
# ============================================================================

ring 6.3 26.32 130.35 118.13
tie ptap 6.3 0.0 259.6 4.0
rect metal1 6.3    0.0 7.3    26.32
rect metal1 129.35 0.0 130.35 26.32

# ============================================================================
# RE
# ============================================================================
# RE sits below the emitter bus, with its lower end on the vss strip at the
# ground of Le.

place rppd_re RE 62.125 12.0
rect via1   62.3 12.63 74.35 12.93
rect metal2 62.3 12.63 74.35 13.8
stack {via2 via3 via4} [expr {$centre - 1.5}] 13.0 [expr {$centre + 1.5}] 13.8
rect metal1 62.145 4.0 74.505 11.87

# ============================================================================
# Cbe
# ============================================================================
# Cbe sits under the emitter bus below column 1. Its bottom plate joins the
# bus on Metal5 through a via row along the bus, and its top plate reaches
# the foot of the column's base stripe on TopMetal1. Metal4 is drawn out to
# the Metal5 strip, because Magic leaves the row's corner cuts short of the
# M4.c1 endcap.

set bx [expr {[ox 1] + 8.325}]
place cmim_cbe Cbe [expr {$bx - 7.5}] 5.5
stack {metal4 metal5} [expr {$bx - 8.1}] 21.1 [expr {$bx + 8.1}] 25.0
stack {via3 via4} [expr {$bx - 7.8}] 21.5 [expr {$bx + 7.8}] 24.6
rect metal6 [expr {$bx - 1.5}] 19.0 [expr {$bx + 1.5}] 31.8
stack {metal4 metal5} [expr {$bx - 1.5}] 29.3 [expr {$bx + 1.5}] 31.3
stack {via3 via4 via5} [expr {$bx - 1.0}] 29.6 [expr {$bx + 1.0}] 31.0

# ============================================================================
# Cs and R_iso
# ============================================================================
# Both sit on the centre line above the base bus, R_iso under Cs.

place cmim_cs Cs [expr {$centre - 20.5}] 127.0
rect metal5 [expr {$centre - 10.0}] 119.5 [expr {$centre + 10.0}] 126.4
stack {via3 via4} [expr {$centre - 10.0}] 119.5 [expr {$centre + 10.0}] 122.5

place rppd_riso Riso [expr {$centre - 0.25}] 127.5
rect metal1 [expr {$centre - 0.5}] 120.0 [expr {$centre + 0.5}] 127.37
stack {via1 via2} [expr {$centre - 0.5}] 120.2 [expr {$centre + 0.5}] 121.2
rect metal1 [expr {$centre - 0.5}] 140.63 [expr {$centre + 0.5}] 171.0

# ============================================================================
# Ccb
# ============================================================================
# A 2 x 2 block, with its bottom plates and the vss strip on Metal5

set k 0
foreach {x y} {141.0 5.0 201.0 5.0 141.0 65.0 201.0 65.0} {
    place cmim_ccb Ccb$k $x $y
    incr k
}
rect metal5 140.4 0.0 259.6 123.6
for {set x 141.0} {$x < 258.0} {set x [expr {$x + 6.0}]} {
    stack {via1 via2 via3 via4} $x 0.5 [expr {$x + 4.0}] 3.5
}
rect metal6 197.0 20.0 203.0 40.0
rect metal6 197.0 80.0 203.0 100.0
rect metal6 160.0 61.0 180.0 67.0
rect metal6 220.0 61.0 240.0 67.0

# ============================================================================
# Q2, Rcb and the c1 bus
# ============================================================================

set qx 146.0
set qy 134.0
place npn10 Q2a $qx $qy
place npn10 Q2b $qx [expr {$qy + 8.0}]
foreach y [list $qy [expr {$qy + 8.0}]] {
    rect metal1 [expr {$qx - 2.6}] [expr {$y - 2.6}] [expr {$qx + 17.625}] [expr {$y - 1.02}]
    rect metal1 [expr {$qx - 0.925}] [expr {$y + 1.02}] [expr {$qx + 19.25}] [expr {$y + 3.0}]
    rect via2 [expr {$qx - 0.7}] [expr {$y - 0.6}] [expr {$qx + 17.35}] [expr {$y + 0.6}]
    stack {via1 via2 via3 via4} [expr {$qx + 18.25}] [expr {$y + 1.3}] [expr {$qx + 19.25}] [expr {$y + 2.7}]
}

# base: left link, stack to TopMetal1 and down to the Ccb top plates
rect metal1 [expr {$qx - 2.6}] [expr {$qy - 2.6}] [expr {$qx - 1.6}] [expr {$qy + 6.98}]
stack {via1 via2 via3 via4 via5} [expr {$qx - 2.6}] [expr {$qy + 2.0}] [expr {$qx - 1.6}] [expr {$qy + 4.0}]
rect metal6 [expr {$qx - 3.6}] 120.0 [expr {$qx - 0.6}] [expr {$qy + 5.0}]

# emitters: one Metal3 and Metal4 plate over both, joined to the c1 bus
rect metal3 [expr {$qx - 0.9}] [expr {$qy - 0.785}] [expr {$qx + 17.5}] [expr {$qy + 8.77}]
rect via3   [expr {$qx - 0.7}] [expr {$qy - 0.5}]   [expr {$qx + 17.3}] [expr {$qy + 8.5}]
rect metal4 [expr {$qx - 0.9}] [expr {$qy - 0.785}] [expr {$qx + 17.5}] [expr {$qy + 8.77}]
rect metal4 132.0 [expr {$qy - 0.8}] [expr {$qx - 0.9}] [expr {$qy + 1.5}]

# collectors: Metal5 tank lead up to Rsh, TopMetal1 to C1
rect metal5 [expr {$qx + 18.25}] [expr {$qy + 1.3}] [expr {$qx + 21.0}] 158.5
rect metal5 157.52 156.8 [expr {$qx + 21.0}] 158.5
stack via5 164.5 146.0 166.75 149.5
rect metal6 164.0 145.5 175.0 150.0

# ring, tied to the Ccb bottom plates
ring 140.3 128.32 168.35 148.13
rect metal5 150.0 123.0 165.0 129.32
stack {via1 via2 via3 via4} 150.2 128.42 164.8 129.22

place rppd_rcb Rcb 137.5 136.0
stack via1 137.6 135.57 138.4 135.87
rect metal2 137.6 135.57 [expr {$qx - 1.6}] 136.4
rect metal1 137.5 139.73 138.5 160.5
rect via1 137.6 159.6 138.4 160.4

# ============================================================================
# Tank shunt
# ============================================================================
# Csh fills the space between Cs and the c1 bus, with its bottom plate on the
# tank by a Metal5 strip from the Q2 collector lead. A vss shield on Metal5
# and TopMetal1 stands between Csh and Cs. MNsh, Rsh, the two inverters and
# a substrate tie sit in a row above Csh, with Rb across the top. vdda
# reaches them from the bar above Q2.

place cmim_csh Csh 93.8 125.0
rect metal5 130.5 156.8 157.52 158.5

# tie row, joined to the Q2 ring, and the shield
tie ptap 90.5 163.0 141.3 164.0
rect metal1 140.3 147.13 141.3 164.0
rect metal5 90.5 124.4 92.0 164.0
rect metal6 90.45 125.0 92.1 164.0
stack {via1 via2 via3 via4} 90.6 163.1 91.9 163.9
stack via5 90.6 161.0 91.9 163.7

# inverters: c3 to c3b, then c3b to shg
set ny  165.0
set py  167.7
set ix1 96.0
set ix2 99.5
mos MNinvc3 sg13_lv_nmos $ix1 $ny w 0.3 l 0.5 nf 1 topc 1 botc 0
mos MPinvc3 sg13_lv_pmos [expr {$ix1 - 0.31}] $py w 0.5 l 0.5 nf 1 topc 0 botc 1
mos MNinvsh sg13_lv_nmos $ix2 $ny w 1 l 0.13 nf 1 topc 1 botc 0
mos MPinvsh sg13_lv_pmos [expr {$ix2 - 0.37}] $py w 0.5 l 0.5 nf 1 topc 0 botc 1
rect nwell 95.3 [expr {$py - 0.1}] 101.2 170.5
rect ntap  95.7 169.5 99.8 170.1
rect ntapc 95.77 169.57 99.73 170.03
rect metal1 95.0 169.6 100.0 170.1

rect metal1 94.5 166.6 [expr {$ix1 + 0.73}] 166.88
rect metal1 [expr {$ix1 + 0.45}] [expr {$ny + 0.62}] [expr {$ix1 + 0.73}] [expr {$py + 0.23}]
rect metal1 [expr {$ix1 + 0.02}] 163.9 [expr {$ix1 + 0.28}] [expr {$ny + 0.41}]
rect metal1 [expr {$ix1 + 0.02}] [expr {$py + 0.44}] [expr {$ix1 + 0.28}] 169.6
rect metal1 [expr {$ix1 + 0.9}] [expr {$ny + 0.25}] [expr {$ix1 + 1.8}] [expr {$ny + 0.41}]
rect metal1 [expr {$ix1 + 0.9}] [expr {$py + 0.44}] [expr {$ix1 + 1.8}] [expr {$py + 0.72}]
rect metal1 [expr {$ix1 + 1.5}] [expr {$ny + 0.25}] [expr {$ix1 + 1.8}] [expr {$py + 0.72}]

rect metal1 [expr {$ix1 + 1.5}] 166.6 [expr {$ix2 + 0.535}] 166.88
rect metal1 [expr {$ix2 + 0.275}] [expr {$ny + 1.32}] [expr {$ix2 + 0.535}] [expr {$py + 0.23}]
rect metal1 [expr {$ix2 + 0.02}] 163.9 [expr {$ix2 + 0.28}] [expr {$ny + 1.11}]
rect metal1 [expr {$ix2 - 0.04}] [expr {$py + 0.44}] [expr {$ix2 + 0.22}] 169.6
rect metal1 [expr {$ix2 + 0.53}] [expr {$ny + 0.25}] [expr {$ix2 + 1.58}] [expr {$ny + 0.53}]
rect metal1 [expr {$ix2 + 0.84}] [expr {$py + 0.44}] [expr {$ix2 + 1.58}] [expr {$py + 0.72}]
rect metal1 [expr {$ix2 + 1.3}] [expr {$ny + 0.25}] [expr {$ix2 + 1.58}] 170.6

# MNsh: even strips to the tie, odd strips to the shx bar, gate bar to shg
set mx 103.5
mos MNsh sg13_hv_nmos $mx $ny w 5 l 0.45 nf 8 topc 1 botc 0 conn_gates 1
foreach k {0 2 4 6 8} {
    set x [expr {$mx + 0.02 + 0.83 * $k}]
    rect metal1 $x 163.9 [expr {$x + 0.26}] [expr {$ny + 0.3}]
}
foreach k {1 3 5 7} {
    set x [expr {$mx + 0.15 + 0.83 * $k}]
    rect via1 [expr {$x - 0.15}] 167.4 [expr {$x + 0.15}] 167.7
}
rect metal2 [expr {$mx + 0.8}] 167.4 113.4 167.7
rect metal1 [expr {$mx + 0.15}] [expr {$ny + 5.32}] [expr {$mx + 6.79}] [expr {$ny + 5.6}]
rect metal1 [expr {$ix2 + 1.3}] [expr {$ny + 5.32}] [expr {$mx + 0.4}] [expr {$ny + 5.6}]

# Rsh between the drain bar (shx) and the Csh top plate (shc), which also
# takes Rb
place rppd_rsh Rsh 112.5 165.3
rect via1 112.6 164.87 113.4 165.17
rect metal2 112.6 164.87 113.4 167.7
stack {via1 via2 via3 via4} 112.6 168.93 113.4 169.23
rect metal6 111.5 160.0 114.5 174.5
rect metal5 111.5 168.5 114.5 174.4
stack via5 111.7 169.8 114.3 172.8
stack {via1 via2 via3 via4} 111.52 173.8 111.92 174.2

# Rb, and vdda from the bar above Q2
place rhigh_rb Rb 112.0 174.25 90
rect via1 158.08 173.8 158.48 174.2
rect metal2 137.0 159.5 158.7 160.5
rect metal2 157.9 159.5 158.7 176.6
rect metal2 95.0 176.0 158.7 176.6
rect metal1 95.0 170.1 95.5 176.6
rect via1 95.05 176.1 95.45 176.5

# ============================================================================
# Tank and tap capacitors
# ============================================================================

place cmim_c1    C1    173.0 128.0
place cmim_c2    C2    210.0 128.0
place cmim_ctrim Ctrim 173.0 163.0
rect metal6 175.0 157.0 187.0 164.0
rect metal5 203.9 140.0 207.0 146.0
stack via5 205.4 141.0 206.6 145.0
rect metal6 205.0 140.0 211.0 146.0
rect metal5 215.0 123.0 250.0 128.0
rect metal5 187.5 166.0 210.0 172.0

# ============================================================================
# Labels, ports in the order of the schematic
# ============================================================================

# A label must sit on metal of the top cell, so rfb gets a pad on the Cs plate.
rect metal6 [expr {$centre - 2.0}] 145.5 [expr {$centre + 2.0}] 149.5

label_at rfb    metal6 $centre 147.5 1
label_at vbias  metal1 $centre 170.5 2
label_at emit   metal3 $centre 22.0 3
label_at tank   metal6 169.5 147.75 4
label_at rf_out metal6 208.0 143.0 5
label_at qc     metal4 1.5 [expr {[oy $qref_row] + 2.0}] 6
label_at qb     metal4 1.5 [expr {[oy $qref_row] - 2.0}] 7
label_at c3     metal1 94.8 166.74 8
label_at vdda   metal2 139.5 160.0 9
label_at vss    metal1 $centre 8.0 10

label_at c1     metal4 134.0 80.0
label_at cbase  metal6 [expr {$qx - 2.1}] 125.0
label_at base   metal3 45.0 121.0
label_at qe     metal5 $centre 40.0
label_at shx    metal2 106.0 167.55
label_at shc    metal6 113.0 167.0
label_at shg    metal1 [expr {$ix2 + 1.44}] 168.0
label_at c3b    metal1 [expr {$ix1 + 1.65}] 167.0

select top cell
puts "lna_core: [box size] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
