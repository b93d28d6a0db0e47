.subckt igurin_sram32x8 CLK CE WE A4 A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0
+ Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 MARGIN SLEEP VDD VSS

* always-on domain, on VDD
xsleep SLEEP sleepi sleepb VDD VSS igurin_sleep_buffer
xhead sleepi good headon VDD vddp VSS igurin_header
xgood vddp sleepb good VDD VSS igurin_vddp_detector
xblock headon sleepb ceb block ceok wlen wen VDD VSS igurin_blocking
xclamp block wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 VSS igurin_wordline_clamp
xiso block Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VSS igurin_q_isolation

* input latches, like the rest of the periphery on the gated rail VDDP
xlce CE latch_en ce_q ceb vddp VSS igurin_input_latch
xlwe WE latch_en we_q web vddp VSS igurin_input_latch
xla4 A4 latch_en a4_q ab4 vddp VSS igurin_input_latch
xla3 A3 latch_en a3_q ab3 vddp VSS igurin_input_latch
xla2 A2 latch_en a2_q ab2 vddp VSS igurin_input_latch
xla1 A1 latch_en a1_q ab1 vddp VSS igurin_input_latch
xla0 A0 latch_en a0_q ab0 vddp VSS igurin_input_latch
xld7 D7 latch_en din7 dinb7 vddp VSS igurin_input_latch
xld6 D6 latch_en din6 dinb6 vddp VSS igurin_input_latch
xld5 D5 latch_en din5 dinb5 vddp VSS igurin_input_latch
xld4 D4 latch_en din4 dinb4 vddp VSS igurin_input_latch
xld3 D3 latch_en din3 dinb3 vddp VSS igurin_input_latch
xld2 D2 latch_en din2 dinb2 vddp VSS igurin_input_latch
xld1 D1 latch_en din1 dinb1 vddp VSS igurin_input_latch
xld0 D0 latch_en din0 dinb0 vddp VSS igurin_input_latch

* control and sense timer
xctl CLK ceok we_q a0_q MARGIN pchb wlen sae wen rselb1 rselb0 wsel1 wsel0 le latch_en block vddp VSS
+ igurin_control

* row decoder and array
xdec a4_q a3_q a2_q a1_q ab4 ab3 ab2 ab1 wlen
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 vddp VSS igurin_row_decoder
xarray bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 VDD VSS igurin_array

* column pairs, bits 2k and 2k+1 in pair k, each bit on columns 2i and 2i+1
xpair3 bl12 blb12 bl13 blb13 din6 so6 sob6
+ bl14 blb14 bl15 blb15 din7 so7 sob7
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vddp VSS igurin_column_pair
xpair2 bl8 blb8 bl9 blb9 din4 so4 sob4
+ bl10 blb10 bl11 blb11 din5 so5 sob5
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vddp VSS igurin_column_pair
xpair1 bl4 blb4 bl5 blb5 din2 so2 sob2
+ bl6 blb6 bl7 blb7 din3 so3 sob3
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vddp VSS igurin_column_pair
xpair0 bl0 blb0 bl1 blb1 din0 so0 sob0
+ bl2 blb2 bl3 blb3 din1 so1 sob1
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vddp VSS igurin_column_pair

* output latches
xlq7 so7 sob7 le block Q7 vddp VSS igurin_output_latch
xlq6 so6 sob6 le block Q6 vddp VSS igurin_output_latch
xlq5 so5 sob5 le block Q5 vddp VSS igurin_output_latch
xlq4 so4 sob4 le block Q4 vddp VSS igurin_output_latch
xlq3 so3 sob3 le block Q3 vddp VSS igurin_output_latch
xlq2 so2 sob2 le block Q2 vddp VSS igurin_output_latch
xlq1 so1 sob1 le block Q1 vddp VSS igurin_output_latch
xlq0 so0 sob0 le block Q0 vddp VSS igurin_output_latch

* wire loads at 0.2 fF/um of minimum metal2 with neighbours
* control lines run about 20 um from the control to the column pairs, whose own tracks are extracted
cpchb pchb VSS 4f
csae sae VSS 4f
cwen wen VSS 4f
crselb1 rselb1 VSS 4f
crselb0 rselb0 VSS 4f
cwsel1 wsel1 VSS 4f
cwsel0 wsel0 VSS 4f
* output latch enable runs under the eight output latches, about 70 um
cle le VSS 14f
* block runs to the sixteen clamps beside the decoder, about 40 um
cblock block VSS 8f
* latch enable reaches 15 latches along the edge, about 80 um
clatch_en latch_en VSS 16f
* wordline enable runs the decoder height, 16 rows of about 2 um
cwlen wlen VSS 8f
* address lines into the predecode, about 20 um each
ca4 a4 VSS 4f
ca3 a3 VSS 4f
ca2 a2 VSS 4f
ca1 a1 VSS 4f
cab4 ab4 VSS 4f
cab3 ab3 VSS 4f
cab2 ab2 VSS 4f
cab1 ab1 VSS 4f
* data lines from the latches to the write drivers, about 30 um
cdin7 din7 VSS 6f
cdin6 din6 VSS 6f
cdin5 din5 VSS 6f
cdin4 din4 VSS 6f
cdin3 din3 VSS 6f
cdin2 din2 VSS 6f
cdin1 din1 VSS 6f
cdin0 din0 VSS 6f
* sense outputs to the output latches, about 10 um
cso7 so7 VSS 2f
csob7 sob7 VSS 2f
cso6 so6 VSS 2f
csob6 sob6 VSS 2f
cso5 so5 VSS 2f
csob5 sob5 VSS 2f
cso4 so4 VSS 2f
csob4 sob4 VSS 2f
cso3 so3 VSS 2f
csob3 sob3 VSS 2f
cso2 so2 VSS 2f
csob2 sob2 VSS 2f
cso1 so1 VSS 2f
csob1 sob1 VSS 2f
cso0 so0 VSS 2f
csob0 sob0 VSS 2f
.ends
