v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM} 0 -260 0 0 0.4 0.4 {}
T {set_b falls when RBL is above RBLB} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MTAIL w=2.4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 600 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 630 0 1 {name=l4 lab=VSS}
T {evaluation current: 1.2u took 1.7 ns SAE to Q at ss} -80 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MIN1 w=5u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l5 lab=mid_set}
C {lab_pin.sym} -20 450 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} 20 450 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l8 lab=tail}
T {2.5 um2, a smaller share of the offset than MNL1 per um2} -80 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=MIN2 w=5u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l9 lab=mid_reset}
C {lab_pin.sym} 280 450 0 0 {name=l10 lab=RBLB}
C {lab_pin.sym} 320 450 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l12 lab=tail}
T {mirror of MIN1} 220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNL1 w=9u l=0.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=set_b}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=reset_b}
C {lab_pin.sym} 20 300 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l16 lab=mid_set}
T {3.6 um2: counts about 1.8x in the offset, drain charge sets the read energy} -80 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNL2 w=9u l=0.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l17 lab=reset_b}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=set_b}
C {lab_pin.sym} 320 300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 330 0 1 {name=l20 lab=mid_reset}
T {mirror of MNL1} 220 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MPL1 w=5u l=0.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=reset_b}
C {lab_pin.sym} 20 150 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l24 lab=set_b}
T {2 um2: its share of the offset is largest at ff} -80 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MPL2 w=5u l=0.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 280 150 0 0 {name=l26 lab=set_b}
C {lab_pin.sym} 320 150 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 320 180 0 1 {name=l28 lab=reset_b}
T {mirror of MPL1} 220 190 0 0 0.2 0.2 {}
T {RESET} 600 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MRS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 620 150 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 620 180 0 1 {name=l32 lab=set_b}
T {resets the output in the 1 ns low phase} 520 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=MRS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 880 150 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 920 150 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 920 180 0 1 {name=l36 lab=reset_b}
T {mirror of MRS1} 820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MRM1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 620 300 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 620 330 0 1 {name=l40 lab=mid_set}
T {clears the last decision from mid_set} 520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MRM2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 920 300 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 920 330 0 1 {name=l44 lab=mid_reset}
T {mirror of MRM1} 820 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MEQ w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l129 lab=set_b}
C {lab_pin.sym} 580 450 0 0 {name=l130 lab=SAE}
C {lab_pin.sym} 620 450 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 620 480 0 1 {name=l132 lab=reset_b}
T {equalizes the outputs in reset. Without it the last decision left 27 mV of hysteresis at ff} 520 490 0 0 0.2 0.2 {}
T {SR LATCH} 1200 -260 0 0 0.4 0.4 {}
T {the inverters give set_b and reset_b a load that the latch state does not change} 1200 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MPIS w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 -150 0 0 {name=l46 lab=set_b}
C {lab_pin.sym} 1220 -150 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 -120 0 1 {name=l48 lab=set}
T {low trip, clear of the common-mode dip} 1120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNIS w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 lab=set}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=set_b}
C {lab_pin.sym} 1220 0 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l52 lab=VSS}
T {fast set edge} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=MPIR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1480 -150 0 0 {name=l54 lab=reset_b}
C {lab_pin.sym} 1520 -150 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1520 -120 0 1 {name=l56 lab=reset}
T {mirror of MPIS} 1420 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNIR w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l57 lab=reset}
C {lab_pin.sym} 1480 0 0 0 {name=l58 lab=reset_b}
C {lab_pin.sym} 1520 0 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 30 0 1 {name=l60 lab=VSS}
T {mirror of MNIS} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MPS1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 150 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 1220 150 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 180 0 1 {name=l64 lab=stack_set}
T {series pair, 2.5x the NMOS} 1120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPS2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l65 lab=stack_set}
C {lab_pin.sym} 1180 300 0 0 {name=l66 lab=latch_b}
C {lab_pin.sym} 1220 300 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1220 330 0 1 {name=l68 lab=latch}
T {same as MPS1} 1120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=MNS1 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l69 lab=latch}
C {lab_pin.sym} 1180 450 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 1220 450 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 480 0 1 {name=l72 lab=VSS}
T {clears latch on a zero} 1120 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNS2 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l73 lab=latch}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=latch_b}
C {lab_pin.sym} 1220 600 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 630 0 1 {name=l76 lab=VSS}
T {same as MNS1} 1120 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=MPR1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1480 150 0 0 {name=l78 lab=set}
C {lab_pin.sym} 1520 150 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1520 180 0 1 {name=l80 lab=stack_reset}
T {mirror of MPS1} 1420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MPR2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l81 lab=stack_reset}
C {lab_pin.sym} 1480 300 0 0 {name=l82 lab=latch}
C {lab_pin.sym} 1520 300 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1520 330 0 1 {name=l84 lab=latch_b}
T {mirror of MPS2} 1420 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=MNR1 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 1 {name=l85 lab=latch_b}
C {lab_pin.sym} 1480 450 0 0 {name=l86 lab=set}
C {lab_pin.sym} 1520 450 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 480 0 1 {name=l88 lab=VSS}
T {mirror of MNS1} 1420 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNR2 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l89 lab=latch_b}
C {lab_pin.sym} 1480 600 0 0 {name=l90 lab=latch}
C {lab_pin.sym} 1520 600 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1520 630 0 1 {name=l92 lab=VSS}
T {mirror of MNS2} 1420 640 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 1800 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=MPO1 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1780 -150 0 0 {name=l94 lab=latch}
C {lab_pin.sym} 1820 -150 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1820 -120 0 1 {name=l96 lab=q_b}
T {sharp q_b edge from the latch} 1720 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNO1 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l97 lab=q_b}
C {lab_pin.sym} 1780 0 0 0 {name=l98 lab=latch}
C {lab_pin.sym} 1820 0 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1820 30 0 1 {name=l100 lab=VSS}
T {half of MPO1} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -150 0 0 {name=MPO2 w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 2080 -150 0 0 {name=l102 lab=q_b}
C {lab_pin.sym} 2120 -150 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2120 -120 0 1 {name=l104 lab=Q}
T {drives the output pin and its wire} 2020 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNO2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l105 lab=Q}
C {lab_pin.sym} 2080 0 0 0 {name=l106 lab=q_b}
C {lab_pin.sym} 2120 0 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 30 0 1 {name=l108 lab=VSS}
T {half of MPO2} 2020 40 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=SAE}
C {iopin.sym} -300 -180 0 1 {name=p2 lab=RBL}
C {iopin.sym} -300 -160 0 1 {name=p3 lab=RBLB}
C {iopin.sym} -300 -140 0 1 {name=p4 lab=Q}
C {iopin.sym} -300 -120 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=VSS}
