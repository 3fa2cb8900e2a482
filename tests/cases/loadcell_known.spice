* bitcell with a 10 fF load on WWL alone
.subckt jacora_bitcell WWL RWL CD CDB WBL WBLB RBL RBLB VDD VSS
XPU1 q nq VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPD1 q nq VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPU2 nq q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPD2 nq q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRA1 RBLB RWL rs1 VSS sg13_lv_nmos w=0.5u
+ l=0.13u ng=1
XRD1 rs1 q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRA2 RBL RWL rs2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRD2 rs2 nq VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
CWWL WWL VSS 10f
.ends
