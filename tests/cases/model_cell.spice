* bitcell devices in an order of their own, for the model's device search
.subckt jacora_bitcell WWL RWL CD CDB WBL WBLB RBL RBLB VDD VSS
X0 qc CDB q VSS sg13_lv_nmos w=0.3u l=0.13u
X1 q CD qc VDD sg13_lv_pmos w=0.3u l=0.13u
X2 VDD q nq VDD sg13_lv_pmos w=0.15u l=0.13u
X3 WBLB WWL nq VSS sg13_lv_nmos w=0.4u l=0.13u
X4 rs1 q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X5 nq q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X6 nqc CDB nq VSS sg13_lv_nmos w=0.3u l=0.13u
X7 VSS nq q VSS sg13_lv_nmos
+ w=0.3u l=0.13u
X8 nqc CD nq VDD sg13_lv_pmos w=0.3u l=0.13u
X9 q WWL WBL VSS sg13_lv_nmos w=0.4u l=0.13u
X10 VDD nq q VDD sg13_lv_pmos w=0.15u l=0.13u
X11 rs2 nq VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X12 qc nqc cap_cmim l=3u w=3u
Cw0 q nq 5.0e-16
.ends jacora_bitcell
