* a netlist without the bitcell
.subckt jacora_precharge PRE_B RBL RBLB VDD
XP1 RBL PRE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
