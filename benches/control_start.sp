control started from every state of its act latch and of the input latches, clock stopped low
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* pins held low through kit buffers
vlow low 0 0
xbclk clk low vdd vss sg13g2_buf_2
xbce ce_pin low vdd vss sg13g2_buf_1
xbwe we_pin low vdd vss sg13g2_buf_1
xba0 a0_pin low vdd vss sg13g2_buf_1
xbmargin margin low vdd vss sg13g2_buf_1

* reference copy with one clock edge at 2 ns, for the act width
vclkref clkref_src 0 pwl(0 0 2n 0 2.05n {vdd})
vhigh high 0 {vdd}
xbclkref clkref clkref_src vdd vss sg13g2_buf_2
xbceref ceref_pin high vdd vss sg13g2_buf_1

.subckt unit CLK CE_PIN WE_PIN A0_PIN MARGIN VDD VSS
xlce CE_PIN latch_en ce ce_b VDD VSS igurin_input_latch
xlwe WE_PIN latch_en we we_b VDD VSS igurin_input_latch
xla0 A0_PIN latch_en a0 a0_b VDD VSS igurin_input_latch
xctl CLK ce we a0 MARGIN pchb wlen sae wen rselb1 rselb0 wsel1 wsel0 le latch_en VSS VDD VSS igurin_control
cpchb pchb VSS 80f
cwlen wlen VSS 25f
csae sae VSS 30f
cle le VSS 20f
cwen wen VSS 15f
crselb1 rselb1 VSS 20f
crselb0 rselb0 VSS 20f
cwsel1 wsel1 VSS 20f
cwsel0 wsel0 VSS 20f
clatch latch_en VSS 45f
.ends

xref clkref ceref_pin a0_pin a0_pin margin vdd vss unit
xu0 clk ce_pin we_pin a0_pin margin vdd vss unit
xu1 clk ce_pin we_pin a0_pin margin vdd vss unit
xu2 clk ce_pin we_pin a0_pin margin vdd vss unit
xu3 clk ce_pin we_pin a0_pin margin vdd vss unit
xu4 clk ce_pin we_pin a0_pin margin vdd vss unit
xu5 clk ce_pin we_pin a0_pin margin vdd vss unit
xu6 clk ce_pin we_pin a0_pin margin vdd vss unit
xu7 clk ce_pin we_pin a0_pin margin vdd vss unit
xu8 clk ce_pin we_pin a0_pin margin vdd vss unit
xu9 clk ce_pin we_pin a0_pin margin vdd vss unit
xu10 clk ce_pin we_pin a0_pin margin vdd vss unit
xu11 clk ce_pin we_pin a0_pin margin vdd vss unit
xu12 clk ce_pin we_pin a0_pin margin vdd vss unit
xu13 clk ce_pin we_pin a0_pin margin vdd vss unit
xu14 clk ce_pin we_pin a0_pin margin vdd vss unit
xu15 clk ce_pin we_pin a0_pin margin vdd vss unit
xu16 clk ce_pin we_pin a0_pin margin vdd vss unit
xu17 clk ce_pin we_pin a0_pin margin vdd vss unit
xu18 clk ce_pin we_pin a0_pin margin vdd vss unit
xu19 clk ce_pin we_pin a0_pin margin vdd vss unit
xu20 clk ce_pin we_pin a0_pin margin vdd vss unit
xu21 clk ce_pin we_pin a0_pin margin vdd vss unit
xu22 clk ce_pin we_pin a0_pin margin vdd vss unit
xu23 clk ce_pin we_pin a0_pin margin vdd vss unit
xu24 clk ce_pin we_pin a0_pin margin vdd vss unit
xu25 clk ce_pin we_pin a0_pin margin vdd vss unit
xu26 clk ce_pin we_pin a0_pin margin vdd vss unit
xu27 clk ce_pin we_pin a0_pin margin vdd vss unit
xu28 clk ce_pin we_pin a0_pin margin vdd vss unit
xu29 clk ce_pin we_pin a0_pin margin vdd vss unit
xu30 clk ce_pin we_pin a0_pin margin vdd vss unit
xu31 clk ce_pin we_pin a0_pin margin vdd vss unit

* Start states are set with uic. The timer starts idle, as at power-up, so a copy
* that starts with act high runs a whole pulse before it clears.
.ic v(xref.xctl.act)=0 v(xref.xctl.actbi)={vdd} v(xref.xlce.x)={vdd} v(xref.xlwe.x)={vdd} v(xref.xla0.x)={vdd}
.ic v(xref.xctl.xtimer.d3)={vdd} v(xref.xctl.xtimer.d4)=0 v(xref.xctl.xtimer.d5)={vdd} v(xref.xctl.xtimer.l1)={vdd} v(xref.xctl.le_timer)=0 v(xref.xctl.xtimer.e1)=0 v(xref.xctl.xtimer.e2)={vdd} v(xref.xctl.end)=0 v(xref.xctl.sae_timer)=0 v(xref.xctl.endb)={vdd} v(xref.xctl.actb)={vdd} v(xref.xctl.xtimer.actb)={vdd}
.ic v(xu0.xctl.act)=0 v(xu0.xctl.actbi)={vdd} v(xu0.xlwe.x)={vdd} v(xu0.xla0.x)={vdd} v(xu0.xlce.x)={vdd}
.ic v(xu0.xctl.xtimer.d3)={vdd} v(xu0.xctl.xtimer.d4)=0 v(xu0.xctl.xtimer.d5)={vdd} v(xu0.xctl.xtimer.l1)={vdd} v(xu0.xctl.le_timer)=0 v(xu0.xctl.xtimer.e1)=0 v(xu0.xctl.xtimer.e2)={vdd} v(xu0.xctl.end)=0 v(xu0.xctl.sae_timer)=0 v(xu0.xctl.endb)={vdd} v(xu0.xctl.actb)={vdd} v(xu0.xctl.xtimer.actb)={vdd}
.ic v(xu1.xctl.act)=0 v(xu1.xctl.actbi)={vdd} v(xu1.xlwe.x)={vdd} v(xu1.xla0.x)={vdd} v(xu1.xlce.x)=0
.ic v(xu1.xctl.xtimer.d3)={vdd} v(xu1.xctl.xtimer.d4)=0 v(xu1.xctl.xtimer.d5)={vdd} v(xu1.xctl.xtimer.l1)={vdd} v(xu1.xctl.le_timer)=0 v(xu1.xctl.xtimer.e1)=0 v(xu1.xctl.xtimer.e2)={vdd} v(xu1.xctl.end)=0 v(xu1.xctl.sae_timer)=0 v(xu1.xctl.endb)={vdd} v(xu1.xctl.actb)={vdd} v(xu1.xctl.xtimer.actb)={vdd}
.ic v(xu2.xctl.act)=0 v(xu2.xctl.actbi)={vdd} v(xu2.xlwe.x)={vdd} v(xu2.xla0.x)=0 v(xu2.xlce.x)={vdd}
.ic v(xu2.xctl.xtimer.d3)={vdd} v(xu2.xctl.xtimer.d4)=0 v(xu2.xctl.xtimer.d5)={vdd} v(xu2.xctl.xtimer.l1)={vdd} v(xu2.xctl.le_timer)=0 v(xu2.xctl.xtimer.e1)=0 v(xu2.xctl.xtimer.e2)={vdd} v(xu2.xctl.end)=0 v(xu2.xctl.sae_timer)=0 v(xu2.xctl.endb)={vdd} v(xu2.xctl.actb)={vdd} v(xu2.xctl.xtimer.actb)={vdd}
.ic v(xu3.xctl.act)=0 v(xu3.xctl.actbi)={vdd} v(xu3.xlwe.x)={vdd} v(xu3.xla0.x)=0 v(xu3.xlce.x)=0
.ic v(xu3.xctl.xtimer.d3)={vdd} v(xu3.xctl.xtimer.d4)=0 v(xu3.xctl.xtimer.d5)={vdd} v(xu3.xctl.xtimer.l1)={vdd} v(xu3.xctl.le_timer)=0 v(xu3.xctl.xtimer.e1)=0 v(xu3.xctl.xtimer.e2)={vdd} v(xu3.xctl.end)=0 v(xu3.xctl.sae_timer)=0 v(xu3.xctl.endb)={vdd} v(xu3.xctl.actb)={vdd} v(xu3.xctl.xtimer.actb)={vdd}
.ic v(xu4.xctl.act)=0 v(xu4.xctl.actbi)={vdd} v(xu4.xlwe.x)=0 v(xu4.xla0.x)={vdd} v(xu4.xlce.x)={vdd}
.ic v(xu4.xctl.xtimer.d3)={vdd} v(xu4.xctl.xtimer.d4)=0 v(xu4.xctl.xtimer.d5)={vdd} v(xu4.xctl.xtimer.l1)={vdd} v(xu4.xctl.le_timer)=0 v(xu4.xctl.xtimer.e1)=0 v(xu4.xctl.xtimer.e2)={vdd} v(xu4.xctl.end)=0 v(xu4.xctl.sae_timer)=0 v(xu4.xctl.endb)={vdd} v(xu4.xctl.actb)={vdd} v(xu4.xctl.xtimer.actb)={vdd}
.ic v(xu5.xctl.act)=0 v(xu5.xctl.actbi)={vdd} v(xu5.xlwe.x)=0 v(xu5.xla0.x)={vdd} v(xu5.xlce.x)=0
.ic v(xu5.xctl.xtimer.d3)={vdd} v(xu5.xctl.xtimer.d4)=0 v(xu5.xctl.xtimer.d5)={vdd} v(xu5.xctl.xtimer.l1)={vdd} v(xu5.xctl.le_timer)=0 v(xu5.xctl.xtimer.e1)=0 v(xu5.xctl.xtimer.e2)={vdd} v(xu5.xctl.end)=0 v(xu5.xctl.sae_timer)=0 v(xu5.xctl.endb)={vdd} v(xu5.xctl.actb)={vdd} v(xu5.xctl.xtimer.actb)={vdd}
.ic v(xu6.xctl.act)=0 v(xu6.xctl.actbi)={vdd} v(xu6.xlwe.x)=0 v(xu6.xla0.x)=0 v(xu6.xlce.x)={vdd}
.ic v(xu6.xctl.xtimer.d3)={vdd} v(xu6.xctl.xtimer.d4)=0 v(xu6.xctl.xtimer.d5)={vdd} v(xu6.xctl.xtimer.l1)={vdd} v(xu6.xctl.le_timer)=0 v(xu6.xctl.xtimer.e1)=0 v(xu6.xctl.xtimer.e2)={vdd} v(xu6.xctl.end)=0 v(xu6.xctl.sae_timer)=0 v(xu6.xctl.endb)={vdd} v(xu6.xctl.actb)={vdd} v(xu6.xctl.xtimer.actb)={vdd}
.ic v(xu7.xctl.act)=0 v(xu7.xctl.actbi)={vdd} v(xu7.xlwe.x)=0 v(xu7.xla0.x)=0 v(xu7.xlce.x)=0
.ic v(xu7.xctl.xtimer.d3)={vdd} v(xu7.xctl.xtimer.d4)=0 v(xu7.xctl.xtimer.d5)={vdd} v(xu7.xctl.xtimer.l1)={vdd} v(xu7.xctl.le_timer)=0 v(xu7.xctl.xtimer.e1)=0 v(xu7.xctl.xtimer.e2)={vdd} v(xu7.xctl.end)=0 v(xu7.xctl.sae_timer)=0 v(xu7.xctl.endb)={vdd} v(xu7.xctl.actb)={vdd} v(xu7.xctl.xtimer.actb)={vdd}
.ic v(xu8.xctl.act)={vdd} v(xu8.xctl.actbi)=0 v(xu8.xlwe.x)={vdd} v(xu8.xla0.x)={vdd} v(xu8.xlce.x)={vdd}
.ic v(xu8.xctl.xtimer.d3)={vdd} v(xu8.xctl.xtimer.d4)=0 v(xu8.xctl.xtimer.d5)={vdd} v(xu8.xctl.xtimer.l1)={vdd} v(xu8.xctl.le_timer)=0 v(xu8.xctl.xtimer.e1)=0 v(xu8.xctl.xtimer.e2)={vdd} v(xu8.xctl.end)=0 v(xu8.xctl.sae_timer)=0 v(xu8.xctl.endb)={vdd} v(xu8.xctl.actb)=0 v(xu8.xctl.xtimer.actb)=0
.ic v(xu9.xctl.act)={vdd} v(xu9.xctl.actbi)=0 v(xu9.xlwe.x)={vdd} v(xu9.xla0.x)={vdd} v(xu9.xlce.x)=0
.ic v(xu9.xctl.xtimer.d3)={vdd} v(xu9.xctl.xtimer.d4)=0 v(xu9.xctl.xtimer.d5)={vdd} v(xu9.xctl.xtimer.l1)={vdd} v(xu9.xctl.le_timer)=0 v(xu9.xctl.xtimer.e1)=0 v(xu9.xctl.xtimer.e2)={vdd} v(xu9.xctl.end)=0 v(xu9.xctl.sae_timer)=0 v(xu9.xctl.endb)={vdd} v(xu9.xctl.actb)=0 v(xu9.xctl.xtimer.actb)=0
.ic v(xu10.xctl.act)={vdd} v(xu10.xctl.actbi)=0 v(xu10.xlwe.x)={vdd} v(xu10.xla0.x)=0 v(xu10.xlce.x)={vdd}
.ic v(xu10.xctl.xtimer.d3)={vdd} v(xu10.xctl.xtimer.d4)=0 v(xu10.xctl.xtimer.d5)={vdd} v(xu10.xctl.xtimer.l1)={vdd} v(xu10.xctl.le_timer)=0 v(xu10.xctl.xtimer.e1)=0 v(xu10.xctl.xtimer.e2)={vdd} v(xu10.xctl.end)=0 v(xu10.xctl.sae_timer)=0 v(xu10.xctl.endb)={vdd} v(xu10.xctl.actb)=0 v(xu10.xctl.xtimer.actb)=0
.ic v(xu11.xctl.act)={vdd} v(xu11.xctl.actbi)=0 v(xu11.xlwe.x)={vdd} v(xu11.xla0.x)=0 v(xu11.xlce.x)=0
.ic v(xu11.xctl.xtimer.d3)={vdd} v(xu11.xctl.xtimer.d4)=0 v(xu11.xctl.xtimer.d5)={vdd} v(xu11.xctl.xtimer.l1)={vdd} v(xu11.xctl.le_timer)=0 v(xu11.xctl.xtimer.e1)=0 v(xu11.xctl.xtimer.e2)={vdd} v(xu11.xctl.end)=0 v(xu11.xctl.sae_timer)=0 v(xu11.xctl.endb)={vdd} v(xu11.xctl.actb)=0 v(xu11.xctl.xtimer.actb)=0
.ic v(xu12.xctl.act)={vdd} v(xu12.xctl.actbi)=0 v(xu12.xlwe.x)=0 v(xu12.xla0.x)={vdd} v(xu12.xlce.x)={vdd}
.ic v(xu12.xctl.xtimer.d3)={vdd} v(xu12.xctl.xtimer.d4)=0 v(xu12.xctl.xtimer.d5)={vdd} v(xu12.xctl.xtimer.l1)={vdd} v(xu12.xctl.le_timer)=0 v(xu12.xctl.xtimer.e1)=0 v(xu12.xctl.xtimer.e2)={vdd} v(xu12.xctl.end)=0 v(xu12.xctl.sae_timer)=0 v(xu12.xctl.endb)={vdd} v(xu12.xctl.actb)=0 v(xu12.xctl.xtimer.actb)=0
.ic v(xu13.xctl.act)={vdd} v(xu13.xctl.actbi)=0 v(xu13.xlwe.x)=0 v(xu13.xla0.x)={vdd} v(xu13.xlce.x)=0
.ic v(xu13.xctl.xtimer.d3)={vdd} v(xu13.xctl.xtimer.d4)=0 v(xu13.xctl.xtimer.d5)={vdd} v(xu13.xctl.xtimer.l1)={vdd} v(xu13.xctl.le_timer)=0 v(xu13.xctl.xtimer.e1)=0 v(xu13.xctl.xtimer.e2)={vdd} v(xu13.xctl.end)=0 v(xu13.xctl.sae_timer)=0 v(xu13.xctl.endb)={vdd} v(xu13.xctl.actb)=0 v(xu13.xctl.xtimer.actb)=0
.ic v(xu14.xctl.act)={vdd} v(xu14.xctl.actbi)=0 v(xu14.xlwe.x)=0 v(xu14.xla0.x)=0 v(xu14.xlce.x)={vdd}
.ic v(xu14.xctl.xtimer.d3)={vdd} v(xu14.xctl.xtimer.d4)=0 v(xu14.xctl.xtimer.d5)={vdd} v(xu14.xctl.xtimer.l1)={vdd} v(xu14.xctl.le_timer)=0 v(xu14.xctl.xtimer.e1)=0 v(xu14.xctl.xtimer.e2)={vdd} v(xu14.xctl.end)=0 v(xu14.xctl.sae_timer)=0 v(xu14.xctl.endb)={vdd} v(xu14.xctl.actb)=0 v(xu14.xctl.xtimer.actb)=0
.ic v(xu15.xctl.act)={vdd} v(xu15.xctl.actbi)=0 v(xu15.xlwe.x)=0 v(xu15.xla0.x)=0 v(xu15.xlce.x)=0
.ic v(xu15.xctl.xtimer.d3)={vdd} v(xu15.xctl.xtimer.d4)=0 v(xu15.xctl.xtimer.d5)={vdd} v(xu15.xctl.xtimer.l1)={vdd} v(xu15.xctl.le_timer)=0 v(xu15.xctl.xtimer.e1)=0 v(xu15.xctl.xtimer.e2)={vdd} v(xu15.xctl.end)=0 v(xu15.xctl.sae_timer)=0 v(xu15.xctl.endb)={vdd} v(xu15.xctl.actb)=0 v(xu15.xctl.xtimer.actb)=0
.ic v(xu16.xctl.act)=0 v(xu16.xctl.actbi)=0 v(xu16.xlwe.x)={vdd} v(xu16.xla0.x)={vdd} v(xu16.xlce.x)={vdd}
.ic v(xu16.xctl.xtimer.d3)={vdd} v(xu16.xctl.xtimer.d4)=0 v(xu16.xctl.xtimer.d5)={vdd} v(xu16.xctl.xtimer.l1)={vdd} v(xu16.xctl.le_timer)=0 v(xu16.xctl.xtimer.e1)=0 v(xu16.xctl.xtimer.e2)={vdd} v(xu16.xctl.end)=0 v(xu16.xctl.sae_timer)=0 v(xu16.xctl.endb)={vdd} v(xu16.xctl.actb)={vdd} v(xu16.xctl.xtimer.actb)={vdd}
.ic v(xu17.xctl.act)=0 v(xu17.xctl.actbi)=0 v(xu17.xlwe.x)={vdd} v(xu17.xla0.x)={vdd} v(xu17.xlce.x)=0
.ic v(xu17.xctl.xtimer.d3)={vdd} v(xu17.xctl.xtimer.d4)=0 v(xu17.xctl.xtimer.d5)={vdd} v(xu17.xctl.xtimer.l1)={vdd} v(xu17.xctl.le_timer)=0 v(xu17.xctl.xtimer.e1)=0 v(xu17.xctl.xtimer.e2)={vdd} v(xu17.xctl.end)=0 v(xu17.xctl.sae_timer)=0 v(xu17.xctl.endb)={vdd} v(xu17.xctl.actb)={vdd} v(xu17.xctl.xtimer.actb)={vdd}
.ic v(xu18.xctl.act)=0 v(xu18.xctl.actbi)=0 v(xu18.xlwe.x)={vdd} v(xu18.xla0.x)=0 v(xu18.xlce.x)={vdd}
.ic v(xu18.xctl.xtimer.d3)={vdd} v(xu18.xctl.xtimer.d4)=0 v(xu18.xctl.xtimer.d5)={vdd} v(xu18.xctl.xtimer.l1)={vdd} v(xu18.xctl.le_timer)=0 v(xu18.xctl.xtimer.e1)=0 v(xu18.xctl.xtimer.e2)={vdd} v(xu18.xctl.end)=0 v(xu18.xctl.sae_timer)=0 v(xu18.xctl.endb)={vdd} v(xu18.xctl.actb)={vdd} v(xu18.xctl.xtimer.actb)={vdd}
.ic v(xu19.xctl.act)=0 v(xu19.xctl.actbi)=0 v(xu19.xlwe.x)={vdd} v(xu19.xla0.x)=0 v(xu19.xlce.x)=0
.ic v(xu19.xctl.xtimer.d3)={vdd} v(xu19.xctl.xtimer.d4)=0 v(xu19.xctl.xtimer.d5)={vdd} v(xu19.xctl.xtimer.l1)={vdd} v(xu19.xctl.le_timer)=0 v(xu19.xctl.xtimer.e1)=0 v(xu19.xctl.xtimer.e2)={vdd} v(xu19.xctl.end)=0 v(xu19.xctl.sae_timer)=0 v(xu19.xctl.endb)={vdd} v(xu19.xctl.actb)={vdd} v(xu19.xctl.xtimer.actb)={vdd}
.ic v(xu20.xctl.act)=0 v(xu20.xctl.actbi)=0 v(xu20.xlwe.x)=0 v(xu20.xla0.x)={vdd} v(xu20.xlce.x)={vdd}
.ic v(xu20.xctl.xtimer.d3)={vdd} v(xu20.xctl.xtimer.d4)=0 v(xu20.xctl.xtimer.d5)={vdd} v(xu20.xctl.xtimer.l1)={vdd} v(xu20.xctl.le_timer)=0 v(xu20.xctl.xtimer.e1)=0 v(xu20.xctl.xtimer.e2)={vdd} v(xu20.xctl.end)=0 v(xu20.xctl.sae_timer)=0 v(xu20.xctl.endb)={vdd} v(xu20.xctl.actb)={vdd} v(xu20.xctl.xtimer.actb)={vdd}
.ic v(xu21.xctl.act)=0 v(xu21.xctl.actbi)=0 v(xu21.xlwe.x)=0 v(xu21.xla0.x)={vdd} v(xu21.xlce.x)=0
.ic v(xu21.xctl.xtimer.d3)={vdd} v(xu21.xctl.xtimer.d4)=0 v(xu21.xctl.xtimer.d5)={vdd} v(xu21.xctl.xtimer.l1)={vdd} v(xu21.xctl.le_timer)=0 v(xu21.xctl.xtimer.e1)=0 v(xu21.xctl.xtimer.e2)={vdd} v(xu21.xctl.end)=0 v(xu21.xctl.sae_timer)=0 v(xu21.xctl.endb)={vdd} v(xu21.xctl.actb)={vdd} v(xu21.xctl.xtimer.actb)={vdd}
.ic v(xu22.xctl.act)=0 v(xu22.xctl.actbi)=0 v(xu22.xlwe.x)=0 v(xu22.xla0.x)=0 v(xu22.xlce.x)={vdd}
.ic v(xu22.xctl.xtimer.d3)={vdd} v(xu22.xctl.xtimer.d4)=0 v(xu22.xctl.xtimer.d5)={vdd} v(xu22.xctl.xtimer.l1)={vdd} v(xu22.xctl.le_timer)=0 v(xu22.xctl.xtimer.e1)=0 v(xu22.xctl.xtimer.e2)={vdd} v(xu22.xctl.end)=0 v(xu22.xctl.sae_timer)=0 v(xu22.xctl.endb)={vdd} v(xu22.xctl.actb)={vdd} v(xu22.xctl.xtimer.actb)={vdd}
.ic v(xu23.xctl.act)=0 v(xu23.xctl.actbi)=0 v(xu23.xlwe.x)=0 v(xu23.xla0.x)=0 v(xu23.xlce.x)=0
.ic v(xu23.xctl.xtimer.d3)={vdd} v(xu23.xctl.xtimer.d4)=0 v(xu23.xctl.xtimer.d5)={vdd} v(xu23.xctl.xtimer.l1)={vdd} v(xu23.xctl.le_timer)=0 v(xu23.xctl.xtimer.e1)=0 v(xu23.xctl.xtimer.e2)={vdd} v(xu23.xctl.end)=0 v(xu23.xctl.sae_timer)=0 v(xu23.xctl.endb)={vdd} v(xu23.xctl.actb)={vdd} v(xu23.xctl.xtimer.actb)={vdd}
.ic v(xu24.xctl.act)={vdd} v(xu24.xctl.actbi)={vdd} v(xu24.xlwe.x)={vdd} v(xu24.xla0.x)={vdd} v(xu24.xlce.x)={vdd}
.ic v(xu24.xctl.xtimer.d3)={vdd} v(xu24.xctl.xtimer.d4)=0 v(xu24.xctl.xtimer.d5)={vdd} v(xu24.xctl.xtimer.l1)={vdd} v(xu24.xctl.le_timer)=0 v(xu24.xctl.xtimer.e1)=0 v(xu24.xctl.xtimer.e2)={vdd} v(xu24.xctl.end)=0 v(xu24.xctl.sae_timer)=0 v(xu24.xctl.endb)={vdd} v(xu24.xctl.actb)=0 v(xu24.xctl.xtimer.actb)=0
.ic v(xu25.xctl.act)={vdd} v(xu25.xctl.actbi)={vdd} v(xu25.xlwe.x)={vdd} v(xu25.xla0.x)={vdd} v(xu25.xlce.x)=0
.ic v(xu25.xctl.xtimer.d3)={vdd} v(xu25.xctl.xtimer.d4)=0 v(xu25.xctl.xtimer.d5)={vdd} v(xu25.xctl.xtimer.l1)={vdd} v(xu25.xctl.le_timer)=0 v(xu25.xctl.xtimer.e1)=0 v(xu25.xctl.xtimer.e2)={vdd} v(xu25.xctl.end)=0 v(xu25.xctl.sae_timer)=0 v(xu25.xctl.endb)={vdd} v(xu25.xctl.actb)=0 v(xu25.xctl.xtimer.actb)=0
.ic v(xu26.xctl.act)={vdd} v(xu26.xctl.actbi)={vdd} v(xu26.xlwe.x)={vdd} v(xu26.xla0.x)=0 v(xu26.xlce.x)={vdd}
.ic v(xu26.xctl.xtimer.d3)={vdd} v(xu26.xctl.xtimer.d4)=0 v(xu26.xctl.xtimer.d5)={vdd} v(xu26.xctl.xtimer.l1)={vdd} v(xu26.xctl.le_timer)=0 v(xu26.xctl.xtimer.e1)=0 v(xu26.xctl.xtimer.e2)={vdd} v(xu26.xctl.end)=0 v(xu26.xctl.sae_timer)=0 v(xu26.xctl.endb)={vdd} v(xu26.xctl.actb)=0 v(xu26.xctl.xtimer.actb)=0
.ic v(xu27.xctl.act)={vdd} v(xu27.xctl.actbi)={vdd} v(xu27.xlwe.x)={vdd} v(xu27.xla0.x)=0 v(xu27.xlce.x)=0
.ic v(xu27.xctl.xtimer.d3)={vdd} v(xu27.xctl.xtimer.d4)=0 v(xu27.xctl.xtimer.d5)={vdd} v(xu27.xctl.xtimer.l1)={vdd} v(xu27.xctl.le_timer)=0 v(xu27.xctl.xtimer.e1)=0 v(xu27.xctl.xtimer.e2)={vdd} v(xu27.xctl.end)=0 v(xu27.xctl.sae_timer)=0 v(xu27.xctl.endb)={vdd} v(xu27.xctl.actb)=0 v(xu27.xctl.xtimer.actb)=0
.ic v(xu28.xctl.act)={vdd} v(xu28.xctl.actbi)={vdd} v(xu28.xlwe.x)=0 v(xu28.xla0.x)={vdd} v(xu28.xlce.x)={vdd}
.ic v(xu28.xctl.xtimer.d3)={vdd} v(xu28.xctl.xtimer.d4)=0 v(xu28.xctl.xtimer.d5)={vdd} v(xu28.xctl.xtimer.l1)={vdd} v(xu28.xctl.le_timer)=0 v(xu28.xctl.xtimer.e1)=0 v(xu28.xctl.xtimer.e2)={vdd} v(xu28.xctl.end)=0 v(xu28.xctl.sae_timer)=0 v(xu28.xctl.endb)={vdd} v(xu28.xctl.actb)=0 v(xu28.xctl.xtimer.actb)=0
.ic v(xu29.xctl.act)={vdd} v(xu29.xctl.actbi)={vdd} v(xu29.xlwe.x)=0 v(xu29.xla0.x)={vdd} v(xu29.xlce.x)=0
.ic v(xu29.xctl.xtimer.d3)={vdd} v(xu29.xctl.xtimer.d4)=0 v(xu29.xctl.xtimer.d5)={vdd} v(xu29.xctl.xtimer.l1)={vdd} v(xu29.xctl.le_timer)=0 v(xu29.xctl.xtimer.e1)=0 v(xu29.xctl.xtimer.e2)={vdd} v(xu29.xctl.end)=0 v(xu29.xctl.sae_timer)=0 v(xu29.xctl.endb)={vdd} v(xu29.xctl.actb)=0 v(xu29.xctl.xtimer.actb)=0
.ic v(xu30.xctl.act)={vdd} v(xu30.xctl.actbi)={vdd} v(xu30.xlwe.x)=0 v(xu30.xla0.x)=0 v(xu30.xlce.x)={vdd}
.ic v(xu30.xctl.xtimer.d3)={vdd} v(xu30.xctl.xtimer.d4)=0 v(xu30.xctl.xtimer.d5)={vdd} v(xu30.xctl.xtimer.l1)={vdd} v(xu30.xctl.le_timer)=0 v(xu30.xctl.xtimer.e1)=0 v(xu30.xctl.xtimer.e2)={vdd} v(xu30.xctl.end)=0 v(xu30.xctl.sae_timer)=0 v(xu30.xctl.endb)={vdd} v(xu30.xctl.actb)=0 v(xu30.xctl.xtimer.actb)=0
.ic v(xu31.xctl.act)={vdd} v(xu31.xctl.actbi)={vdd} v(xu31.xlwe.x)=0 v(xu31.xla0.x)=0 v(xu31.xlce.x)=0
.ic v(xu31.xctl.xtimer.d3)={vdd} v(xu31.xctl.xtimer.d4)=0 v(xu31.xctl.xtimer.d5)={vdd} v(xu31.xctl.xtimer.l1)={vdd} v(xu31.xctl.le_timer)=0 v(xu31.xctl.xtimer.e1)=0 v(xu31.xctl.xtimer.e2)={vdd} v(xu31.xctl.end)=0 v(xu31.xctl.sae_timer)=0 v(xu31.xctl.endb)={vdd} v(xu31.xctl.actb)=0 v(xu31.xctl.xtimer.actb)=0

.save v(vdd) v(xref.xctl.act)
.save v(xu0.xctl.act) v(xu0.pchb) v(xu0.wlen) v(xu0.sae) v(xu0.wen) v(xu0.le) v(xu0.wsel1) v(xu0.wsel0) v(xu0.rselb1) v(xu0.rselb0)
.save v(xu1.xctl.act) v(xu1.pchb) v(xu1.wlen) v(xu1.sae) v(xu1.wen) v(xu1.le) v(xu1.wsel1) v(xu1.wsel0) v(xu1.rselb1) v(xu1.rselb0)
.save v(xu2.xctl.act) v(xu2.pchb) v(xu2.wlen) v(xu2.sae) v(xu2.wen) v(xu2.le) v(xu2.wsel1) v(xu2.wsel0) v(xu2.rselb1) v(xu2.rselb0)
.save v(xu3.xctl.act) v(xu3.pchb) v(xu3.wlen) v(xu3.sae) v(xu3.wen) v(xu3.le) v(xu3.wsel1) v(xu3.wsel0) v(xu3.rselb1) v(xu3.rselb0)
.save v(xu4.xctl.act) v(xu4.pchb) v(xu4.wlen) v(xu4.sae) v(xu4.wen) v(xu4.le) v(xu4.wsel1) v(xu4.wsel0) v(xu4.rselb1) v(xu4.rselb0)
.save v(xu5.xctl.act) v(xu5.pchb) v(xu5.wlen) v(xu5.sae) v(xu5.wen) v(xu5.le) v(xu5.wsel1) v(xu5.wsel0) v(xu5.rselb1) v(xu5.rselb0)
.save v(xu6.xctl.act) v(xu6.pchb) v(xu6.wlen) v(xu6.sae) v(xu6.wen) v(xu6.le) v(xu6.wsel1) v(xu6.wsel0) v(xu6.rselb1) v(xu6.rselb0)
.save v(xu7.xctl.act) v(xu7.pchb) v(xu7.wlen) v(xu7.sae) v(xu7.wen) v(xu7.le) v(xu7.wsel1) v(xu7.wsel0) v(xu7.rselb1) v(xu7.rselb0)
.save v(xu8.xctl.act) v(xu8.pchb) v(xu8.wlen) v(xu8.sae) v(xu8.wen) v(xu8.le) v(xu8.wsel1) v(xu8.wsel0) v(xu8.rselb1) v(xu8.rselb0)
.save v(xu9.xctl.act) v(xu9.pchb) v(xu9.wlen) v(xu9.sae) v(xu9.wen) v(xu9.le) v(xu9.wsel1) v(xu9.wsel0) v(xu9.rselb1) v(xu9.rselb0)
.save v(xu10.xctl.act) v(xu10.pchb) v(xu10.wlen) v(xu10.sae) v(xu10.wen) v(xu10.le) v(xu10.wsel1) v(xu10.wsel0) v(xu10.rselb1) v(xu10.rselb0)
.save v(xu11.xctl.act) v(xu11.pchb) v(xu11.wlen) v(xu11.sae) v(xu11.wen) v(xu11.le) v(xu11.wsel1) v(xu11.wsel0) v(xu11.rselb1) v(xu11.rselb0)
.save v(xu12.xctl.act) v(xu12.pchb) v(xu12.wlen) v(xu12.sae) v(xu12.wen) v(xu12.le) v(xu12.wsel1) v(xu12.wsel0) v(xu12.rselb1) v(xu12.rselb0)
.save v(xu13.xctl.act) v(xu13.pchb) v(xu13.wlen) v(xu13.sae) v(xu13.wen) v(xu13.le) v(xu13.wsel1) v(xu13.wsel0) v(xu13.rselb1) v(xu13.rselb0)
.save v(xu14.xctl.act) v(xu14.pchb) v(xu14.wlen) v(xu14.sae) v(xu14.wen) v(xu14.le) v(xu14.wsel1) v(xu14.wsel0) v(xu14.rselb1) v(xu14.rselb0)
.save v(xu15.xctl.act) v(xu15.pchb) v(xu15.wlen) v(xu15.sae) v(xu15.wen) v(xu15.le) v(xu15.wsel1) v(xu15.wsel0) v(xu15.rselb1) v(xu15.rselb0)
.save v(xu16.xctl.act) v(xu16.pchb) v(xu16.wlen) v(xu16.sae) v(xu16.wen) v(xu16.le) v(xu16.wsel1) v(xu16.wsel0) v(xu16.rselb1) v(xu16.rselb0)
.save v(xu17.xctl.act) v(xu17.pchb) v(xu17.wlen) v(xu17.sae) v(xu17.wen) v(xu17.le) v(xu17.wsel1) v(xu17.wsel0) v(xu17.rselb1) v(xu17.rselb0)
.save v(xu18.xctl.act) v(xu18.pchb) v(xu18.wlen) v(xu18.sae) v(xu18.wen) v(xu18.le) v(xu18.wsel1) v(xu18.wsel0) v(xu18.rselb1) v(xu18.rselb0)
.save v(xu19.xctl.act) v(xu19.pchb) v(xu19.wlen) v(xu19.sae) v(xu19.wen) v(xu19.le) v(xu19.wsel1) v(xu19.wsel0) v(xu19.rselb1) v(xu19.rselb0)
.save v(xu20.xctl.act) v(xu20.pchb) v(xu20.wlen) v(xu20.sae) v(xu20.wen) v(xu20.le) v(xu20.wsel1) v(xu20.wsel0) v(xu20.rselb1) v(xu20.rselb0)
.save v(xu21.xctl.act) v(xu21.pchb) v(xu21.wlen) v(xu21.sae) v(xu21.wen) v(xu21.le) v(xu21.wsel1) v(xu21.wsel0) v(xu21.rselb1) v(xu21.rselb0)
.save v(xu22.xctl.act) v(xu22.pchb) v(xu22.wlen) v(xu22.sae) v(xu22.wen) v(xu22.le) v(xu22.wsel1) v(xu22.wsel0) v(xu22.rselb1) v(xu22.rselb0)
.save v(xu23.xctl.act) v(xu23.pchb) v(xu23.wlen) v(xu23.sae) v(xu23.wen) v(xu23.le) v(xu23.wsel1) v(xu23.wsel0) v(xu23.rselb1) v(xu23.rselb0)
.save v(xu24.xctl.act) v(xu24.pchb) v(xu24.wlen) v(xu24.sae) v(xu24.wen) v(xu24.le) v(xu24.wsel1) v(xu24.wsel0) v(xu24.rselb1) v(xu24.rselb0)
.save v(xu25.xctl.act) v(xu25.pchb) v(xu25.wlen) v(xu25.sae) v(xu25.wen) v(xu25.le) v(xu25.wsel1) v(xu25.wsel0) v(xu25.rselb1) v(xu25.rselb0)
.save v(xu26.xctl.act) v(xu26.pchb) v(xu26.wlen) v(xu26.sae) v(xu26.wen) v(xu26.le) v(xu26.wsel1) v(xu26.wsel0) v(xu26.rselb1) v(xu26.rselb0)
.save v(xu27.xctl.act) v(xu27.pchb) v(xu27.wlen) v(xu27.sae) v(xu27.wen) v(xu27.le) v(xu27.wsel1) v(xu27.wsel0) v(xu27.rselb1) v(xu27.rselb0)
.save v(xu28.xctl.act) v(xu28.pchb) v(xu28.wlen) v(xu28.sae) v(xu28.wen) v(xu28.le) v(xu28.wsel1) v(xu28.wsel0) v(xu28.rselb1) v(xu28.rselb0)
.save v(xu29.xctl.act) v(xu29.pchb) v(xu29.wlen) v(xu29.sae) v(xu29.wen) v(xu29.le) v(xu29.wsel1) v(xu29.wsel0) v(xu29.rselb1) v(xu29.rselb0)
.save v(xu30.xctl.act) v(xu30.pchb) v(xu30.wlen) v(xu30.sae) v(xu30.wen) v(xu30.le) v(xu30.wsel1) v(xu30.wsel0) v(xu30.rselb1) v(xu30.rselb0)
.save v(xu31.xctl.act) v(xu31.pchb) v(xu31.wlen) v(xu31.sae) v(xu31.wen) v(xu31.le) v(xu31.wsel1) v(xu31.wsel0) v(xu31.rselb1) v(xu31.rselb0)
.tran 10p 12n 0 50p uic

.control
run
let h = v(vdd)[0]/2
meas tran t_ref trig v(xref.xctl.act) val=$&h rise=1 targ v(xref.xctl.act) val=$&h fall=1 > /dev/null
let window = t_ref + 1e-9

* busy while act or any output is away from idle; time zero counts as busy so that the last fall exists
let stuck_starts = 0
let clear_ns = 0
let busy = (time le 0) + (v(xu0.xctl.act) gt h) + (v(xu0.pchb) gt h) + (v(xu0.wlen) gt h) + (v(xu0.sae) gt h) + (v(xu0.wen) gt h) + (v(xu0.le) gt h) + (v(xu0.wsel1) gt h) + (v(xu0.wsel0) gt h) + (v(xu0.rselb1) lt h) + (v(xu0.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu1.xctl.act) gt h) + (v(xu1.pchb) gt h) + (v(xu1.wlen) gt h) + (v(xu1.sae) gt h) + (v(xu1.wen) gt h) + (v(xu1.le) gt h) + (v(xu1.wsel1) gt h) + (v(xu1.wsel0) gt h) + (v(xu1.rselb1) lt h) + (v(xu1.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu2.xctl.act) gt h) + (v(xu2.pchb) gt h) + (v(xu2.wlen) gt h) + (v(xu2.sae) gt h) + (v(xu2.wen) gt h) + (v(xu2.le) gt h) + (v(xu2.wsel1) gt h) + (v(xu2.wsel0) gt h) + (v(xu2.rselb1) lt h) + (v(xu2.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu3.xctl.act) gt h) + (v(xu3.pchb) gt h) + (v(xu3.wlen) gt h) + (v(xu3.sae) gt h) + (v(xu3.wen) gt h) + (v(xu3.le) gt h) + (v(xu3.wsel1) gt h) + (v(xu3.wsel0) gt h) + (v(xu3.rselb1) lt h) + (v(xu3.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu4.xctl.act) gt h) + (v(xu4.pchb) gt h) + (v(xu4.wlen) gt h) + (v(xu4.sae) gt h) + (v(xu4.wen) gt h) + (v(xu4.le) gt h) + (v(xu4.wsel1) gt h) + (v(xu4.wsel0) gt h) + (v(xu4.rselb1) lt h) + (v(xu4.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu5.xctl.act) gt h) + (v(xu5.pchb) gt h) + (v(xu5.wlen) gt h) + (v(xu5.sae) gt h) + (v(xu5.wen) gt h) + (v(xu5.le) gt h) + (v(xu5.wsel1) gt h) + (v(xu5.wsel0) gt h) + (v(xu5.rselb1) lt h) + (v(xu5.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu6.xctl.act) gt h) + (v(xu6.pchb) gt h) + (v(xu6.wlen) gt h) + (v(xu6.sae) gt h) + (v(xu6.wen) gt h) + (v(xu6.le) gt h) + (v(xu6.wsel1) gt h) + (v(xu6.wsel0) gt h) + (v(xu6.rselb1) lt h) + (v(xu6.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu7.xctl.act) gt h) + (v(xu7.pchb) gt h) + (v(xu7.wlen) gt h) + (v(xu7.sae) gt h) + (v(xu7.wen) gt h) + (v(xu7.le) gt h) + (v(xu7.wsel1) gt h) + (v(xu7.wsel0) gt h) + (v(xu7.rselb1) lt h) + (v(xu7.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu8.xctl.act) gt h) + (v(xu8.pchb) gt h) + (v(xu8.wlen) gt h) + (v(xu8.sae) gt h) + (v(xu8.wen) gt h) + (v(xu8.le) gt h) + (v(xu8.wsel1) gt h) + (v(xu8.wsel0) gt h) + (v(xu8.rselb1) lt h) + (v(xu8.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu9.xctl.act) gt h) + (v(xu9.pchb) gt h) + (v(xu9.wlen) gt h) + (v(xu9.sae) gt h) + (v(xu9.wen) gt h) + (v(xu9.le) gt h) + (v(xu9.wsel1) gt h) + (v(xu9.wsel0) gt h) + (v(xu9.rselb1) lt h) + (v(xu9.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu10.xctl.act) gt h) + (v(xu10.pchb) gt h) + (v(xu10.wlen) gt h) + (v(xu10.sae) gt h) + (v(xu10.wen) gt h) + (v(xu10.le) gt h) + (v(xu10.wsel1) gt h) + (v(xu10.wsel0) gt h) + (v(xu10.rselb1) lt h) + (v(xu10.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu11.xctl.act) gt h) + (v(xu11.pchb) gt h) + (v(xu11.wlen) gt h) + (v(xu11.sae) gt h) + (v(xu11.wen) gt h) + (v(xu11.le) gt h) + (v(xu11.wsel1) gt h) + (v(xu11.wsel0) gt h) + (v(xu11.rselb1) lt h) + (v(xu11.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu12.xctl.act) gt h) + (v(xu12.pchb) gt h) + (v(xu12.wlen) gt h) + (v(xu12.sae) gt h) + (v(xu12.wen) gt h) + (v(xu12.le) gt h) + (v(xu12.wsel1) gt h) + (v(xu12.wsel0) gt h) + (v(xu12.rselb1) lt h) + (v(xu12.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu13.xctl.act) gt h) + (v(xu13.pchb) gt h) + (v(xu13.wlen) gt h) + (v(xu13.sae) gt h) + (v(xu13.wen) gt h) + (v(xu13.le) gt h) + (v(xu13.wsel1) gt h) + (v(xu13.wsel0) gt h) + (v(xu13.rselb1) lt h) + (v(xu13.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu14.xctl.act) gt h) + (v(xu14.pchb) gt h) + (v(xu14.wlen) gt h) + (v(xu14.sae) gt h) + (v(xu14.wen) gt h) + (v(xu14.le) gt h) + (v(xu14.wsel1) gt h) + (v(xu14.wsel0) gt h) + (v(xu14.rselb1) lt h) + (v(xu14.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu15.xctl.act) gt h) + (v(xu15.pchb) gt h) + (v(xu15.wlen) gt h) + (v(xu15.sae) gt h) + (v(xu15.wen) gt h) + (v(xu15.le) gt h) + (v(xu15.wsel1) gt h) + (v(xu15.wsel0) gt h) + (v(xu15.rselb1) lt h) + (v(xu15.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu16.xctl.act) gt h) + (v(xu16.pchb) gt h) + (v(xu16.wlen) gt h) + (v(xu16.sae) gt h) + (v(xu16.wen) gt h) + (v(xu16.le) gt h) + (v(xu16.wsel1) gt h) + (v(xu16.wsel0) gt h) + (v(xu16.rselb1) lt h) + (v(xu16.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu17.xctl.act) gt h) + (v(xu17.pchb) gt h) + (v(xu17.wlen) gt h) + (v(xu17.sae) gt h) + (v(xu17.wen) gt h) + (v(xu17.le) gt h) + (v(xu17.wsel1) gt h) + (v(xu17.wsel0) gt h) + (v(xu17.rselb1) lt h) + (v(xu17.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu18.xctl.act) gt h) + (v(xu18.pchb) gt h) + (v(xu18.wlen) gt h) + (v(xu18.sae) gt h) + (v(xu18.wen) gt h) + (v(xu18.le) gt h) + (v(xu18.wsel1) gt h) + (v(xu18.wsel0) gt h) + (v(xu18.rselb1) lt h) + (v(xu18.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu19.xctl.act) gt h) + (v(xu19.pchb) gt h) + (v(xu19.wlen) gt h) + (v(xu19.sae) gt h) + (v(xu19.wen) gt h) + (v(xu19.le) gt h) + (v(xu19.wsel1) gt h) + (v(xu19.wsel0) gt h) + (v(xu19.rselb1) lt h) + (v(xu19.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu20.xctl.act) gt h) + (v(xu20.pchb) gt h) + (v(xu20.wlen) gt h) + (v(xu20.sae) gt h) + (v(xu20.wen) gt h) + (v(xu20.le) gt h) + (v(xu20.wsel1) gt h) + (v(xu20.wsel0) gt h) + (v(xu20.rselb1) lt h) + (v(xu20.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu21.xctl.act) gt h) + (v(xu21.pchb) gt h) + (v(xu21.wlen) gt h) + (v(xu21.sae) gt h) + (v(xu21.wen) gt h) + (v(xu21.le) gt h) + (v(xu21.wsel1) gt h) + (v(xu21.wsel0) gt h) + (v(xu21.rselb1) lt h) + (v(xu21.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu22.xctl.act) gt h) + (v(xu22.pchb) gt h) + (v(xu22.wlen) gt h) + (v(xu22.sae) gt h) + (v(xu22.wen) gt h) + (v(xu22.le) gt h) + (v(xu22.wsel1) gt h) + (v(xu22.wsel0) gt h) + (v(xu22.rselb1) lt h) + (v(xu22.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu23.xctl.act) gt h) + (v(xu23.pchb) gt h) + (v(xu23.wlen) gt h) + (v(xu23.sae) gt h) + (v(xu23.wen) gt h) + (v(xu23.le) gt h) + (v(xu23.wsel1) gt h) + (v(xu23.wsel0) gt h) + (v(xu23.rselb1) lt h) + (v(xu23.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu24.xctl.act) gt h) + (v(xu24.pchb) gt h) + (v(xu24.wlen) gt h) + (v(xu24.sae) gt h) + (v(xu24.wen) gt h) + (v(xu24.le) gt h) + (v(xu24.wsel1) gt h) + (v(xu24.wsel0) gt h) + (v(xu24.rselb1) lt h) + (v(xu24.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu25.xctl.act) gt h) + (v(xu25.pchb) gt h) + (v(xu25.wlen) gt h) + (v(xu25.sae) gt h) + (v(xu25.wen) gt h) + (v(xu25.le) gt h) + (v(xu25.wsel1) gt h) + (v(xu25.wsel0) gt h) + (v(xu25.rselb1) lt h) + (v(xu25.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu26.xctl.act) gt h) + (v(xu26.pchb) gt h) + (v(xu26.wlen) gt h) + (v(xu26.sae) gt h) + (v(xu26.wen) gt h) + (v(xu26.le) gt h) + (v(xu26.wsel1) gt h) + (v(xu26.wsel0) gt h) + (v(xu26.rselb1) lt h) + (v(xu26.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu27.xctl.act) gt h) + (v(xu27.pchb) gt h) + (v(xu27.wlen) gt h) + (v(xu27.sae) gt h) + (v(xu27.wen) gt h) + (v(xu27.le) gt h) + (v(xu27.wsel1) gt h) + (v(xu27.wsel0) gt h) + (v(xu27.rselb1) lt h) + (v(xu27.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu28.xctl.act) gt h) + (v(xu28.pchb) gt h) + (v(xu28.wlen) gt h) + (v(xu28.sae) gt h) + (v(xu28.wen) gt h) + (v(xu28.le) gt h) + (v(xu28.wsel1) gt h) + (v(xu28.wsel0) gt h) + (v(xu28.rselb1) lt h) + (v(xu28.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu29.xctl.act) gt h) + (v(xu29.pchb) gt h) + (v(xu29.wlen) gt h) + (v(xu29.sae) gt h) + (v(xu29.wen) gt h) + (v(xu29.le) gt h) + (v(xu29.wsel1) gt h) + (v(xu29.wsel0) gt h) + (v(xu29.rselb1) lt h) + (v(xu29.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu30.xctl.act) gt h) + (v(xu30.pchb) gt h) + (v(xu30.wlen) gt h) + (v(xu30.sae) gt h) + (v(xu30.wen) gt h) + (v(xu30.le) gt h) + (v(xu30.wsel1) gt h) + (v(xu30.wsel0) gt h) + (v(xu30.rselb1) lt h) + (v(xu30.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
let busy = (time le 0) + (v(xu31.xctl.act) gt h) + (v(xu31.pchb) gt h) + (v(xu31.wlen) gt h) + (v(xu31.sae) gt h) + (v(xu31.wen) gt h) + (v(xu31.le) gt h) + (v(xu31.wsel1) gt h) + (v(xu31.wsel0) gt h) + (v(xu31.rselb1) lt h) + (v(xu31.rselb0) lt h) gt 0
meas tran t_clear when busy=0.5 fall=last > /dev/null
meas tran b_end find busy at=12n > /dev/null
if (t_clear > window) | (b_end > 0)
  let stuck_starts = stuck_starts + 1
end
if t_clear*1e9 > clear_ns
  let clear_ns = t_clear*1e9
end
print stuck_starts clear_ns
rusage
.endc
.end
