v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dac.sch : PTAT PMOS current DAC with fast-charge and power-down} -300 -900 0 0 0.5 0.5 {}
T {Drawn by hand. Twenty units copy the reference diode Mref, five on gl and
the switched groups of 1, 2, 4 and 8 on g0 to g3, all drains on idac.
No switch sits in series with a unit, so the unit keeps all the headroom
(0.41 V at slow_hot, code 15). A group is switched by its gate line: joined
to gl while its code bit or charge_all is high, else held at vdda.
The wiring loads come from the extracted layout (layout/bias_dac.tcl).} -300 -840 0 0 0.3 0.3 {}
C {iopin.sym} -260 -600 0 1 {name=p1 lab=iref}
C {iopin.sym} -260 -560 0 1 {name=p2 lab=idac}
C {ipin.sym} -260 -520 0 0 {name=p3 lab=pd}
C {ipin.sym} -260 -480 0 0 {name=p4 lab=charge_all}
C {ipin.sym} -260 -440 0 0 {name=p5 lab=c0}
C {ipin.sym} -260 -400 0 0 {name=p6 lab=c1}
C {ipin.sym} -260 -360 0 0 {name=p7 lab=c2}
C {ipin.sym} -260 -320 0 0 {name=p8 lab=c3}
C {iopin.sym} -260 -280 0 1 {name=p9 lab=vdda}
C {iopin.sym} -260 -240 0 1 {name=p10 lab=vss}

T {Reference} 60 -640 0 0 0.4 0.4 {}
C {lab_pin.sym} 80 -560 0 0 {name=l1 sig_type=std_logic lab=vdda}
N 80 -560 120 -560 {lab=vdda}
N 120 -560 540 -560 {lab=vdda}
N 120 -560 120 -530 {lab=vdda}
N 540 -560 540 -530 {lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=Mref l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -500 120 -530 {lab=vdda}
N 80 -500 60 -500 {lab=gl}
N 60 -500 60 -450 {lab=gl}
N 60 -450 120 -450 {lab=gl}
N 120 -470 120 -450 {lab=gl}
N 120 -450 280 -450 {lab=gl}
N 280 -450 400 -450 {lab=gl}
N 400 -450 540 -450 {lab=gl}
N 540 -450 660 -450 {lab=gl}
N 660 -450 760 -450 {lab=gl}
N 760 -450 820 -450 {lab=gl}
C {lab_pin.sym} 820 -450 0 1 {name=l2 sig_type=std_logic lab=gl}
T {Mref, Mu  w=6u l=3u
W/L 2: 10 uA at ~0.7 V Vsg,
18 um2 of gate each, so the gate
line settles within the fast-charge} -120 -620 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -400 0 0 {name=MNpin l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -400 0 0 {name=MPpin l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -450 280 -430 {lab=gl}
N 400 -450 400 -430 {lab=gl}
C {lab_pin.sym} 240 -400 0 0 {name=l3 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 360 -400 0 0 {name=l4 sig_type=std_logic lab=pdl}
C {lab_pin.sym} 280 -400 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -400 0 1 {name=l6 sig_type=std_logic lab=vdda}
N 280 -370 280 -340 {lab=iref}
N 400 -370 400 -340 {lab=iref}
N 280 -340 400 -340 {lab=iref}
C {lab_pin.sym} 280 -340 0 0 {name=l7 sig_type=std_logic lab=iref}
T {pin gate  w=2u l=0.13u
opens in power-down} 250 -320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -500 0 0 {name=MPpu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 -500 540 -530 {lab=vdda}
N 540 -470 540 -450 {lab=gl}
C {lab_pin.sym} 500 -500 0 0 {name=l8 sig_type=std_logic lab=pdb}
T {MPpu  w=1u l=0.13u
gl to vdda asleep} 470 -620 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 660 -420 0 0 {name=Ckick model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 660 -390 0 0 {name=l9 sig_type=std_logic lab=pdl}
T {Ckick  36u x 36u, ~1.9 pF
the fall of pdl kicks gl
~0.4 V down at wake-up} 600 -360 0 0 0.22 0.22 {}

T {Units, 10 uA each at 27 C} 60 -320 0 0 0.4 0.4 {}
C {lab_pin.sym} 80 -260 0 0 {name=l11 sig_type=std_logic lab=vdda}
N 80 -260 120 -260 {lab=vdda}
N 120 -260 320 -260 {lab=vdda}
N 320 -260 520 -260 {lab=vdda}
N 520 -260 720 -260 {lab=vdda}
N 720 -260 920 -260 {lab=vdda}
N 120 -260 120 -230 {lab=vdda}
N 320 -260 320 -230 {lab=vdda}
N 520 -260 520 -230 {lab=vdda}
N 720 -260 720 -230 {lab=vdda}
N 920 -260 920 -230 {lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=Mu[4:0] l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=Mu5 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=Mu[7:6] l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=Mu[11:8] l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=Mu[19:12] l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -200 120 -230 {lab=vdda}
N 320 -200 320 -230 {lab=vdda}
N 520 -200 520 -230 {lab=vdda}
N 720 -200 720 -230 {lab=vdda}
N 920 -200 920 -230 {lab=vdda}
C {lab_pin.sym} 80 -200 0 0 {name=l12 sig_type=std_logic lab=gl}
C {lab_pin.sym} 280 -200 0 0 {name=l13 sig_type=std_logic lab=g0}
C {lab_pin.sym} 480 -200 0 0 {name=l14 sig_type=std_logic lab=g1}
C {lab_pin.sym} 680 -200 0 0 {name=l15 sig_type=std_logic lab=g2}
C {lab_pin.sym} 880 -200 0 0 {name=l16 sig_type=std_logic lab=g3}
T {5 fixed} 60 -180 0 0 0.22 0.22 {}
T {bit 0} 260 -180 0 0 0.22 0.22 {}
T {bit 1, 2 units} 460 -180 0 0 0.22 0.22 {}
T {bit 2, 4 units} 660 -180 0 0 0.22 0.22 {}
T {bit 3, 8 units} 860 -180 0 0 0.22 0.22 {}
N 120 -170 120 -140 {lab=idac}
N 320 -170 320 -140 {lab=idac}
N 520 -170 520 -140 {lab=idac}
N 720 -170 720 -140 {lab=idac}
N 920 -170 920 -140 {lab=idac}
N 120 -140 320 -140 {lab=idac}
N 320 -140 520 -140 {lab=idac}
N 520 -140 720 -140 {lab=idac}
N 720 -140 920 -140 {lab=idac}
N 920 -140 1040 -140 {lab=idac}
C {lab_pin.sym} 1040 -140 0 1 {name=l17 sig_type=std_logic lab=idac}

T {Gate-line switches, one set for each code bit} 60 -60 0 0 0.4 0.4 {}
C {lab_pin.sym} 60 0 0 0 {name=l19 sig_type=std_logic lab=gl}
N 60 0 120 0 {lab=gl}
N 120 0 270 0 {lab=gl}
N 270 0 420 0 {lab=gl}
N 420 0 570 0 {lab=gl}
N 120 0 120 20 {lab=gl}
N 270 0 270 20 {lab=gl}
N 420 0 420 20 {lab=gl}
N 570 0 570 20 {lab=gl}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MNgb[3:0] l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 50 0 0 {name=MPgb[3:0] l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MNga[3:0] l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 50 0 0 {name=MPga[3:0] l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 0 {name=l20 sig_type=std_logic lab=c3l,c2l,c1l,c0l}
C {lab_pin.sym} 230 50 0 0 {name=l21 sig_type=std_logic lab=c3b,c2b,c1b,c0b}
C {lab_pin.sym} 380 50 0 0 {name=l22 sig_type=std_logic lab=cal}
C {lab_pin.sym} 530 50 0 0 {name=l23 sig_type=std_logic lab=cab}
C {lab_pin.sym} 120 50 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 50 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 50 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 50 0 1 {name=l27 sig_type=std_logic lab=vdda}
N 120 80 120 100 {lab=g3,g2,g1,g0}
N 270 80 270 100 {lab=g3,g2,g1,g0}
N 420 80 420 100 {lab=g3,g2,g1,g0}
N 570 80 570 100 {lab=g3,g2,g1,g0}
N 120 100 270 100 {lab=g3,g2,g1,g0}
N 270 100 420 100 {lab=g3,g2,g1,g0}
N 420 100 570 100 {lab=g3,g2,g1,g0}
C {lab_pin.sym} 570 100 0 1 {name=l28 sig_type=std_logic lab=g3,g2,g1,g0}
T {by bit  w=1u / 2u l=0.2u} 80 120 0 0 0.22 0.22 {}
T {by charge_all  w=1u / 2u l=0.2u} 380 120 0 0 0.22 0.22 {}
T {L 0.2u: less charge
dumped on gl as a group
turns on} 80 150 0 0 0.22 0.22 {}
C {lab_pin.sym} 720 0 0 0 {name=l29 sig_type=std_logic lab=vdda}
N 720 0 720 20 {lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 50 0 0 {name=MPgu[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 50 720 20 {lab=vdda}
C {lab_pin.sym} 680 50 0 0 {name=l30 sig_type=std_logic lab=c3l,c2l,c1l,c0l}
N 720 80 720 110 {lab=gu3,gu2,gu1,gu0}
N 720 110 720 140 {lab=gu3,gu2,gu1,gu0}
C {lab_pin.sym} 720 110 0 1 {name=l31 sig_type=std_logic lab=gu3,gu2,gu1,gu0}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 170 0 0 {name=MPgv[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l32 sig_type=std_logic lab=cal}
C {lab_pin.sym} 720 170 0 1 {name=l33 sig_type=std_logic lab=vdda}
N 720 200 720 230 {lab=g3,g2,g1,g0}
C {lab_pin.sym} 720 230 0 1 {name=l34 sig_type=std_logic lab=g3,g2,g1,g0}
T {hold  w=1u l=0.13u
group off at vdda} 780 200 0 0 0.22 0.22 {}

T {Base-current compensation} 1080 -640 0 0 0.4 0.4 {}
C {lab_pin.sym} 1140 -560 0 0 {name=l37 sig_type=std_logic lab=vdda}
N 1140 -560 1320 -560 {lab=vdda}
N 1320 -560 1460 -560 {lab=vdda}
N 1140 -560 1140 -530 {lab=vdda}
N 1320 -560 1320 -530 {lab=vdda}
N 1460 -560 1460 -530 {lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -500 0 0 {name=MPx l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 -500 1140 -530 {lab=vdda}
C {lab_pin.sym} 1100 -500 0 0 {name=l38 sig_type=std_logic lab=gl}
N 1140 -470 1140 -420 {lab=bx}
N 1140 -420 1140 -360 {lab=bx}
N 980 -420 1140 -420 {lab=bx}
N 1140 -420 1260 -420 {lab=bx}
C {lab_pin.sym} 1140 -420 0 1 {name=l61 sig_type=std_logic lab=bx}
N 980 -420 980 -360 {lab=bx}
N 1260 -420 1260 -330 {lab=bx}
N 1260 -330 1280 -330 {lab=bx}
C {sg13g2_pr/npn13G2.sym} 1120 -330 0 0 {name=Qc model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1100 -330 0 0 {name=l39 sig_type=std_logic lab=bb}
N 1140 -330 1140 -300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -330 0 0 {name=MNxpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -330 0 0 {name=l40 sig_type=std_logic lab=pdl}
N 980 -330 980 -300 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -330 0 0 {name=MNb l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 -330 1320 -300 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=MPb l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -500 1320 -530 {lab=vdda}
N 1280 -500 1260 -500 {lab=bd}
N 1260 -500 1260 -450 {lab=bd}
N 1260 -450 1320 -450 {lab=bd}
N 1320 -470 1320 -450 {lab=bd}
N 1320 -450 1320 -360 {lab=bd}
N 1320 -450 1400 -450 {lab=bd}
N 1400 -450 1400 -500 {lab=bd}
N 1400 -500 1420 -500 {lab=bd}
C {lab_pin.sym} 1400 -450 0 1 {name=l62 sig_type=std_logic lab=bd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -500 0 0 {name=MPb1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 -500 1460 -530 {lab=vdda}
N 1460 -470 1460 -420 {lab=bb}
C {lab_pin.sym} 1460 -420 0 1 {name=l41 sig_type=std_logic lab=bb}
C {sg13g2_pr/cap_cmim.sym} 1600 -420 0 0 {name=Cm model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -450 0 0 {name=l42 sig_type=std_logic lab=bx}
C {lab_pin.sym} 1600 -390 0 0 {name=l43 sig_type=std_logic lab=bb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -330 0 0 {name=MNk l=8u w=22u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -360 0 1 {name=l44 sig_type=std_logic lab=gl}
C {lab_pin.sym} 1700 -330 0 0 {name=l45 sig_type=std_logic lab=bx}
N 1740 -330 1740 -300 {lab=vss}
N 980 -300 980 -270 {lab=vss}
N 1140 -300 1140 -270 {lab=vss}
N 1320 -300 1320 -270 {lab=vss}
N 1740 -300 1740 -270 {lab=vss}
N 980 -270 1140 -270 {lab=vss}
N 1140 -270 1320 -270 {lab=vss}
N 1320 -270 1740 -270 {lab=vss}
C {lab_pin.sym} 980 -270 0 0 {name=l46 sig_type=std_logic lab=vss}
T {MPx  a unit copy into Qc} 1160 -620 0 0 0.22 0.22 {}
T {Qc  Nx=3: 3.3 uA an emitter,
the emitter density of Qref
at code 5} 1000 -250 0 0 0.22 0.22 {}
T {MNb  hv, w=2u l=8u: reads Qc's
base current, holds bx ~0.44 V} 1240 -250 0 0 0.22 0.22 {}
T {MPb, MPb1  w=1u l=1u: 1:1 mirror
back into Qc's base} 1340 -620 0 0 0.22 0.22 {}
T {Cm  7.3u x 7.3u, ~80 fF
splits the loop's poles} 1560 -500 0 0 0.22 0.22 {}
T {MNk  11 fingers of MNb: sinks
11 x Ib from gl, the base currents
of Qref (1) and Q1 (10)} 1640 -250 0 0 0.22 0.22 {}
T {MNxpd  clears Qc asleep} 860 -250 0 0 0.22 0.22 {}

T {Input inverters on vdda} 60 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MPinvpd1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MNinvpd1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPinvpd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MNinvpd2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MPinvca1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MNinvca1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPinvca2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MNinvca2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPinvc1[3:0] l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=MNinvc1[3:0] l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MPinvc2[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=MNinvc2[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 400 120 370 {lab=vdda}
N 320 400 320 370 {lab=vdda}
N 520 400 520 370 {lab=vdda}
N 720 400 720 370 {lab=vdda}
N 920 400 920 370 {lab=vdda}
N 1120 400 1120 370 {lab=vdda}
N 120 370 120 350 {lab=vdda}
N 320 370 320 350 {lab=vdda}
N 520 370 520 350 {lab=vdda}
N 720 370 720 350 {lab=vdda}
N 920 370 920 350 {lab=vdda}
N 1120 370 1120 350 {lab=vdda}
N 120 350 320 350 {lab=vdda}
N 320 350 520 350 {lab=vdda}
N 520 350 720 350 {lab=vdda}
N 720 350 920 350 {lab=vdda}
N 920 350 1120 350 {lab=vdda}
C {lab_pin.sym} 120 350 0 0 {name=l47 sig_type=std_logic lab=vdda}
N 120 480 120 510 {lab=vss}
N 320 480 320 510 {lab=vss}
N 520 480 520 510 {lab=vss}
N 720 480 720 510 {lab=vss}
N 920 480 920 510 {lab=vss}
N 1120 480 1120 510 {lab=vss}
N 120 510 120 530 {lab=vss}
N 320 510 320 530 {lab=vss}
N 520 510 520 530 {lab=vss}
N 720 510 720 530 {lab=vss}
N 920 510 920 530 {lab=vss}
N 1120 510 1120 530 {lab=vss}
N 120 530 320 530 {lab=vss}
N 320 530 520 530 {lab=vss}
N 520 530 720 530 {lab=vss}
N 720 530 920 530 {lab=vss}
N 920 530 1120 530 {lab=vss}
C {lab_pin.sym} 120 530 0 0 {name=l48 sig_type=std_logic lab=vss}
N 80 400 60 400 {lab=pd}
N 60 400 60 440 {lab=pd}
N 60 440 60 480 {lab=pd}
N 60 480 80 480 {lab=pd}
N 40 440 60 440 {lab=pd}
C {lab_pin.sym} 40 440 0 0 {name=l49 sig_type=std_logic lab=pd}
N 120 430 120 440 {lab=pdb}
N 120 440 120 450 {lab=pdb}
N 120 440 160 440 {lab=pdb}
C {lab_pin.sym} 160 440 0 1 {name=l50 sig_type=std_logic lab=pdb}
N 280 400 260 400 {lab=pdb}
N 260 400 260 440 {lab=pdb}
N 260 440 260 480 {lab=pdb}
N 260 480 280 480 {lab=pdb}
N 240 440 260 440 {lab=pdb}
C {lab_pin.sym} 240 440 0 0 {name=l51 sig_type=std_logic lab=pdb}
N 320 430 320 440 {lab=pdl}
N 320 440 320 450 {lab=pdl}
N 320 440 360 440 {lab=pdl}
C {lab_pin.sym} 360 440 0 1 {name=l52 sig_type=std_logic lab=pdl}
N 480 400 460 400 {lab=charge_all}
N 460 400 460 440 {lab=charge_all}
N 460 440 460 480 {lab=charge_all}
N 460 480 480 480 {lab=charge_all}
N 440 440 460 440 {lab=charge_all}
C {lab_pin.sym} 440 440 0 0 {name=l53 sig_type=std_logic lab=charge_all}
N 520 430 520 440 {lab=cab}
N 520 440 520 450 {lab=cab}
N 520 440 560 440 {lab=cab}
C {lab_pin.sym} 560 440 0 1 {name=l54 sig_type=std_logic lab=cab}
N 680 400 660 400 {lab=cab}
N 660 400 660 440 {lab=cab}
N 660 440 660 480 {lab=cab}
N 660 480 680 480 {lab=cab}
N 640 440 660 440 {lab=cab}
C {lab_pin.sym} 640 440 0 0 {name=l55 sig_type=std_logic lab=cab}
N 720 430 720 440 {lab=cal}
N 720 440 720 450 {lab=cal}
N 720 440 760 440 {lab=cal}
C {lab_pin.sym} 760 440 0 1 {name=l56 sig_type=std_logic lab=cal}
N 880 400 860 400 {lab=c3,c2,c1,c0}
N 860 400 860 440 {lab=c3,c2,c1,c0}
N 860 440 860 480 {lab=c3,c2,c1,c0}
N 860 480 880 480 {lab=c3,c2,c1,c0}
N 840 440 860 440 {lab=c3,c2,c1,c0}
C {lab_pin.sym} 840 440 0 0 {name=l57 sig_type=std_logic lab=c3,c2,c1,c0}
N 920 430 920 440 {lab=c3b,c2b,c1b,c0b}
N 920 440 920 450 {lab=c3b,c2b,c1b,c0b}
N 920 440 960 440 {lab=c3b,c2b,c1b,c0b}
C {lab_pin.sym} 960 440 0 1 {name=l58 sig_type=std_logic lab=c3b,c2b,c1b,c0b}
N 1080 400 1060 400 {lab=c3b,c2b,c1b,c0b}
N 1060 400 1060 440 {lab=c3b,c2b,c1b,c0b}
N 1060 440 1060 480 {lab=c3b,c2b,c1b,c0b}
N 1060 480 1080 480 {lab=c3b,c2b,c1b,c0b}
N 1040 440 1060 440 {lab=c3b,c2b,c1b,c0b}
C {lab_pin.sym} 1040 440 0 0 {name=l59 sig_type=std_logic lab=c3b,c2b,c1b,c0b}
N 1120 430 1120 440 {lab=c3l,c2l,c1l,c0l}
N 1120 440 1120 450 {lab=c3l,c2l,c1l,c0l}
N 1120 440 1160 440 {lab=c3l,c2l,c1l,c0l}
C {lab_pin.sym} 1160 440 0 1 {name=l60 sig_type=std_logic lab=c3l,c2l,c1l,c0l}
T {first stage  w=0.5u / 0.3u l=0.5u
long L: low leakage with the
input at vddd, 0.1 V under vdda} 60 560 0 0 0.22 0.22 {}
T {second stage  w=1u / 0.5u l=0.13u
drives the switch gates} 660 560 0 0 0.22 0.22 {}
