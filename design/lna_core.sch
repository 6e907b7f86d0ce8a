v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core.sch : cascode core, coupling, tap and decaps} -400 -620 0 0 0.5 0.5 {}
T {Input device
Q1: 30 x npn13G2 Nx=10 (300 emitters). The nparams bench gives
Re(Zopt) = 50 ohm at 1 mA for the cascode stage with Le in place.
Separate instances, so mismatch is drawn per device.} -400 -560 0 0 0.3 0.3 {}
T {Cascode
Q2: 2 x npn13G2 Nx=10, 50 uA an emitter at 1 mA keeps its fT
far above 915 MHz and adds little capacitance at the tank.
Its base is held by Rcb and Ccb: 20 pF is 9 ohm at 915 MHz,
which keeps the base at low impedance for BVcer.} 300 -560 0 0 0.3 0.3 {}
T {Coupling and isolation
Cs = 2.5 pF keeps R_iso (Cs + Cin) below 0.1 us for wake-up.
R_iso = 20 kohm keeps its noise share under 0.02.} -400 -420 0 0 0.3 0.3 {}
T {Tank and tap
C1 and C2 transform 50 ohm to the tank Rp of Lload (17 nH, Q 10),
which is matched for the most output power at that Rp.
Ctrim centres the tank at 915 MHz with the mixer pair in place.
Rsh (rppd 1u x 3u) and MPsh load the tank at codes 8 to 15, so that
code 15 keeps about the gain of code 5 and Q2's peak Vce stays under
1.4 V at -25 dBm. MPinvc3 and MNinvc3 drive MPsh from c3 on vdda.} 300 -420 0 0 0.3 0.3 {}
T {Estimated wire loads
Cw_base 0.3 pF, Cw_c1 0.15 pF, Cw_emit 0.1 pF, Cw_tank 0.1 pF,
from the array pitch until the core is drawn.
sg13_lv devices are not used here.} -400 320 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=rfb}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vbias}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=emit}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=tank}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=rf_out}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=qc}
C {iopin.sym} -600 -60 0 0 {name=p9 lab=qb}
C {iopin.sym} -600 -30 0 0 {name=p10 lab=c3}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=vdda}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1[29:0] model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=c1}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=base}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=emit}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q2[1:0] model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=tank}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=cbase}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=c1}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=Rcb w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -230 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} -200 -170 0 0 {name=l10 lab=cbase}
C {sg13g2_pr/cap_cmim.sym} -120 -200 0 0 {name=Ccb[3:0] model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -230 0 0 {name=l11 lab=cbase}
C {lab_pin.sym} -120 -170 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 100 0 0 {name=Cs model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 70 0 0 {name=l13 lab=rfb}
C {lab_pin.sym} -300 130 0 0 {name=l14 lab=base}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=Riso w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l15 lab=vbias}
C {lab_pin.sym} -200 30 0 0 {name=l16 lab=base}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C1 model=cap_cmim w=30.3e-6 l=30.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l17 lab=tank}
C {lab_pin.sym} 200 -170 0 0 {name=l18 lab=rf_out}
C {sg13g2_pr/cap_cmim.sym} 280 -200 0 0 {name=C2 model=cap_cmim w=45.6e-6 l=45.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -230 0 0 {name=l19 lab=rf_out}
C {lab_pin.sym} 280 -170 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 -200 0 0 {name=Ctrim model=cap_cmim w=15.5e-6 l=15.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -230 0 0 {name=l21 lab=tank}
C {lab_pin.sym} 360 -170 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 100 0 0 {name=Qref[2:0] model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 170 70 0 0 {name=l31 lab=qc}
C {lab_pin.sym} 130 100 0 0 {name=l32 lab=qb}
C {lab_pin.sym} 170 130 0 0 {name=l33 lab=qe}
C {lab_pin.sym} 170 100 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 250 100 0 0 {name=RE w=12.4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 70 0 0 {name=l35 lab=qe}
C {lab_pin.sym} 250 130 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 450 -200 0 0 {name=Rsh w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -230 0 0 {name=l37 lab=tank}
C {lab_pin.sym} 450 -170 0 0 {name=l38 lab=shx}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -200 0 0 {name=MPsh l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -230 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 530 -200 0 0 {name=l40 lab=c3b}
C {lab_pin.sym} 570 -170 0 0 {name=l41 lab=shx}
C {lab_pin.sym} 570 -200 0 0 {name=l42 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -200 0 0 {name=MPinvc3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -230 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 630 -200 0 0 {name=l44 lab=c3}
C {lab_pin.sym} 670 -170 0 0 {name=l45 lab=c3b}
C {lab_pin.sym} 670 -200 0 0 {name=l46 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -100 0 0 {name=MNinvc3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -130 0 0 {name=l47 lab=c3b}
C {lab_pin.sym} 630 -100 0 0 {name=l48 lab=c3}
C {lab_pin.sym} 670 -70 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 670 -100 0 0 {name=l50 lab=vss}
C {capa.sym} -300 250 0 0 {name=Cw_base value=0.3p m=1}
C {lab_pin.sym} -300 220 0 0 {name=l23 lab=base}
C {lab_pin.sym} -300 280 0 0 {name=l24 lab=vss}
C {capa.sym} -200 250 0 0 {name=Cw_c1 value=0.15p m=1}
C {lab_pin.sym} -200 220 0 0 {name=l25 lab=c1}
C {lab_pin.sym} -200 280 0 0 {name=l26 lab=vss}
C {capa.sym} -100 250 0 0 {name=Cw_emit value=0.1p m=1}
C {lab_pin.sym} -100 220 0 0 {name=l27 lab=emit}
C {lab_pin.sym} -100 280 0 0 {name=l28 lab=vss}
C {capa.sym} 0 250 0 0 {name=Cw_tank value=0.1p m=1}
C {lab_pin.sym} 0 220 0 0 {name=l29 lab=tank}
C {lab_pin.sym} 0 280 0 0 {name=l30 lab=vss}
