.subckt jacora_column PRE_B WDEN SAE D WBL WBLB RBL RBLB Q VDD VSS

* LEAF BLOCKS
xprecharge PRE_B RBL RBLB VDD jacora_precharge
xwrite WDEN D WBL WBLB VDD VSS jacora_write_driver
xsense SAE RBL RBLB Q VDD VSS jacora_sense_amp

* WIRE LOADS
* PRE_B, WDEN and SAE cross every column, so each column carries one pitch (about 6 um) of them.
xcw_pre_b PRE_B VSS cparasitic C=0.8f
xcw_wden WDEN VSS cparasitic C=0.8f
xcw_sae SAE VSS cparasitic C=0.8f
xcw_d D VSS cparasitic C=2f             ; pin to driver, about 15 um
xcw_q Q VSS cparasitic C=2f             ; buffer to pin, about 15 um
xcw_rbl RBL VSS cparasitic C=0.6f       ; array edge to sense amplifier
xcw_rblb RBLB VSS cparasitic C=0.6f
xcw_wbl WBL VSS cparasitic C=0.6f       ; driver to array edge
xcw_wblb WBLB VSS cparasitic C=0.6f

.ends jacora_column
