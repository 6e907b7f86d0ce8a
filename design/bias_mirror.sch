v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror.sch : replica resistors of the 1:10 mirror, R_f C_f filter, fc and pd switches} -400 -900 0 0 0.5 0.5 {}
T {Drawn by hand. Qref and its emitter resistor RE sit in lna_core, inside the Q1 array.
The replica, 10 x R_f and 10 x R_iso in series, feeds Qref's base (qb), so that Qref's
base drop (Ic/10/beta through 10 R) equals Q1's (Ic/beta through R_f and R_iso) at every beta.
fc shorts R_f for the fast charge, and its replica finger shorts the 10 x R_f chain.
pd pulls vbias and idac to vss (Q1 and Qref off). The switches are driven from local
inverters on vdda.} -400 -840 0 0 0.3 0.3 {}
C {iopin.sym} -400 -380 0 1 {name=p1 lab=idac}
C {opin.sym} 1200 250 0 0 {name=p2 lab=qb}
C {opin.sym} 1380 -220 0 0 {name=p3 lab=vbias}
C {ipin.sym} 0 550 0 0 {name=p4 lab=pd}
C {ipin.sym} 500 550 0 0 {name=p5 lab=fc}
C {iopin.sym} -100 440 0 1 {name=p6 lab=vdda}
C {iopin.sym} -100 660 0 1 {name=p7 lab=vss}
T {R_f  w=0.5u l=19.25u
~10 kohm: with C_f a corner
of 0.79 MHz at typ} 40 -340 0 0 0.25 0.25 {}
T {fc gate  MNfc w=10u, MPfc w=20u, l=0.13u, ng=10
ten fingers of the fcrep gate, so the bypass keeps 1:10} 380 -500 0 0 0.25 0.25 {}
T {C_f  4 x 58u x 58u, ~20 pF
KLayout cmim, the largest plate
under 1 MHz with R_f} 780 -60 0 0 0.25 0.25 {}
T {pd  w=1u l=0.13u each
MNpdv clears vbias,
MNpdr clears idac} 1280 -60 0 0 0.25 0.25 {}
T {Rrepf0..9  10 x R_f, w=0.5u l=19.25u each: the replica of R_f, same unit, same row} 60 30 0 0 0.25 0.25 {}
T {Rrepi0..9  10 x R_iso, w=0.5u l=13.5u each: the replica of R_iso in lna_core} 60 280 0 0 0.25 0.25 {}
T {fcrep  w=1u / 2u l=0.13u
one finger of the fc gate,
shorts the 10 x R_f chain} 1280 220 0 0 0.25 0.25 {}
T {pd1, fc1  w=0.5u / 0.3u l=0.5u
long L: low leakage with the input
at vddd, 0.1 V under vdda} 40 690 0 0 0.25 0.25 {}
T {pd2, fc2  w=1u / 0.5u l=0.13u
drive the switch gates
pdl, fcl and fcb} 600 690 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=Rf w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=Cf0 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=Cf1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=Cf2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=Cf3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 100 3 0 {name=Rrepf0 w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 100 3 0 {name=Rrepf1 w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 100 3 0 {name=Rrepf2 w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 100 3 0 {name=Rrepf3 w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 100 3 0 {name=Rrepf4 w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 100 3 0 {name=Rrepf5 w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 100 3 0 {name=Rrepf6 w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 800 100 3 0 {name=Rrepf7 w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 100 3 0 {name=Rrepf8 w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 100 3 0 {name=Rrepf9 w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 250 3 0 {name=Rrepi0 w=0.5u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 250 3 0 {name=Rrepi1 w=0.5u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 250 3 0 {name=Rrepi2 w=0.5u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 250 3 0 {name=Rrepi3 w=0.5u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 250 3 0 {name=Rrepi4 w=0.5u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 250 3 0 {name=Rrepi5 w=0.5u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 250 3 0 {name=Rrepi6 w=0.5u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 800 250 3 0 {name=Rrepi7 w=0.5u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 250 3 0 {name=Rrepi8 w=0.5u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 250 3 0 {name=Rrepi9 w=0.5u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MNfc l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MPfc l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MNfcrep l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 100 0 0 {name=MPfcrep l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=MNpdv l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=MNpdr l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MPinvpd1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=MNinvpd1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPinvpd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNinvpd2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPinvfc1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNinvfc1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPinvfc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNinvfc2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -400 -380 -100 -380 {lab=idac}
N -100 -380 0 -380 {lab=idac}
N 0 -380 420 -380 {lab=idac}
N 420 -380 580 -380 {lab=idac}
N 580 -380 1520 -380 {lab=idac}
N 1520 -380 1700 -380 {lab=idac}
N 0 -380 0 -330 {lab=idac}
N 420 -380 420 -330 {lab=idac}
N 580 -380 580 -330 {lab=idac}
N 1520 -380 1520 -180 {lab=idac}
N 1700 -380 1700 20 {lab=idac}
N -100 -380 -100 100 {lab=idac}
N -100 100 70 100 {lab=idac}
N 0 -270 0 -220 {lab=vbias}
N 420 -270 420 -220 {lab=vbias}
N 580 -270 580 -220 {lab=vbias}
N 0 -220 420 -220 {lab=vbias}
N 420 -220 580 -220 {lab=vbias}
N 580 -220 800 -220 {lab=vbias}
N 800 -220 900 -220 {lab=vbias}
N 900 -220 1000 -220 {lab=vbias}
N 1000 -220 1100 -220 {lab=vbias}
N 1100 -220 1320 -220 {lab=vbias}
N 1320 -220 1380 -220 {lab=vbias}
N 800 -220 800 -180 {lab=vbias}
N 900 -220 900 -180 {lab=vbias}
N 1000 -220 1000 -180 {lab=vbias}
N 1100 -220 1100 -180 {lab=vbias}
N 1320 -220 1320 -180 {lab=vbias}
N 800 -120 800 -80 {lab=vss}
N 900 -120 900 -80 {lab=vss}
N 1000 -120 1000 -80 {lab=vss}
N 1100 -120 1100 -80 {lab=vss}
N 1320 -120 1320 -80 {lab=vss}
N 1520 -120 1520 -80 {lab=vss}
N 760 -80 800 -80 {lab=vss}
N 800 -80 900 -80 {lab=vss}
N 900 -80 1000 -80 {lab=vss}
N 1000 -80 1100 -80 {lab=vss}
N 1100 -80 1320 -80 {lab=vss}
N 1320 -80 1520 -80 {lab=vss}
C {lab_pin.sym} 760 -80 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -300 0 0 {name=l2 sig_type=std_logic lab=fcl}
C {lab_pin.sym} 540 -300 0 0 {name=l3 sig_type=std_logic lab=fcb}
C {lab_pin.sym} 420 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -300 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 -150 0 0 {name=l6 sig_type=std_logic lab=pdl}
C {lab_pin.sym} 1480 -150 0 0 {name=l7 sig_type=std_logic lab=pdl}
C {lab_pin.sym} 1320 -150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -150 0 1 {name=l9 sig_type=std_logic lab=vss}
N 130 100 170 100 {lab=rf1}
N 230 100 270 100 {lab=rf2}
N 330 100 370 100 {lab=rf3}
N 430 100 470 100 {lab=rf4}
N 530 100 570 100 {lab=rf5}
N 630 100 670 100 {lab=rf6}
N 730 100 770 100 {lab=rf7}
N 830 100 870 100 {lab=rf8}
N 930 100 970 100 {lab=rf9}
C {lab_wire.sym} 150 100 0 0 {name=l10 sig_type=std_logic lab=rf1}
C {lab_wire.sym} 250 100 0 0 {name=l11 sig_type=std_logic lab=rf2}
C {lab_wire.sym} 350 100 0 0 {name=l12 sig_type=std_logic lab=rf3}
C {lab_wire.sym} 450 100 0 0 {name=l13 sig_type=std_logic lab=rf4}
C {lab_wire.sym} 550 100 0 0 {name=l14 sig_type=std_logic lab=rf5}
C {lab_wire.sym} 650 100 0 0 {name=l15 sig_type=std_logic lab=rf6}
C {lab_wire.sym} 750 100 0 0 {name=l16 sig_type=std_logic lab=rf7}
C {lab_wire.sym} 850 100 0 0 {name=l17 sig_type=std_logic lab=rf8}
C {lab_wire.sym} 950 100 0 0 {name=l18 sig_type=std_logic lab=rf9}
N 1030 100 1080 100 {lab=rmid}
N 1080 100 1080 180 {lab=rmid}
N 30 180 1080 180 {lab=rmid}
N 1080 180 1320 180 {lab=rmid}
N 1320 180 1480 180 {lab=rmid}
N 1320 130 1320 180 {lab=rmid}
N 1480 130 1480 180 {lab=rmid}
N 30 180 30 250 {lab=rmid}
N 30 250 70 250 {lab=rmid}
C {lab_wire.sym} 600 180 0 0 {name=l19 sig_type=std_logic lab=rmid}
N 130 250 170 250 {lab=ri1}
N 230 250 270 250 {lab=ri2}
N 330 250 370 250 {lab=ri3}
N 430 250 470 250 {lab=ri4}
N 530 250 570 250 {lab=ri5}
N 630 250 670 250 {lab=ri6}
N 730 250 770 250 {lab=ri7}
N 830 250 870 250 {lab=ri8}
N 930 250 970 250 {lab=ri9}
C {lab_wire.sym} 150 250 0 0 {name=l20 sig_type=std_logic lab=ri1}
C {lab_wire.sym} 250 250 0 0 {name=l21 sig_type=std_logic lab=ri2}
C {lab_wire.sym} 350 250 0 0 {name=l22 sig_type=std_logic lab=ri3}
C {lab_wire.sym} 450 250 0 0 {name=l23 sig_type=std_logic lab=ri4}
C {lab_wire.sym} 550 250 0 0 {name=l24 sig_type=std_logic lab=ri5}
C {lab_wire.sym} 650 250 0 0 {name=l25 sig_type=std_logic lab=ri6}
C {lab_wire.sym} 750 250 0 0 {name=l26 sig_type=std_logic lab=ri7}
C {lab_wire.sym} 850 250 0 0 {name=l27 sig_type=std_logic lab=ri8}
C {lab_wire.sym} 950 250 0 0 {name=l28 sig_type=std_logic lab=ri9}
N 1030 250 1200 250 {lab=qb}
N 1320 70 1320 20 {lab=idac}
N 1320 20 1480 20 {lab=idac}
N 1480 20 1700 20 {lab=idac}
N 1480 20 1480 70 {lab=idac}
C {lab_pin.sym} 1280 100 0 0 {name=l29 sig_type=std_logic lab=fcl}
C {lab_pin.sym} 1440 100 0 0 {name=l30 sig_type=std_logic lab=fcb}
C {lab_pin.sym} 1320 100 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 100 0 1 {name=l32 sig_type=std_logic lab=vdda}
N -100 440 120 440 {lab=vdda}
N 120 440 320 440 {lab=vdda}
N 320 440 620 440 {lab=vdda}
N 620 440 820 440 {lab=vdda}
N 120 440 120 470 {lab=vdda}
N 320 440 320 470 {lab=vdda}
N 620 440 620 470 {lab=vdda}
N 820 440 820 470 {lab=vdda}
N -100 660 120 660 {lab=vss}
N 120 660 320 660 {lab=vss}
N 320 660 620 660 {lab=vss}
N 620 660 820 660 {lab=vss}
N 120 630 120 660 {lab=vss}
N 320 630 320 660 {lab=vss}
N 620 630 620 660 {lab=vss}
N 820 630 820 660 {lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 500 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 500 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 500 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 600 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l40 sig_type=std_logic lab=vss}
N 0 550 60 550 {lab=pd}
N 60 500 80 500 {lab=pd}
N 60 600 80 600 {lab=pd}
N 60 500 60 550 {lab=pd}
N 60 550 60 600 {lab=pd}
N 120 530 120 550 {lab=pdb}
N 120 550 120 570 {lab=pdb}
N 120 550 260 550 {lab=pdb}
N 260 500 280 500 {lab=pdb}
N 260 600 280 600 {lab=pdb}
N 260 500 260 550 {lab=pdb}
N 260 550 260 600 {lab=pdb}
C {lab_wire.sym} 190 550 0 0 {name=l41 sig_type=std_logic lab=pdb}
N 320 530 320 550 {lab=pdl}
N 320 550 320 570 {lab=pdl}
N 320 550 420 550 {lab=pdl}
C {lab_pin.sym} 420 550 0 1 {name=l42 sig_type=std_logic lab=pdl}
N 500 550 560 550 {lab=fc}
N 560 500 580 500 {lab=fc}
N 560 600 580 600 {lab=fc}
N 560 500 560 550 {lab=fc}
N 560 550 560 600 {lab=fc}
N 620 530 620 550 {lab=fcb}
N 620 550 620 570 {lab=fcb}
N 620 550 760 550 {lab=fcb}
N 760 500 780 500 {lab=fcb}
N 760 600 780 600 {lab=fcb}
N 760 500 760 550 {lab=fcb}
N 760 550 760 600 {lab=fcb}
C {lab_wire.sym} 690 550 0 0 {name=l43 sig_type=std_logic lab=fcb}
N 820 530 820 550 {lab=fcl}
N 820 550 820 570 {lab=fcl}
N 820 550 920 550 {lab=fcl}
C {lab_pin.sym} 920 550 0 1 {name=l44 sig_type=std_logic lab=fcl}
