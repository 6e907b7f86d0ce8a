v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core.sch : cascode core, coupling, tap and decaps} 40 -800 0 0 0.5 0.5 {}
C {ipin.sym} 60 0 0 0 {name=p1 lab=rfb}
C {ipin.sym} 60 -160 0 0 {name=p2 lab=vbias}
C {iopin.sym} 700 100 0 0 {name=p3 lab=emit}
C {iopin.sym} 520 -500 0 1 {name=p4 lab=tank}
C {opin.sym} 900 -380 0 0 {name=p5 lab=rf_out}
C {iopin.sym} 1060 -60 0 0 {name=p6 lab=qc}
C {ipin.sym} 800 0 0 0 {name=p7 lab=qb}
C {ipin.sym} 1780 -590 0 1 {name=p8 lab=c3}
C {iopin.sym} 240 -700 0 1 {name=p9 lab=vdda}
C {iopin.sym} 60 240 0 1 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1[29:0] model=npn13G2 spiceprefix=X Nx=10}
T {30 x Nx=10} 660 -20 0 0 0.3 0.3 {}
T {300 emitters put Re(Zopt) near
50 ohm at 1 mA with Le in place.
One instance each, so mismatch
is drawn per device.} 660 10 0 0 0.22 0.22 {}
C {lab_pin.sym} 620 0 0 1 {name=l1 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=Q2[1:0] model=npn13G2 spiceprefix=X Nx=10}
T {2 x Nx=10} 660 -320 0 0 0.3 0.3 {}
T {50 uA an emitter at 1 mA keeps fT
far above 915 MHz and adds little
capacitance on the tank.} 660 -290 0 0 0.22 0.22 {}
C {lab_pin.sym} 620 -300 0 1 {name=l2 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Qref[9:0] model=npn13G2 spiceprefix=X Nx=3}
T {10 x Nx=3} 960 -20 0 0 0.3 0.3 {}
T {1:10 of Q1, placed on the centre
line of the Q1 array. Ten instances,
because the kit draws one mismatch
area factor per instance. The row-end
dummies are in the layout only.} 960 10 0 0 0.22 0.22 {}
C {lab_pin.sym} 920 0 0 1 {name=l3 lab=vss}
C {sg13g2_pr/rppd.sym} 920 120 0 0 {name=RE w=12.4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {~16 ohm} 960 100 0 0 0.3 0.3 {}
T {10 x the loss of Le (1.6 ohm),
lower end at Le's ground point} 960 130 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 300 -370 0 0 {name=Rcb w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {~1 kohm} 320 -420 0 0 0.3 0.3 {}
T {Q2's base current from vdda} 320 -390 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 -270 0 0 {name=Ccb[3:0] model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {4 x 5 pF} 60 -290 0 0 0.3 0.3 {}
T {~9 ohm at 915 MHz
holds Q2's base
low for BVcer} 60 -260 0 0 0.22 0.22 {}
C {lab_pin.sym} 200 -240 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 3 0 {name=Cs model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
T {2.5 pF} 170 30 0 0 0.3 0.3 {}
T {R_iso (Cs + Cin) stays
under 0.1 us for wake-up} 170 60 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=Riso w=0.5e-6 l=13.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {~7 kohm} 420 -150 0 0 0.3 0.3 {}
T {low at the 2 MHz tone spacing,
where it cancels part of IM3.
IIP3 is flat below 7 kohm, and
NF rises 0.04 dB a halving.} 420 -120 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 540 70 0 0 {name=Cbe model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {0.34 pF} 520 40 0 1 0.3 0.3 {}
T {lowers the input Q, so the
base swing and IM3 fall, and
moves Re(Zopt) toward 50 ohm
at the fast corners} 505 70 0 1 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 800 -430 0 0 {name=C1 model=cap_cmim w=30.3e-6 l=30.3e-6 m=1 spiceprefix=X}
T {1.4 pF} 740 -450 0 1 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -330 0 0 {name=C2 model=cap_cmim w=45.6e-6 l=45.6e-6 m=1 spiceprefix=X}
T {3.1 pF} 740 -350 0 1 0.3 0.3 {}
T {C1 and C2 tap 50 ohm up to
the tank Rp of Lload (17 nH,
Q 10), matched for the most
output power at that Rp.} 840 -320 0 0 0.22 0.22 {}
C {lab_pin.sym} 800 -300 0 0 {name=l5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -430 0 0 {name=Ctrim model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
T {0.33 pF} 1020 -460 0 0 0.3 0.3 {}
T {centres the tank at 915 MHz
with the mixer pair in place} 1020 -430 0 0 0.22 0.22 {}
C {lab_pin.sym} 1000 -400 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -530 0 0 {name=Csh model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF} 1120 -580 0 0 0.3 0.3 {}
T {blocks DC, so shc and shx rest
at vdda and follow the tank while
MNsh is off (87 ohm at 915 MHz).
Bottom plate on the tank, where
its substrate capacitance only
retunes the tank.} 1000 -700 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1260 -560 1 0 {name=Rsh w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {~970 ohm} 1240 -600 0 0 0.3 0.3 {}
T {with MNsh on, loads the tank at codes 8 to 15,
so that code 15 keeps about the gain of code 5
and Q2's peak Vce stays under 1.4 V at -25 dBm.
On the switch side of Csh, so that only the
drain of MNsh is left behind it.} 1180 -850 0 0 0.22 0.22 {}
C {sg13g2_pr/rhigh.sym} 1215 -620 0 0 {name=Rb w=0.5e-6 l=46e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {~150 kohm} 1100 -640 0 0 0.3 0.3 {}
T {holds shc and shx at the tank's mean,
10 uA from vdda when MNsh is on} 1180 -760 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -530 0 1 {name=MNsh l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {40u / 0.45u, ng=8} 1280 -450 0 0 0.3 0.3 {}
T {about 80 ohm on at codes 8 to 15.
Thick oxide, because shx swings
from vss to 3.9 V at 0 dBm while off,
and neither junction nor channel
turns on there.} 1280 -420 0 0 0.22 0.22 {}
C {lab_pin.sym} 1380 -500 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 1380 -530 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -640 0 1 {name=MPinvsh l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u / 0.5u} 1480 -720 0 0 0.3 0.3 {}
T {long L: low sleep leakage} 1480 -740 0 0 0.22 0.22 {}
C {lab_pin.sym} 1500 -640 0 0 {name=l19 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -540 0 1 {name=MNinvsh l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u / 0.13u} 1480 -460 0 0 0.3 0.3 {}
T {holds the MNsh gate within
0.1 V of vss against the
drain swing} 1480 -440 0 0 0.22 0.22 {}
C {lab_pin.sym} 1500 -540 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1500 -510 0 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -640 0 1 {name=MPinvc3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u / 0.5u} 1700 -680 0 0 0.3 0.3 {}
C {lab_pin.sym} 1640 -640 0 0 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -540 0 1 {name=MNinvc3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u / 0.5u} 1700 -530 0 0 0.3 0.3 {}
T {long L: small load
on the c3 driver} 1700 -500 0 0 0.22 0.22 {}
C {lab_pin.sym} 1640 -540 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 1640 -510 0 0 {name=l10 lab=vss}
N 60 0 170 0 {lab=rfb}
N 230 0 400 0 {lab=base}
N 400 0 540 0 {lab=base}
N 540 0 580 0 {lab=base}
N 540 0 540 40 {lab=base}
N 400 -70 400 0 {lab=base}
C {lab_wire.sym} 500 0 0 0 {name=l11 lab=base}
N 60 -160 400 -160 {lab=vbias}
N 400 -160 400 -130 {lab=vbias}
N 620 -270 620 -30 {lab=c1}
C {lab_wire.sym} 620 -150 3 0 {name=l12 lab=c1}
N 620 30 620 100 {lab=emit}
N 620 100 700 100 {lab=emit}
N 540 100 620 100 {lab=emit}
N 200 -300 300 -300 {lab=cbase}
N 300 -300 580 -300 {lab=cbase}
N 300 -340 300 -300 {lab=cbase}
C {lab_wire.sym} 480 -300 0 0 {name=l13 lab=cbase}
N 300 -400 300 -700 {lab=vdda}
N 240 -700 300 -700 {lab=vdda}
N 300 -700 1215 -700 {lab=vdda}
N 1215 -700 1500 -700 {lab=vdda}
N 1500 -700 1640 -700 {lab=vdda}
N 1215 -650 1215 -700 {lab=vdda}
N 1500 -670 1500 -700 {lab=vdda}
N 1640 -670 1640 -700 {lab=vdda}
N 620 -330 620 -500 {lab=tank}
N 520 -500 620 -500 {lab=tank}
N 620 -500 800 -500 {lab=tank}
N 800 -500 1000 -500 {lab=tank}
N 1000 -500 1200 -500 {lab=tank}
N 800 -500 800 -460 {lab=tank}
N 1000 -500 1000 -460 {lab=tank}
C {lab_wire.sym} 900 -500 0 0 {name=l14 lab=tank}
N 800 -400 800 -380 {lab=rf_out}
N 800 -380 800 -360 {lab=rf_out}
N 800 -380 900 -380 {lab=rf_out}
N 1200 -560 1215 -560 {lab=shc}
N 1215 -560 1230 -560 {lab=shc}
N 1215 -590 1215 -560 {lab=shc}
C {lab_wire.sym} 1205 -560 0 0 {name=l15 lab=shc}
N 1290 -560 1380 -560 {lab=shx}
C {lab_wire.sym} 1350 -560 0 0 {name=l22 lab=shx}
N 1500 -610 1500 -590 {lab=shg}
N 1500 -590 1500 -570 {lab=shg}
N 1500 -590 1460 -590 {lab=shg}
N 1460 -590 1460 -530 {lab=shg}
N 1460 -530 1420 -530 {lab=shg}
C {lab_wire.sym} 1460 -560 3 0 {name=l23 lab=shg}
N 1640 -610 1640 -590 {lab=c3b}
N 1640 -590 1640 -570 {lab=c3b}
N 1640 -590 1560 -590 {lab=c3b}
N 1560 -640 1560 -590 {lab=c3b}
N 1560 -590 1560 -540 {lab=c3b}
N 1540 -640 1560 -640 {lab=c3b}
N 1540 -540 1560 -540 {lab=c3b}
C {lab_wire.sym} 1600 -590 0 0 {name=l16 lab=c3b}
N 1680 -640 1700 -640 {lab=c3}
N 1700 -640 1700 -590 {lab=c3}
N 1700 -590 1700 -540 {lab=c3}
N 1700 -540 1680 -540 {lab=c3}
N 1700 -590 1780 -590 {lab=c3}
N 920 -30 920 -60 {lab=qc}
N 920 -60 1060 -60 {lab=qc}
N 800 0 880 0 {lab=qb}
N 920 30 920 90 {lab=qe}
C {lab_wire.sym} 920 60 3 0 {name=l17 lab=qe}
N 920 150 920 240 {lab=vss}
N 60 240 920 240 {lab=vss}
