v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTERS} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPD w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=data_b}
T {drives two NOR inputs} -80 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MND w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=data_b}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
T {half of MPD} -80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MPE w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=WDEN}
C {lab_pin.sym} 320 -150 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -120 0 1 {name=l12 lab=enable_b}
T {drives two NOR inputs} 220 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNE w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=enable_b}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=WDEN}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l16 lab=VSS}
T {half of MPE} 220 40 0 0 0.2 0.2 {}
T {NOR PREDRIVERS} 600 -260 0 0 0.4 0.4 {}
T {pull_bl high pulls WBL low, only with WDEN high} 600 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MPA1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l18 lab=enable_b}
C {lab_pin.sym} 620 -150 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -120 0 1 {name=l20 lab=stack_bl}
T {series pair, 2x the NMOS} 520 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPA2 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=stack_bl}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=D}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l24 lab=pull_bl}
T {same as MPA1} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNA1 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l25 lab=pull_bl}
C {lab_pin.sym} 580 150 0 0 {name=l26 lab=enable_b}
C {lab_pin.sym} 620 150 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 180 0 1 {name=l28 lab=VSS}
T {turns the driver off fast} 520 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNA2 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=pull_bl}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=D}
C {lab_pin.sym} 620 300 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 330 0 1 {name=l32 lab=VSS}
T {same as MNA1} 520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MPB1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l34 lab=enable_b}
C {lab_pin.sym} 920 -150 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 920 -120 0 1 {name=l36 lab=stack_blb}
T {mirror of MPA1} 820 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPB2 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=stack_blb}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=data_b}
C {lab_pin.sym} 920 0 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l40 lab=pull_blb}
T {mirror of MPA2} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MNB1 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l41 lab=pull_blb}
C {lab_pin.sym} 880 150 0 0 {name=l42 lab=enable_b}
C {lab_pin.sym} 920 150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 180 0 1 {name=l44 lab=VSS}
T {mirror of MNA1} 820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNB2 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l45 lab=pull_blb}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=data_b}
C {lab_pin.sym} 920 300 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 330 0 1 {name=l48 lab=VSS}
T {mirror of MNA2} 820 340 0 0 0.2 0.2 {}
T {BITLINE DRIVERS} 1200 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MPW1 w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -150 0 0 {name=l50 lab=pull_bl}
C {lab_pin.sym} 1220 -150 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 -120 0 1 {name=l52 lab=WBL}
T {holds WBL at VDD against the cell's low node} 1120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNW1 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=WBL}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=pull_bl}
C {lab_pin.sym} 1220 0 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l56 lab=VSS}
T {5x AX, so WBL stays near 0 during the rewrite} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=MPW2 w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1480 -150 0 0 {name=l58 lab=pull_blb}
C {lab_pin.sym} 1520 -150 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1520 -120 0 1 {name=l60 lab=WBLB}
T {mirror of MPW1} 1420 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNW2 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l61 lab=WBLB}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=pull_blb}
C {lab_pin.sym} 1520 0 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 30 0 1 {name=l64 lab=VSS}
T {mirror of MNW1} 1420 40 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=WDEN}
C {iopin.sym} -300 -180 0 1 {name=p2 lab=D}
C {iopin.sym} -300 -160 0 1 {name=p3 lab=WBL}
C {iopin.sym} -300 -140 0 1 {name=p4 lab=WBLB}
C {iopin.sym} -300 -120 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=VSS}
