.subckt jacora_control CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AL0 AL1 AL2 AL3 WREN RDEN CDEN PRE_B WDEN SAE DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 VDD VSS

* CLOCK
* The latches get their own clock branch, so that their gate load stays off
* the path from CLK to the row enables. That path is two stages, CLK to
* clk_b and clk_b to start, so clk_b's driver is an inv_2.
xclk1 clk_b CLK VDD VSS sg13g2_inv_2
xclk2 clk_i clk_b VDD VSS sg13g2_inv_1

* ADDRESS AND DATA LATCH GATE
* The A and D latches open when CLK falls, but after a write only once WDEN
* has fallen, which waits for the replica WWL. Otherwise the next cycle's D
* and A would reach the write drivers and the decoder while the row is still
* open. EN and WE stay on the plain clock, because gating them by WDEN closes
* a loop through the write enables that the operating point does not solve.
xhold wden_b WDEN VDD VSS sg13g2_inv_1
xclkd clk_d clk_b wden_b VDD VSS sg13g2_nand2_1

* The D latches open only before a write. WE at the pin, set up with D,
* gates their clock branch, so a read cycle toggles neither the branch nor
* the latched data.
xwopen write_open wden_b WE VDD VSS sg13g2_and2_1
xclkw clk_w clk_b write_open VDD VSS sg13g2_nand2_2

* INPUT LATCHES
* Every latch is transparent while its gate is low and holds through the access phase.
xlen en_l EN clk_i VDD VDD VSS sg13g2_dllrq_1
xlwe we_l WE clk_i VDD VDD VSS sg13g2_dllrq_1
xla0 AL0 A0 clk_d VDD VDD VSS sg13g2_dllrq_1
xla1 AL1 A1 clk_d VDD VDD VSS sg13g2_dllrq_1
xla2 AL2 A2 clk_d VDD VDD VSS sg13g2_dllrq_1
xla3 AL3 A3 clk_d VDD VDD VSS sg13g2_dllrq_1
xld0 DL0 D0 clk_w VDD VDD VSS sg13g2_dllrq_1
xld1 DL1 D1 clk_w VDD VDD VSS sg13g2_dllrq_1
xld2 DL2 D2 clk_w VDD VDD VSS sg13g2_dllrq_1
xld3 DL3 D3 clk_w VDD VDD VSS sg13g2_dllrq_1
xld4 DL4 D4 clk_w VDD VDD VSS sg13g2_dllrq_1
xld5 DL5 D5 clk_w VDD VDD VSS sg13g2_dllrq_1
xld6 DL6 D6 clk_w VDD VDD VSS sg13g2_dllrq_1
xld7 DL7 D7 clk_w VDD VDD VSS sg13g2_dllrq_1
xld8 DL8 D8 clk_w VDD VDD VSS sg13g2_dllrq_1
xld9 DL9 D9 clk_w VDD VDD VSS sg13g2_dllrq_1
xld10 DL10 D10 clk_w VDD VDD VSS sg13g2_dllrq_1
xld11 DL11 D11 clk_w VDD VDD VSS sg13g2_dllrq_1
xld12 DL12 D12 clk_w VDD VDD VSS sg13g2_dllrq_1
xld13 DL13 D13 clk_w VDD VDD VSS sg13g2_dllrq_1
xld14 DL14 D14 clk_w VDD VDD VSS sg13g2_dllrq_1
xld15 DL15 D15 clk_w VDD VDD VSS sg13g2_dllrq_1

* ACCESS PHASE
* start is CLK and the latched EN, taken from clk_b in one gate (clk_b on the
* pull-up next to the output, as it comes last). The access phase ends one
* stage after clk_b rises, no later than the latches open.
xenb en_b en_l VDD VSS sg13g2_inv_1
xstart start en_b clk_b VDD VSS sg13g2_nor2_2
xweb we_b we_l VDD VSS sg13g2_inv_1
xrd rd_b start we_b VDD VSS sg13g2_nand2_1
xwrn wr_b start we_l VDD VSS sg13g2_nand2_1

* REPLICA TIMING
xchain start sae_tap cd_end VDD VSS jacora_replica_chain

* READ ENABLES
* SAE is the replica tap gated with the read phase and holds until CLK
* falls. RDEN, and with it RWL, ends once SAE has fired, so the read
* bitline stops discharging while the sense amplifier resolves on the split
* that the bitlines hold. RDEN keeps its own gate from start, because one
* more stage or a series pull-up before it delays RWL and costs split at SAE.
* SAE drives the 16 sense amplifiers (about 250 fF at idle, more once their
* tails conduct), so sae_n reaches it through three inverters of rising
* size, about 3.5 fan-out each; its last stage is two inv_16 in parallel.
* The tap and sae_n come first in their gates' stacks, next to the output.
* RDEN drives the 16 row drivers (about 35 fF): start reaches it through a
* nand2_2 and an inv_4, and we_b and sae_n are joined apart in an and2, which
* is settled before start rises and ends RDEN after sae_n falls.
xread read rd_b VDD VSS sg13g2_inv_1
xpre PRE_B rd_b VDD VSS sg13g2_inv_2
xsaeg sae_n sae_tap read VDD VSS sg13g2_nand2_1
xsae1 sae_1 sae_n VDD VSS sg13g2_inv_2
xsae2 sae_2 sae_1 VDD VSS sg13g2_inv_8
xsae SAE sae_2 VDD VSS sg13g2_inv_16
xsaeb SAE sae_2 VDD VSS sg13g2_inv_16
xrdeng rden_g we_b sae_n VDD VSS sg13g2_and2_1
xrdenb rden_b start rden_g VDD VSS sg13g2_nand2_2
xrden RDEN rden_b VDD VSS sg13g2_inv_4

* WRITE ENABLES
* WREN is set once CDEN is up and held until the access phase ends, so that
* WWL rises after CD and the capacitor is cut off before the drivers reach
* the latch.
xwr wr wr_b VDD VSS sg13g2_inv_1
xcdg cden_n wr_b cd_end VDD VSS sg13g2_nor2_1
xcden CDEN cden_n VDD VSS sg13g2_buf_2
xwset wren_n CDEN WREN wr VDD VSS sg13g2_o21ai_1
xwren WREN wren_n VDD VSS sg13g2_inv_2

* WRITE END
* WDEN rises with the write and falls only after a replica of the row's WWL
* has fallen, so that the drivers hold WBL and WBLB until the access devices
* are off. The replica row driver is always selected and carries the access
* gates of a row (32 x 0.4u) and its wire.
xreplica VDD VDD WREN VSS VSS wwl_replica rwl_replica cd_replica cdb_replica VDD VSS jacora_row_driver
xreplica_gates VSS wwl_replica VSS VSS sg13_lv_nmos w=12.8u l=0.13u ng=16
xwwlb wwl_replica_b wwl_replica VDD VSS sg13g2_inv_1
xwden WDEN wr_b wwl_replica_b VDD VSS sg13g2_nand2_2

* WIRE LOADS
xcw1 clk_w VSS cparasitic C=3f
xcw10 clk_d VSS cparasitic C=1f
xcw9 clk_i VSS cparasitic C=1f
xcw2 start VSS cparasitic C=1f
xcw3 rd_b VSS cparasitic C=1f
xcw4 wr_b VSS cparasitic C=1f
xcw5 sae_tap VSS cparasitic C=1f
xcw6 cd_end VSS cparasitic C=1f
xcw8 wwl_replica VSS cparasitic C=12f          ; one row of wire, as the real WWL
.ends
