* a leaf with two devices on SAE, one more off it, and a 10 fF wire on SAE
.subckt jacora_sense_amp SAE RBL RBLB Q VDD VSS
XT VSS SAE VSS VSS sg13_lv_nmos w=1.2u l=0.5u ng=1 pre_layout=0
XP VDD SAE VDD VDD sg13_lv_pmos ad=0.1p as=0.1p w=0.5u l=0.13u pre_layout=0
XO Q RBL VSS VSS sg13_lv_nmos w=1u l=0.13u
CSAE SAE VSS 10f
.ends
