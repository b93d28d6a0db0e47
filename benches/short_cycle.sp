control at the shortest cycle, 6 ns with 1 ns clock phases, alternate write and read
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* clock high phases alternate 1 ns and 5 ns, so both phases reach their 1 ns minimum
vclk clk_src 0 pwl(0 0 1.95n 0 2n {vdd} 2.95n {vdd} 3n 0
+ 7.95n 0 8n {vdd} 12.95n {vdd} 13n 0 13.95n 0 14n {vdd} 14.95n {vdd} 15n 0
+ 19.95n 0 20n {vdd} 24.95n {vdd} 25n 0 25.95n 0 26n {vdd} 26.95n {vdd} 27n 0
+ 31.95n 0 32n {vdd} 36.95n {vdd} 37n 0 37.95n 0 38n {vdd} 38.95n {vdd} 39n 0)
vce ce_src 0 {vdd}
vwe we_src 0 pwl(0 {vdd} 6n {vdd} 6.05n 0 12n 0 12.05n {vdd}
+ 18n {vdd} 18.05n 0 24n 0 24.05n {vdd} 30n {vdd} 30.05n 0
+ 36n 0 36.05n {vdd})
va0 a0_src 0 0
vmargin margin_src 0 0
xbclk clk clk_src vdd vss sg13g2_buf_2
xbce ce_pin ce_src vdd vss sg13g2_buf_1
xbwe we_pin we_src vdd vss sg13g2_buf_1
xba0 a0_pin a0_src vdd vss sg13g2_buf_1
xbmargin margin margin_src vdd vss sg13g2_buf_1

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
clatch latch_en 0 45f

.ic v(xctl.act)=0 v(xctl.actbi)={vdd}
.ic v(xlce.x)=0 v(xlwe.x)=0 v(xla0.x)={vdd}

.save v(vdd) v(clk) v(xctl.act)
.tran 10p 44n 0 50p

.control
run
let h = v(vdd)[0]/2

* an edge counts as missed unless ACT rises within 1 ns of it and its width is within 10% of the first
meas tran t_first trig v(xctl.act) val=$&h rise=1 targ v(xctl.act) val=$&h fall=1 > /dev/null
let missed_pulses = 0
let act_min_ns = 1e3
let k = 1
while k <= 7
  meas tran t_edge when v(clk)=$&h rise=$&k > /dev/null
  meas tran t_act when v(xctl.act)=$&h rise=$&k > /dev/null
  meas tran t_width trig v(xctl.act) val=$&h rise=$&k targ v(xctl.act) val=$&h fall=$&k > /dev/null
  let late = t_act - t_edge
  if (late < 0) | (late > 1e-9) | (abs(t_width/t_first - 1) > 0.1)
    let missed_pulses = missed_pulses + 1
  end
  if t_width*1e9 < act_min_ns
    let act_min_ns = t_width*1e9
  end
  let k = k + 1
end
print missed_pulses act_min_ns
rusage
.endc
.end
