v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REPLICA CHAIN} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=START}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=n1}
T {0.2u: 115 mV split at SAE, ss, drawn cell} -80 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=START}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
T {two stages fewer give 55 mV, ff} -80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MP2 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 320 -150 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -120 0 1 {name=l12 lab=n2}
T {as MP1} 220 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l16 lab=VSS}
T {as MN1} 220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MP3 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 620 -150 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -120 0 1 {name=l20 lab=n3}
T {as MP2} 520 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l24 lab=VSS}
T {as MN2} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MP4 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l26 lab=n3}
C {lab_pin.sym} 920 -150 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 920 -120 0 1 {name=l28 lab=SAE}
T {as MP3} 820 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN4 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=SAE}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 920 0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 30 0 1 {name=l32 lab=VSS}
T {as MN3} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MP5 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 -150 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 1220 -150 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1220 -120 0 1 {name=l36 lab=n5}
T {l = 1u from here on} 1120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN5 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=n5}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 1220 0 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l40 lab=VSS}
T {CD_END waits for the latch to flip, with 0.7 ns to spare at ss} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=MP6 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1480 -150 0 0 {name=l42 lab=n5}
C {lab_pin.sym} 1520 -150 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1520 -120 0 1 {name=l44 lab=CD_END}
T {as MP5} 1420 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN6 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l45 lab=CD_END}
C {lab_pin.sym} 1480 0 0 0 {name=l46 lab=n5}
C {lab_pin.sym} 1520 0 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 30 0 1 {name=l48 lab=VSS}
T {as MN5} 1420 40 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=START}
C {iopin.sym} -300 -180 0 1 {name=p2 lab=SAE}
C {iopin.sym} -300 -160 0 1 {name=p3 lab=CD_END}
C {iopin.sym} -300 -140 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 -120 0 1 {name=p5 lab=VSS}
