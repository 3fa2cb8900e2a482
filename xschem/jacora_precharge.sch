v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRECHARGE} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPC1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=PRE_B}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=RBL}
T {restores a fully discharged RBL within 1 ns at ss} -80 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MPC2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l6 lab=PRE_B}
C {lab_pin.sym} 320 -150 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -120 0 1 {name=l8 lab=RBLB}
T {mirror of MPC1} 220 -110 0 0 0.2 0.2 {}
T {EQUALISER} 600 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MEQ w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l9 lab=RBLB}
C {lab_pin.sym} 580 -150 0 0 {name=l10 lab=PRE_B}
C {lab_pin.sym} 620 -150 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -120 0 1 {name=l12 lab=RBL}
T {evens out what the chargers leave} 520 -110 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=PRE_B}
C {iopin.sym} -300 -180 0 1 {name=p2 lab=RBL}
C {iopin.sym} -300 -160 0 1 {name=p3 lab=RBLB}
C {iopin.sym} -300 -140 0 1 {name=p4 lab=VDD}
