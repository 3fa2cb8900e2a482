v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WWL SELECT} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MWP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=SELA}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=wwl_n}
T {three in parallel, idle high} -80 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MWP2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l6 lab=SELB}
C {lab_pin.sym} 320 -150 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -120 0 1 {name=l8 lab=wwl_n}
T {as MWP1} 220 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MWP3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l10 lab=WREN}
C {lab_pin.sym} 620 -150 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -120 0 1 {name=l12 lab=wwl_n}
T {as MWP1} 520 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MWN1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=wwl_n}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=WREN}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l16 lab=wwl_s1}
T {late enable next to the output; the stack of three keeps idle leakage low} -80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MWN2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=wwl_s1}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=SELA}
C {lab_pin.sym} 320 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l20 lab=wwl_s2}
T {as MWN1} 220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MWN3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=wwl_s2}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=SELB}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l24 lab=VSS}
T {as MWN1} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MWDP w=2u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l26 lab=wwl_n}
C {lab_pin.sym} 920 -150 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 920 -120 0 1 {name=l28 lab=WWL}
T {32 access gates and the row wire; long channel for a third of the idle leakage, the write has slack} 820 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MWDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=WWL}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=wwl_n}
C {lab_pin.sym} 920 0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 30 0 1 {name=l32 lab=VSS}
T {holds WWL low against bitline coupling} 820 40 0 0 0.2 0.2 {}
T {RWL SELECT} 1300 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=MRP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1280 -150 0 0 {name=l34 lab=SELA}
C {lab_pin.sym} 1320 -150 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1320 -120 0 1 {name=l36 lab=rwl_n}
T {as MWP1} 1220 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=MRP2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1580 -150 0 0 {name=l38 lab=SELB}
C {lab_pin.sym} 1620 -150 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1620 -120 0 1 {name=l40 lab=rwl_n}
T {as MRP1} 1520 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -150 0 0 {name=MRP3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -180 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1880 -150 0 0 {name=l42 lab=RDEN}
C {lab_pin.sym} 1920 -150 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1920 -120 0 1 {name=l44 lab=rwl_n}
T {as MRP1} 1820 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MRN1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l45 lab=rwl_n}
C {lab_pin.sym} 1280 0 0 0 {name=l46 lab=RDEN}
C {lab_pin.sym} 1320 0 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 30 0 1 {name=l48 lab=rwl_s1}
T {as MWN1} 1220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MRN2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l49 lab=rwl_s1}
C {lab_pin.sym} 1580 0 0 0 {name=l50 lab=SELA}
C {lab_pin.sym} 1620 0 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1620 30 0 1 {name=l52 lab=rwl_s2}
T {as MRN1} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MRN3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l53 lab=rwl_s2}
C {lab_pin.sym} 1880 0 0 0 {name=l54 lab=SELB}
C {lab_pin.sym} 1920 0 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1920 30 0 1 {name=l56 lab=VSS}
T {as MRN1} 1820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -150 0 0 {name=MRDP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2180 -150 0 0 {name=l58 lab=rwl_n}
C {lab_pin.sym} 2220 -150 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2220 -120 0 1 {name=l60 lab=RWL}
T {32 read access gates, same load as WWL} 2120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MRDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l61 lab=RWL}
C {lab_pin.sym} 2180 0 0 0 {name=l62 lab=rwl_n}
C {lab_pin.sym} 2220 0 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2220 30 0 1 {name=l64 lab=VSS}
T {as MWDN} 2120 40 0 0 0.2 0.2 {}
T {CAPACITOR GATE SELECT} 2600 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -150 0 0 {name=MCP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -180 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2580 -150 0 0 {name=l66 lab=SELA}
C {lab_pin.sym} 2620 -150 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2620 -120 0 1 {name=l68 lab=cd_n}
T {as MWP1} 2520 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -150 0 0 {name=MCP2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -180 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2880 -150 0 0 {name=l70 lab=SELB}
C {lab_pin.sym} 2920 -150 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2920 -120 0 1 {name=l72 lab=cd_n}
T {as MCP1} 2820 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -150 0 0 {name=MCP3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -180 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 3180 -150 0 0 {name=l74 lab=CDEN}
C {lab_pin.sym} 3220 -150 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 3220 -120 0 1 {name=l76 lab=cd_n}
T {as MCP1} 3120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MCN1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l77 lab=cd_n}
C {lab_pin.sym} 2580 0 0 0 {name=l78 lab=CDEN}
C {lab_pin.sym} 2620 0 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2620 30 0 1 {name=l80 lab=cd_s1}
T {as MWN1} 2520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MCN2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l81 lab=cd_s1}
C {lab_pin.sym} 2880 0 0 0 {name=l82 lab=SELA}
C {lab_pin.sym} 2920 0 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2920 30 0 1 {name=l84 lab=cd_s2}
T {as MCN1} 2820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MCN3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l85 lab=cd_s2}
C {lab_pin.sym} 3180 0 0 0 {name=l86 lab=SELB}
C {lab_pin.sym} 3220 0 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 3220 30 0 1 {name=l88 lab=VSS}
T {as MCN1} 3120 40 0 0 0.2 0.2 {}
T {CD AND CDB DRIVERS} 3500 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -150 0 0 {name=MCDP w=2u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -180 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 3480 -150 0 0 {name=l90 lab=cd_n}
C {lab_pin.sym} 3520 -150 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 3520 -120 0 1 {name=l92 lab=CD}
T {strong: cuts the capacitor off before WWL rises; as long as MWDP, so CD keeps its lead} 3420 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MCDN w=0.3u l=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l93 lab=CD}
C {lab_pin.sym} 3480 0 0 0 {name=l94 lab=cd_n}
C {lab_pin.sym} 3520 0 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3520 30 0 1 {name=l96 lab=VSS}
T {weak: reconnects slowly to limit the charge-sharing surge} 3420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -150 0 0 {name=MCIP w=0.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -180 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 3780 -150 0 0 {name=l98 lab=cd_n}
C {lab_pin.sym} 3820 -150 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 3820 -120 0 1 {name=l100 lab=cd_p}
T {small: drives only MCBP and MCBN; long channel, idle off} 3720 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=MCIN w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l101 lab=cd_p}
C {lab_pin.sym} 3780 0 0 0 {name=l102 lab=cd_n}
C {lab_pin.sym} 3820 0 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 3820 30 0 1 {name=l104 lab=VSS}
T {as MCIP} 3720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -150 0 0 {name=MCBP w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -180 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 4080 -150 0 0 {name=l106 lab=cd_p}
C {lab_pin.sym} 4120 -150 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 4120 -120 0 1 {name=l108 lab=CDB}
T {weak: the CDB twin of MCDN} 4020 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 0 0 0 {name=MCBN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -30 0 1 {name=l109 lab=CDB}
C {lab_pin.sym} 4080 0 0 0 {name=l110 lab=cd_p}
C {lab_pin.sym} 4120 0 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 4120 30 0 1 {name=l112 lab=VSS}
T {strong: the CDB twin of MCDP} 4020 40 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=SELA}
C {iopin.sym} -300 -180 0 1 {name=p2 lab=SELB}
C {iopin.sym} -300 -160 0 1 {name=p3 lab=WREN}
C {iopin.sym} -300 -140 0 1 {name=p4 lab=RDEN}
C {iopin.sym} -300 -120 0 1 {name=p5 lab=CDEN}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=WWL}
C {iopin.sym} -300 -80 0 1 {name=p7 lab=RWL}
C {iopin.sym} -300 -60 0 1 {name=p8 lab=CD}
C {iopin.sym} -300 -40 0 1 {name=p9 lab=CDB}
C {iopin.sym} -300 -20 0 1 {name=p10 lab=VDD}
C {iopin.sym} -300 0 0 1 {name=p11 lab=VSS}
