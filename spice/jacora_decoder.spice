.subckt jacora_predecode A0 A1 A2 A3 SELA0 SELA1 SELA2 SELA3 SELB0 SELB1 SELB2 SELB3 VDD VSS
xi0 a0_b A0 VDD VSS sg13g2_inv_1
xi1 a1_b A1 VDD VSS sg13g2_inv_1
xi2 a2_b A2 VDD VSS sg13g2_inv_1
xi3 a3_b A3 VDD VSS sg13g2_inv_1
xsa0 SELA0 A0 A1 VDD VSS sg13g2_nor2_1
xsa1 SELA1 a0_b A1 VDD VSS sg13g2_nor2_1
xsa2 SELA2 A0 a1_b VDD VSS sg13g2_nor2_1
xsa3 SELA3 a0_b a1_b VDD VSS sg13g2_nor2_1
xsb0 SELB0 A2 A3 VDD VSS sg13g2_nor2_1
xsb1 SELB1 a2_b A3 VDD VSS sg13g2_nor2_1
xsb2 SELB2 A2 a3_b VDD VSS sg13g2_nor2_1
xsb3 SELB3 a2_b a3_b VDD VSS sg13g2_nor2_1
.ends

.subckt jacora_decoder VDD VSS A0 A1 A2 A3 WREN RDEN CDEN
+ WWL0 RWL0 CD0 CDB0 WWL1 RWL1 CD1 CDB1 WWL2 RWL2 CD2 CDB2 WWL3 RWL3 CD3 CDB3 WWL4 RWL4 CD4 CDB4 WWL5 RWL5 CD5 CDB5 WWL6 RWL6 CD6 CDB6 WWL7 RWL7 CD7 CDB7 WWL8 RWL8 CD8 CDB8 WWL9 RWL9 CD9 CDB9 WWL10 RWL10 CD10 CDB10 WWL11 RWL11 CD11 CDB11 WWL12 RWL12 CD12 CDB12 WWL13 RWL13 CD13 CDB13 WWL14 RWL14 CD14 CDB14 WWL15 RWL15 CD15 CDB15

* PREDECODE
xpre A0 A1 A2 A3 sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3 VDD VSS jacora_predecode

* Each select line runs the height of the 16 rows (about 100 um).
xcsa0 sela0 VSS cparasitic C=15f
xcsa1 sela1 VSS cparasitic C=15f
xcsa2 sela2 VSS cparasitic C=15f
xcsa3 sela3 VSS cparasitic C=15f
xcsb0 selb0 VSS cparasitic C=15f
xcsb1 selb1 VSS cparasitic C=15f
xcsb2 selb2 VSS cparasitic C=15f
xcsb3 selb3 VSS cparasitic C=15f

* ROW DRIVERS
xrow0 sela0 selb0 WREN RDEN CDEN WWL0 RWL0 CD0 CDB0 VDD VSS jacora_row_driver
xrow1 sela1 selb0 WREN RDEN CDEN WWL1 RWL1 CD1 CDB1 VDD VSS jacora_row_driver
xrow2 sela2 selb0 WREN RDEN CDEN WWL2 RWL2 CD2 CDB2 VDD VSS jacora_row_driver
xrow3 sela3 selb0 WREN RDEN CDEN WWL3 RWL3 CD3 CDB3 VDD VSS jacora_row_driver
xrow4 sela0 selb1 WREN RDEN CDEN WWL4 RWL4 CD4 CDB4 VDD VSS jacora_row_driver
xrow5 sela1 selb1 WREN RDEN CDEN WWL5 RWL5 CD5 CDB5 VDD VSS jacora_row_driver
xrow6 sela2 selb1 WREN RDEN CDEN WWL6 RWL6 CD6 CDB6 VDD VSS jacora_row_driver
xrow7 sela3 selb1 WREN RDEN CDEN WWL7 RWL7 CD7 CDB7 VDD VSS jacora_row_driver
xrow8 sela0 selb2 WREN RDEN CDEN WWL8 RWL8 CD8 CDB8 VDD VSS jacora_row_driver
xrow9 sela1 selb2 WREN RDEN CDEN WWL9 RWL9 CD9 CDB9 VDD VSS jacora_row_driver
xrow10 sela2 selb2 WREN RDEN CDEN WWL10 RWL10 CD10 CDB10 VDD VSS jacora_row_driver
xrow11 sela3 selb2 WREN RDEN CDEN WWL11 RWL11 CD11 CDB11 VDD VSS jacora_row_driver
xrow12 sela0 selb3 WREN RDEN CDEN WWL12 RWL12 CD12 CDB12 VDD VSS jacora_row_driver
xrow13 sela1 selb3 WREN RDEN CDEN WWL13 RWL13 CD13 CDB13 VDD VSS jacora_row_driver
xrow14 sela2 selb3 WREN RDEN CDEN WWL14 RWL14 CD14 CDB14 VDD VSS jacora_row_driver
xrow15 sela3 selb3 WREN RDEN CDEN WWL15 RWL15 CD15 CDB15 VDD VSS jacora_row_driver
.ends
