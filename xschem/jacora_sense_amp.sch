v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM} 0 -260 0 0 0.4 0.4 {}
T {set_b falls when RBL is above RBLB} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MTAIL w=2.4u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 600 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 630 0 1 {name=l4 lab=VSS}
T {evaluation current: at half the width the decision took 0.12 ns longer at tt} -80 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MIN1 w=6u l=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l5 lab=mid_set}
C {lab_pin.sym} -20 450 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} 20 450 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l8 lab=tail}
T {3.6 um2: its channel charge costs read energy like a latch device's} -80 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=MIN2 w=6u l=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l9 lab=mid_reset}
C {lab_pin.sym} 280 450 0 0 {name=l10 lab=RBLB}
C {lab_pin.sym} 320 450 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l12 lab=tail}
T {mirror of MIN1} 220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNL1 w=6u l=0.51u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=set_b}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=reset_b}
C {lab_pin.sym} 20 300 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l16 lab=mid_set}
T {3.06 um2: the largest share of the offset. With the three pairs 35 % smaller, sigma reached 8.8 mV at ff} -80 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNL2 w=6u l=0.51u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l17 lab=reset_b}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=set_b}
C {lab_pin.sym} 320 300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 330 0 1 {name=l20 lab=mid_reset}
T {mirror of MNL1} 220 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MPL1 w=3u l=0.52u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=reset_b}
C {lab_pin.sym} 20 150 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l24 lab=set_b}
T {1.56 um2: the smallest share of the offset, and a shallow common-mode dip} -80 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MPL2 w=3u l=0.52u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {resets the output in a 1.5 ns low phase} 520 190 0 0 0.2 0.2 {}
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
T {NAND SR LATCH} 1200 -260 0 0 0.4 0.4 {}
T {set_b and reset_b reach the VSS-side NMOS, whose channel sits at VSS whatever the latch holds} 1200 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MPS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 1180 -150 0 0 {name=l201 lab=set_b}
C {lab_pin.sym} 1220 -150 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 1220 -120 0 1 {name=l203 lab=latch}
T {pulls latch up. At 0.35u, with smaller pairs, it gave 2.2 mV of hysteresis at sf} 1120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPSF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l205 lab=latch_b}
C {lab_pin.sym} 1220 0 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l207 lab=latch}
T {holds latch high} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MNSF w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l208 lab=latch}
C {lab_pin.sym} 1180 150 0 0 {name=l209 lab=latch_b}
C {lab_pin.sym} 1220 150 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1220 180 0 1 {name=l211 lab=stack_set}
T {holds latch low} 1120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l212 lab=stack_set}
C {lab_pin.sym} 1180 300 0 0 {name=l213 lab=set_b}
C {lab_pin.sym} 1220 300 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1220 330 0 1 {name=l215 lab=VSS}
T {trips low, below the losing output's dip} 1120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=MPR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 1480 -150 0 0 {name=l217 lab=reset_b}
C {lab_pin.sym} 1520 -150 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 1520 -120 0 1 {name=l219 lab=latch_b}
T {mirror of MPS} 1420 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPRF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l221 lab=latch}
C {lab_pin.sym} 1520 0 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l223 lab=latch_b}
T {mirror of MPSF} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MNRF w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l224 lab=latch_b}
C {lab_pin.sym} 1480 150 0 0 {name=l225 lab=latch}
C {lab_pin.sym} 1520 150 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 1520 180 0 1 {name=l227 lab=stack_reset}
T {mirror of MNSF} 1420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNR w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l228 lab=stack_reset}
C {lab_pin.sym} 1480 300 0 0 {name=l229 lab=reset_b}
C {lab_pin.sym} 1520 300 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 1520 330 0 1 {name=l231 lab=VSS}
T {mirror of MNS} 1420 340 0 0 0.2 0.2 {}
T {Q DRIVER} 1800 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=MPO w=1.2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 1780 -150 0 0 {name=l233 lab=latch_b}
C {lab_pin.sym} 1820 -150 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 1820 -120 0 1 {name=l235 lab=Q}
T {drives the pin and an inv_2 in 50 ps} 1720 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNO w=0.6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l236 lab=Q}
C {lab_pin.sym} 1780 0 0 0 {name=l237 lab=latch_b}
C {lab_pin.sym} 1820 0 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 1820 30 0 1 {name=l239 lab=VSS}
T {half of MPO} 1720 40 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=SAE}
C {iopin.sym} -300 -180 0 1 {name=p2 lab=RBL}
C {iopin.sym} -300 -160 0 1 {name=p3 lab=RBLB}
C {iopin.sym} -300 -140 0 1 {name=p4 lab=Q}
C {iopin.sym} -300 -120 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=VSS}
