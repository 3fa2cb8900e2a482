v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LATCH} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=PU1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=nq}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=q}
T {minimum, so that AX wins a write} -80 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=PD1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=nq}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
T {2x PU for hold SNM; small keeps the ratio up} -80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=PU2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=q}
C {lab_pin.sym} 320 -150 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -120 0 1 {name=l12 lab=nq}
T {mirror of PU1} 220 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=PD2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=nq}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=q}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l16 lab=VSS}
T {mirror of PD1} 220 40 0 0 0.2 0.2 {}
T {WRITE ACCESS} 600 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=AX1 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l17 lab=WBL}
C {lab_pin.sym} 580 -150 0 0 {name=l18 lab=WWL}
C {lab_pin.sym} 620 -150 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -120 0 1 {name=l20 lab=q}
T {rewrites q with 2 C_M attached} 520 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=AX2 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=WBLB}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=WWL}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l24 lab=nq}
T {mirror of AX1} 520 40 0 0 0.2 0.2 {}
T {CAPACITOR GATES} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=TN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=q}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=CDB}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=qc}
T {R_TG x C_M at the trip point: 349 ps tt, 9.3 ns ss (model, extracted cell)} -80 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=TP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=q}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=CD}
C {lab_pin.sym} 20 400 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l32 lab=qc}
T {carries the high side of qc} -80 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=TN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l33 lab=nq}
C {lab_pin.sym} 280 250 0 0 {name=l34 lab=CDB}
C {lab_pin.sym} 320 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 320 280 0 1 {name=l36 lab=nqc}
T {mirror of TN1} 220 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=TP2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l37 lab=nq}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=CD}
C {lab_pin.sym} 320 400 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 320 430 0 1 {name=l40 lab=nqc}
T {mirror of TP1} 220 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 330 0 0 {name=CM model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 300 0 1 {name=l41 lab=qc}
C {lab_pin.sym} 600 360 0 1 {name=l42 lab=nqc}
T {about 14 fF, the largest square that the 4.5 um row pitch holds} 520 380 0 0 0.2 0.2 {}
T {READ STACKS} 900 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=RA1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l43 lab=RBLB}
C {lab_pin.sym} 880 -150 0 0 {name=l44 lab=RWL}
C {lab_pin.sym} 920 -150 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 920 -120 0 1 {name=l46 lab=rs1}
T {read current sets the split at SAE} 820 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=RD1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l47 lab=rs1}
C {lab_pin.sym} 880 0 0 0 {name=l48 lab=q}
C {lab_pin.sym} 920 0 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 920 30 0 1 {name=l50 lab=VSS}
T {same as RA1; gate load on q only} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=RA2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l51 lab=RBL}
C {lab_pin.sym} 1180 -150 0 0 {name=l52 lab=RWL}
C {lab_pin.sym} 1220 -150 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 -120 0 1 {name=l54 lab=rs2}
T {mirror of RA1} 1120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=RD2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l55 lab=rs2}
C {lab_pin.sym} 1180 0 0 0 {name=l56 lab=nq}
C {lab_pin.sym} 1220 0 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l58 lab=VSS}
T {mirror of RD1} 1120 40 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=WWL}
C {iopin.sym} -300 -180 0 1 {name=p2 lab=RWL}
C {iopin.sym} -300 -160 0 1 {name=p3 lab=CD}
C {iopin.sym} -300 -140 0 1 {name=p4 lab=CDB}
C {iopin.sym} -300 -120 0 1 {name=p5 lab=WBL}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=WBLB}
C {iopin.sym} -300 -80 0 1 {name=p7 lab=RBL}
C {iopin.sym} -300 -60 0 1 {name=p8 lab=RBLB}
C {iopin.sym} -300 -40 0 1 {name=p9 lab=VDD}
C {iopin.sym} -300 -20 0 1 {name=p10 lab=VSS}
