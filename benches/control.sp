control with real loads, read and write cycles in normal and margin mode
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* pins through kit buffers
vclk clk_src 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0
+ 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0 65n 0 65.05n {vdd} 75n {vdd} 75.05n 0)
vce ce_src 0 {vdd}
vwe we_src 0 pwl(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd})
va0 a0_src 0 pwl(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd})
vmargin margin_src 0 pwl(0 0 38n 0 38.05n {vdd})
xbclk clk clk_src vdd vss sg13g2_buf_2
xbce ce_pin ce_src vdd vss sg13g2_buf_1
xbwe we_pin we_src vdd vss sg13g2_buf_1
xba0 a0_pin a0_src vdd vss sg13g2_buf_1
xbmargin margin margin_src vdd vss sg13g2_buf_1

* input latches as in the macro
xlce ce_pin latch_en ce ce_b vdd vss igurin_input_latch
xlwe we_pin latch_en we we_b vdd vss igurin_input_latch
xla0 a0_pin latch_en a0 a0_b vdd vss igurin_input_latch

xctl clk ce we a0 margin pchb wlen sae wen rselb1 rselb0 wsel1 wsel0 le latch_en 0 vdd vss igurin_control

* loads
cpchb pchb 0 80f
cwlen wlen 0 25f
csae sae 0 30f
cle le 0 20f
cwen wen 0 15f
crselb1 rselb1 0 20f
crselb0 rselb0 0 20f
cwsel1 wsel1 0 20f
cwsel0 wsel0 0 20f
* the other twelve input latches and wire
clatch latch_en 0 45f

.ic v(xctl.act)=0 v(xctl.actbi)={vdd}
.ic v(xlce.x)=0 v(xlwe.x)={vdd} v(xla0.x)={vdd}

.save v(vdd) v(clk) v(xctl.act) v(sae) v(le) v(wen) v(wlen)
.tran 10p 80n 0 50p

.control
run
let h = v(vdd)[0]/2
meas tran t_clk_act trig v(clk) val=$&h rise=1 targ v(xctl.act) val=$&h rise=1 > /dev/null
meas tran t_act trig v(xctl.act) val=$&h rise=1 targ v(xctl.act) val=$&h fall=1 > /dev/null
meas tran t_act_write trig v(xctl.act) val=$&h rise=2 targ v(xctl.act) val=$&h fall=2 > /dev/null
meas tran t_sae trig v(xctl.act) val=$&h rise=1 targ v(sae) val=$&h rise=1 > /dev/null
meas tran t_sae_margin trig v(xctl.act) val=$&h rise=3 targ v(sae) val=$&h rise=2 > /dev/null
meas tran t_sae_high trig v(sae) val=$&h rise=1 targ v(sae) val=$&h fall=1 > /dev/null
meas tran t_sae_high_margin trig v(sae) val=$&h rise=2 targ v(sae) val=$&h fall=2 > /dev/null
meas tran t_le_delay trig v(sae) val=$&h rise=1 targ v(le) val=$&h rise=1 > /dev/null
meas tran t_le_delay_margin trig v(sae) val=$&h rise=2 targ v(le) val=$&h rise=2 > /dev/null
meas tran t_le_high trig v(le) val=$&h rise=1 targ v(le) val=$&h fall=1 > /dev/null
meas tran t_le_high_margin trig v(le) val=$&h rise=2 targ v(le) val=$&h fall=2 > /dev/null
meas tran t_wen trig v(wen) val=$&h rise=1 targ v(wen) val=$&h fall=1 > /dev/null
meas tran t_wlen_read trig v(wlen) val=$&h rise=1 targ v(wlen) val=$&h fall=1 > /dev/null
meas tran t_wlen_write trig v(wlen) val=$&h rise=2 targ v(wlen) val=$&h fall=2 > /dev/null
let clk_act_ns = t_clk_act*1e9
let act_ns = t_act*1e9
let act_write_ns = t_act_write*1e9
let sae_ns = t_sae*1e9
let sae_margin_ns = t_sae_margin*1e9
let margin_ratio = t_sae_margin/t_sae
let sae_high_ns = t_sae_high*1e9
let sae_high_margin_ns = t_sae_high_margin*1e9
let le_delay_ns = t_le_delay*1e9
let le_delay_margin_ns = t_le_delay_margin*1e9
let le_high_ns = t_le_high*1e9
let le_high_margin_ns = t_le_high_margin*1e9
let wen_ns = t_wen*1e9
let wlen_read_ns = t_wlen_read*1e9
let wlen_write_ns = t_wlen_write*1e9
print clk_act_ns act_ns act_write_ns sae_ns sae_margin_ns margin_ratio
print sae_high_ns sae_high_margin_ns le_delay_ns le_delay_margin_ns le_high_ns le_high_margin_ns
print wen_ns wlen_read_ns wlen_write_ns
rusage
.endc
.end
