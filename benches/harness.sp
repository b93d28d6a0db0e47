.subckt igurin_harness CLK_IN CE_IN WE_IN A4_IN A3_IN A2_IN A1_IN A0_IN
+ D7_IN D6_IN D5_IN D4_IN D3_IN D2_IN D1_IN D0_IN MARGIN_IN SLEEP_IN
+ Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VBENCH VSS

* pin drivers on the bench supply, so the macro supply carries the macro alone
xbclk clk CLK_IN VBENCH VSS sg13g2_buf_1
xbce ce CE_IN VBENCH VSS sg13g2_buf_1
xbwe we WE_IN VBENCH VSS sg13g2_buf_1
xba4 a4 A4_IN VBENCH VSS sg13g2_buf_1
xba3 a3 A3_IN VBENCH VSS sg13g2_buf_1
xba2 a2 A2_IN VBENCH VSS sg13g2_buf_1
xba1 a1 A1_IN VBENCH VSS sg13g2_buf_1
xba0 a0 A0_IN VBENCH VSS sg13g2_buf_1
xbd7 d7 D7_IN VBENCH VSS sg13g2_buf_1
xbd6 d6 D6_IN VBENCH VSS sg13g2_buf_1
xbd5 d5 D5_IN VBENCH VSS sg13g2_buf_1
xbd4 d4 D4_IN VBENCH VSS sg13g2_buf_1
xbd3 d3 D3_IN VBENCH VSS sg13g2_buf_1
xbd2 d2 D2_IN VBENCH VSS sg13g2_buf_1
xbd1 d1 D1_IN VBENCH VSS sg13g2_buf_1
xbd0 d0 D0_IN VBENCH VSS sg13g2_buf_1
xbmargin margin MARGIN_IN VBENCH VSS sg13g2_buf_1
xbsleep sleep SLEEP_IN VBENCH VSS sg13g2_buf_1

xdut clk ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+ Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 margin sleep VDD VSS igurin_sram32x8

* output loads
xlq7 qb7 Q7 VBENCH VSS sg13g2_inv_1
xlq6 qb6 Q6 VBENCH VSS sg13g2_inv_1
xlq5 qb5 Q5 VBENCH VSS sg13g2_inv_1
xlq4 qb4 Q4 VBENCH VSS sg13g2_inv_1
xlq3 qb3 Q3 VBENCH VSS sg13g2_inv_1
xlq2 qb2 Q2 VBENCH VSS sg13g2_inv_1
xlq1 qb1 Q1 VBENCH VSS sg13g2_inv_1
xlq0 qb0 Q0 VBENCH VSS sg13g2_inv_1
cq7 Q7 VSS 10f
cq6 Q6 VSS 10f
cq5 Q5 VSS 10f
cq4 Q4 VSS 10f
cq3 Q3 VSS 10f
cq2 Q2 VSS 10f
cq1 Q1 VSS 10f
cq0 Q0 VSS 10f
.ends
