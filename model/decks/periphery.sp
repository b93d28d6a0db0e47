igurin model, control and row timing with their real loads
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* pins through kit buffers, reads of word 31, normal mode then margin mode
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
vce ce_src 0 {vdd}
vwe we_src 0 0
vadr adr_src 0 {vdd}
vmargin margin_src 0 pwl(0 0 22n 0 22.1n {vdd})
xbclk clk clk_src vbench 0 sg13g2_buf_1
xbce ce_pin ce_src vbench 0 sg13g2_buf_1
xbwe we_pin we_src vbench 0 sg13g2_buf_1
xbadr adr_pin adr_src vbench 0 sg13g2_buf_1
xbmargin margin margin_src vbench 0 sg13g2_buf_1

* input latches as in the macro, data latches as latch_en load
xlce ce_pin latch_en ce ceb vdd 0 igurin_input_latch
xlwe we_pin latch_en we web vdd 0 igurin_input_latch
xla4 adr_pin latch_en a4 ab4 vdd 0 igurin_input_latch
xla3 adr_pin latch_en a3 ab3 vdd 0 igurin_input_latch
xla2 adr_pin latch_en a2 ab2 vdd 0 igurin_input_latch
xla1 adr_pin latch_en a1 ab1 vdd 0 igurin_input_latch
xla0 adr_pin latch_en a0 ab0 vdd 0 igurin_input_latch
xld7 we_pin latch_en din7 dinb7 vdd 0 igurin_input_latch
xld6 we_pin latch_en din6 dinb6 vdd 0 igurin_input_latch
xld5 we_pin latch_en din5 dinb5 vdd 0 igurin_input_latch
xld4 we_pin latch_en din4 dinb4 vdd 0 igurin_input_latch
xld3 we_pin latch_en din3 dinb3 vdd 0 igurin_input_latch
xld2 we_pin latch_en din2 dinb2 vdd 0 igurin_input_latch
xld1 we_pin latch_en din1 dinb1 vdd 0 igurin_input_latch
xld0 we_pin latch_en din0 dinb0 vdd 0 igurin_input_latch

xctl clk ce we a0 margin pchb wlen sae wen rselb1 rselb0 wsel1 wsel0 le latch_en 0 vdd 0 igurin_control

* row decoder with the selected row of cells
xdec a4 a3 a2 a1 ab4 ab3 ab2 ab1 wlen
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 vdd 0 igurin_row_decoder
xrow0 bl0 blb0 wl15 vdd 0 igurin_bitcell
xrow1 bl1 blb1 wl15 vdd 0 igurin_bitcell
xrow2 bl2 blb2 wl15 vdd 0 igurin_bitcell
xrow3 bl3 blb3 wl15 vdd 0 igurin_bitcell
xrow4 bl4 blb4 wl15 vdd 0 igurin_bitcell
xrow5 bl5 blb5 wl15 vdd 0 igurin_bitcell
xrow6 bl6 blb6 wl15 vdd 0 igurin_bitcell
xrow7 bl7 blb7 wl15 vdd 0 igurin_bitcell
xrow8 bl8 blb8 wl15 vdd 0 igurin_bitcell
xrow9 bl9 blb9 wl15 vdd 0 igurin_bitcell
xrow10 bl10 blb10 wl15 vdd 0 igurin_bitcell
xrow11 bl11 blb11 wl15 vdd 0 igurin_bitcell
xrow12 bl12 blb12 wl15 vdd 0 igurin_bitcell
xrow13 bl13 blb13 wl15 vdd 0 igurin_bitcell
xrow14 bl14 blb14 wl15 vdd 0 igurin_bitcell
xrow15 bl15 blb15 wl15 vdd 0 igurin_bitcell

* column pairs, the load of the control's column lines
xpair3 bl12 blb12 bl13 blb13 din6 so6 sob6 bl14 blb14 bl15 blb15 din7 so7 sob7
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair
xpair2 bl8 blb8 bl9 blb9 din4 so4 sob4 bl10 blb10 bl11 blb11 din5 so5 sob5
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair
xpair1 bl4 blb4 bl5 blb5 din2 so2 sob2 bl6 blb6 bl7 blb7 din3 so3 sob3
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair
xpair0 bl0 blb0 bl1 blb1 din0 so0 sob0 bl2 blb2 bl3 blb3 din1 so1 sob1
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair

* output latches on LE
xlq7 so7 sob7 le 0 q7 vdd 0 igurin_output_latch
xlq6 so6 sob6 le 0 q6 vdd 0 igurin_output_latch
xlq5 so5 sob5 le 0 q5 vdd 0 igurin_output_latch
xlq4 so4 sob4 le 0 q4 vdd 0 igurin_output_latch
xlq3 so3 sob3 le 0 q3 vdd 0 igurin_output_latch
xlq2 so2 sob2 le 0 q2 vdd 0 igurin_output_latch
xlq1 so1 sob1 le 0 q1 vdd 0 igurin_output_latch
xlq0 so0 sob0 le 0 q0 vdd 0 igurin_output_latch

.ic v(xctl.act)=0 v(xctl.actbi)={vdd}
.ic v(xrow0.q)=0 v(xrow1.q)={vdd} v(xrow2.q)=0 v(xrow3.q)={vdd} v(xrow4.q)=0 v(xrow5.q)={vdd}
.ic v(xrow6.q)=0 v(xrow7.q)={vdd} v(xrow8.q)=0 v(xrow9.q)={vdd} v(xrow10.q)=0 v(xrow11.q)={vdd}
.ic v(xrow12.q)=0 v(xrow13.q)={vdd} v(xrow14.q)=0 v(xrow15.q)={vdd}

.save v(vdd) v(clk) v(xctl.act) v(sae) v(le) v(wl15)
.tran 20p 40n 0 0.2n

.control
run
let h = v(vdd)[0]/2
meas tran t_clk_act trig v(clk) val=$&h rise=1 targ v(xctl.act) val=$&h rise=1
meas tran t_act_sae trig v(xctl.act) val=$&h rise=1 targ v(sae) val=$&h rise=1
meas tran t_act_le trig v(xctl.act) val=$&h rise=1 targ v(le) val=$&h rise=1
meas tran t_act_sae_margin trig v(xctl.act) val=$&h rise=2 targ v(sae) val=$&h rise=2
meas tran t_act_le_margin trig v(xctl.act) val=$&h rise=2 targ v(le) val=$&h rise=2
meas tran t_act_wl trig v(xctl.act) val=$&h rise=1 targ v(wl15) val=$&h rise=1
let clk_act_ns = t_clk_act*1e9
let act_wl_ns = t_act_wl*1e9
let act_sae_ns = t_act_sae*1e9
let act_le_ns = t_act_le*1e9
let act_sae_margin_ns = t_act_sae_margin*1e9
let act_le_margin_ns = t_act_le_margin*1e9
print clk_act_ns act_wl_ns act_sae_ns act_le_ns act_sae_margin_ns act_le_margin_ns
.endc
.end
