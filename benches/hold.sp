hold and setup of the input latches against the clock pin
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* one clock edge at 3 ns, held high past the end of act
vclk clk_src 0 pwl(0 0 3n 0 3.05n {vdd} 11n {vdd} 11.15n 0)
vce ce_src 0 {vdd}
vlow low 0 0
xbce ce_pin ce_src vdd vss sg13g2_buf_1
xbwe we_pin low vdd vss sg13g2_buf_1
xba0 a0_pin low vdd vss sg13g2_buf_1
xbmargin margin low vdd vss sg13g2_buf_1

* a control with its own three latches and loads, and twelve latches under test,
* so that latch_en carries fifteen latches as in the macro
.subckt group CLK CE_PIN WE_PIN A0_PIN MARGIN DR5 DR4 DR3 DR2 DR1 DR0 DF5 DF4 DF3 DF2 DF1 DF0
+ QR5 QR4 QR3 QR2 QR1 QR0 QF5 QF4 QF3 QF2 QF1 QF0 VDD VSS
xlce CE_PIN latch_en ce ce_b VDD VSS igurin_input_latch
xlwe WE_PIN latch_en we we_b VDD VSS igurin_input_latch
xla0 A0_PIN latch_en a0 a0_b VDD VSS igurin_input_latch
* the always-on cycle-start gate sits between the CE latch and the control, as in the macro
xblock VDD VDD ce_b block ceok wlen wen VDD VSS igurin_blocking
xctl CLK ceok we a0 MARGIN pchb wlen sae wen rselb1 rselb0 wsel1 wsel0 le latch_en block VDD VSS igurin_control
cpchb pchb VSS 80f
cwlen wlen VSS 25f
csae sae VSS 30f
cle le VSS 20f
cwen wen VSS 15f
crselb1 rselb1 VSS 20f
crselb0 rselb0 VSS 20f
cwsel1 wsel1 VSS 20f
cwsel0 wsel0 VSS 20f
* wire of latch_en
clatch latch_en VSS 10f
xlr0 DR0 latch_en QR0 qbr0 VDD VSS igurin_input_latch
xlr1 DR1 latch_en QR1 qbr1 VDD VSS igurin_input_latch
xlr2 DR2 latch_en QR2 qbr2 VDD VSS igurin_input_latch
xlr3 DR3 latch_en QR3 qbr3 VDD VSS igurin_input_latch
xlr4 DR4 latch_en QR4 qbr4 VDD VSS igurin_input_latch
xlr5 DR5 latch_en QR5 qbr5 VDD VSS igurin_input_latch
xlf0 DF0 latch_en QF0 qbf0 VDD VSS igurin_input_latch
xlf1 DF1 latch_en QF1 qbf1 VDD VSS igurin_input_latch
xlf2 DF2 latch_en QF2 qbf2 VDD VSS igurin_input_latch
xlf3 DF3 latch_en QF3 qbf3 VDD VSS igurin_input_latch
xlf4 DF4 latch_en QF4 qbf4 VDD VSS igurin_input_latch
xlf5 DF5 latch_en QF5 qbf5 VDD VSS igurin_input_latch
.ends

* each group has its own clock buffer
* data changes move from 0.3 ns before the clock to 0.40 ns after it, in steps of 20 ps

xbclk0 clk0 clk_src vdd vss sg13g2_buf_2
vr0 r0_src 0 pwl(0 0 2.70n 0 2.75n {vdd})
xbr0 dr0 r0_src vdd vss sg13g2_buf_1
vf0 f0_src 0 pwl(0 {vdd} 2.70n {vdd} 2.75n 0)
xbf0 df0 f0_src vdd vss sg13g2_buf_1
vr1 r1_src 0 pwl(0 0 2.72n 0 2.77n {vdd})
xbr1 dr1 r1_src vdd vss sg13g2_buf_1
vf1 f1_src 0 pwl(0 {vdd} 2.72n {vdd} 2.77n 0)
xbf1 df1 f1_src vdd vss sg13g2_buf_1
vr2 r2_src 0 pwl(0 0 2.74n 0 2.79n {vdd})
xbr2 dr2 r2_src vdd vss sg13g2_buf_1
vf2 f2_src 0 pwl(0 {vdd} 2.74n {vdd} 2.79n 0)
xbf2 df2 f2_src vdd vss sg13g2_buf_1
vr3 r3_src 0 pwl(0 0 2.76n 0 2.81n {vdd})
xbr3 dr3 r3_src vdd vss sg13g2_buf_1
vf3 f3_src 0 pwl(0 {vdd} 2.76n {vdd} 2.81n 0)
xbf3 df3 f3_src vdd vss sg13g2_buf_1
vr4 r4_src 0 pwl(0 0 2.78n 0 2.83n {vdd})
xbr4 dr4 r4_src vdd vss sg13g2_buf_1
vf4 f4_src 0 pwl(0 {vdd} 2.78n {vdd} 2.83n 0)
xbf4 df4 f4_src vdd vss sg13g2_buf_1
vr5 r5_src 0 pwl(0 0 2.80n 0 2.85n {vdd})
xbr5 dr5 r5_src vdd vss sg13g2_buf_1
vf5 f5_src 0 pwl(0 {vdd} 2.80n {vdd} 2.85n 0)
xbf5 df5 f5_src vdd vss sg13g2_buf_1
xg0 clk0 ce_pin we_pin a0_pin margin dr5 dr4 dr3 dr2 dr1 dr0 df5 df4 df3 df2 df1 df0
+ qr5 qr4 qr3 qr2 qr1 qr0 qf5 qf4 qf3 qf2 qf1 qf0 vdd vss group

xbclk1 clk1 clk_src vdd vss sg13g2_buf_2
vr6 r6_src 0 pwl(0 0 2.82n 0 2.87n {vdd})
xbr6 dr6 r6_src vdd vss sg13g2_buf_1
vf6 f6_src 0 pwl(0 {vdd} 2.82n {vdd} 2.87n 0)
xbf6 df6 f6_src vdd vss sg13g2_buf_1
vr7 r7_src 0 pwl(0 0 2.84n 0 2.89n {vdd})
xbr7 dr7 r7_src vdd vss sg13g2_buf_1
vf7 f7_src 0 pwl(0 {vdd} 2.84n {vdd} 2.89n 0)
xbf7 df7 f7_src vdd vss sg13g2_buf_1
vr8 r8_src 0 pwl(0 0 2.86n 0 2.91n {vdd})
xbr8 dr8 r8_src vdd vss sg13g2_buf_1
vf8 f8_src 0 pwl(0 {vdd} 2.86n {vdd} 2.91n 0)
xbf8 df8 f8_src vdd vss sg13g2_buf_1
vr9 r9_src 0 pwl(0 0 2.88n 0 2.93n {vdd})
xbr9 dr9 r9_src vdd vss sg13g2_buf_1
vf9 f9_src 0 pwl(0 {vdd} 2.88n {vdd} 2.93n 0)
xbf9 df9 f9_src vdd vss sg13g2_buf_1
vr10 r10_src 0 pwl(0 0 2.90n 0 2.95n {vdd})
xbr10 dr10 r10_src vdd vss sg13g2_buf_1
vf10 f10_src 0 pwl(0 {vdd} 2.90n {vdd} 2.95n 0)
xbf10 df10 f10_src vdd vss sg13g2_buf_1
vr11 r11_src 0 pwl(0 0 2.92n 0 2.97n {vdd})
xbr11 dr11 r11_src vdd vss sg13g2_buf_1
vf11 f11_src 0 pwl(0 {vdd} 2.92n {vdd} 2.97n 0)
xbf11 df11 f11_src vdd vss sg13g2_buf_1
xg1 clk1 ce_pin we_pin a0_pin margin dr11 dr10 dr9 dr8 dr7 dr6 df11 df10 df9 df8 df7 df6
+ qr11 qr10 qr9 qr8 qr7 qr6 qf11 qf10 qf9 qf8 qf7 qf6 vdd vss group

xbclk2 clk2 clk_src vdd vss sg13g2_buf_2
vr12 r12_src 0 pwl(0 0 2.94n 0 2.99n {vdd})
xbr12 dr12 r12_src vdd vss sg13g2_buf_1
vf12 f12_src 0 pwl(0 {vdd} 2.94n {vdd} 2.99n 0)
xbf12 df12 f12_src vdd vss sg13g2_buf_1
vr13 r13_src 0 pwl(0 0 2.96n 0 3.01n {vdd})
xbr13 dr13 r13_src vdd vss sg13g2_buf_1
vf13 f13_src 0 pwl(0 {vdd} 2.96n {vdd} 3.01n 0)
xbf13 df13 f13_src vdd vss sg13g2_buf_1
vr14 r14_src 0 pwl(0 0 2.98n 0 3.03n {vdd})
xbr14 dr14 r14_src vdd vss sg13g2_buf_1
vf14 f14_src 0 pwl(0 {vdd} 2.98n {vdd} 3.03n 0)
xbf14 df14 f14_src vdd vss sg13g2_buf_1
vr15 r15_src 0 pwl(0 0 3.00n 0 3.05n {vdd})
xbr15 dr15 r15_src vdd vss sg13g2_buf_1
vf15 f15_src 0 pwl(0 {vdd} 3.00n {vdd} 3.05n 0)
xbf15 df15 f15_src vdd vss sg13g2_buf_1
vr16 r16_src 0 pwl(0 0 3.02n 0 3.07n {vdd})
xbr16 dr16 r16_src vdd vss sg13g2_buf_1
vf16 f16_src 0 pwl(0 {vdd} 3.02n {vdd} 3.07n 0)
xbf16 df16 f16_src vdd vss sg13g2_buf_1
vr17 r17_src 0 pwl(0 0 3.04n 0 3.09n {vdd})
xbr17 dr17 r17_src vdd vss sg13g2_buf_1
vf17 f17_src 0 pwl(0 {vdd} 3.04n {vdd} 3.09n 0)
xbf17 df17 f17_src vdd vss sg13g2_buf_1
xg2 clk2 ce_pin we_pin a0_pin margin dr17 dr16 dr15 dr14 dr13 dr12 df17 df16 df15 df14 df13 df12
+ qr17 qr16 qr15 qr14 qr13 qr12 qf17 qf16 qf15 qf14 qf13 qf12 vdd vss group

xbclk3 clk3 clk_src vdd vss sg13g2_buf_2
vr18 r18_src 0 pwl(0 0 3.06n 0 3.11n {vdd})
xbr18 dr18 r18_src vdd vss sg13g2_buf_1
vf18 f18_src 0 pwl(0 {vdd} 3.06n {vdd} 3.11n 0)
xbf18 df18 f18_src vdd vss sg13g2_buf_1
vr19 r19_src 0 pwl(0 0 3.08n 0 3.13n {vdd})
xbr19 dr19 r19_src vdd vss sg13g2_buf_1
vf19 f19_src 0 pwl(0 {vdd} 3.08n {vdd} 3.13n 0)
xbf19 df19 f19_src vdd vss sg13g2_buf_1
vr20 r20_src 0 pwl(0 0 3.10n 0 3.15n {vdd})
xbr20 dr20 r20_src vdd vss sg13g2_buf_1
vf20 f20_src 0 pwl(0 {vdd} 3.10n {vdd} 3.15n 0)
xbf20 df20 f20_src vdd vss sg13g2_buf_1
vr21 r21_src 0 pwl(0 0 3.12n 0 3.17n {vdd})
xbr21 dr21 r21_src vdd vss sg13g2_buf_1
vf21 f21_src 0 pwl(0 {vdd} 3.12n {vdd} 3.17n 0)
xbf21 df21 f21_src vdd vss sg13g2_buf_1
vr22 r22_src 0 pwl(0 0 3.14n 0 3.19n {vdd})
xbr22 dr22 r22_src vdd vss sg13g2_buf_1
vf22 f22_src 0 pwl(0 {vdd} 3.14n {vdd} 3.19n 0)
xbf22 df22 f22_src vdd vss sg13g2_buf_1
vr23 r23_src 0 pwl(0 0 3.16n 0 3.21n {vdd})
xbr23 dr23 r23_src vdd vss sg13g2_buf_1
vf23 f23_src 0 pwl(0 {vdd} 3.16n {vdd} 3.21n 0)
xbf23 df23 f23_src vdd vss sg13g2_buf_1
xg3 clk3 ce_pin we_pin a0_pin margin dr23 dr22 dr21 dr20 dr19 dr18 df23 df22 df21 df20 df19 df18
+ qr23 qr22 qr21 qr20 qr19 qr18 qf23 qf22 qf21 qf20 qf19 qf18 vdd vss group

xbclk4 clk4 clk_src vdd vss sg13g2_buf_2
vr24 r24_src 0 pwl(0 0 3.18n 0 3.23n {vdd})
xbr24 dr24 r24_src vdd vss sg13g2_buf_1
vf24 f24_src 0 pwl(0 {vdd} 3.18n {vdd} 3.23n 0)
xbf24 df24 f24_src vdd vss sg13g2_buf_1
vr25 r25_src 0 pwl(0 0 3.20n 0 3.25n {vdd})
xbr25 dr25 r25_src vdd vss sg13g2_buf_1
vf25 f25_src 0 pwl(0 {vdd} 3.20n {vdd} 3.25n 0)
xbf25 df25 f25_src vdd vss sg13g2_buf_1
vr26 r26_src 0 pwl(0 0 3.22n 0 3.27n {vdd})
xbr26 dr26 r26_src vdd vss sg13g2_buf_1
vf26 f26_src 0 pwl(0 {vdd} 3.22n {vdd} 3.27n 0)
xbf26 df26 f26_src vdd vss sg13g2_buf_1
vr27 r27_src 0 pwl(0 0 3.24n 0 3.29n {vdd})
xbr27 dr27 r27_src vdd vss sg13g2_buf_1
vf27 f27_src 0 pwl(0 {vdd} 3.24n {vdd} 3.29n 0)
xbf27 df27 f27_src vdd vss sg13g2_buf_1
vr28 r28_src 0 pwl(0 0 3.26n 0 3.31n {vdd})
xbr28 dr28 r28_src vdd vss sg13g2_buf_1
vf28 f28_src 0 pwl(0 {vdd} 3.26n {vdd} 3.31n 0)
xbf28 df28 f28_src vdd vss sg13g2_buf_1
vr29 r29_src 0 pwl(0 0 3.28n 0 3.33n {vdd})
xbr29 dr29 r29_src vdd vss sg13g2_buf_1
vf29 f29_src 0 pwl(0 {vdd} 3.28n {vdd} 3.33n 0)
xbf29 df29 f29_src vdd vss sg13g2_buf_1
xg4 clk4 ce_pin we_pin a0_pin margin dr29 dr28 dr27 dr26 dr25 dr24 df29 df28 df27 df26 df25 df24
+ qr29 qr28 qr27 qr26 qr25 qr24 qf29 qf28 qf27 qf26 qf25 qf24 vdd vss group

xbclk5 clk5 clk_src vdd vss sg13g2_buf_2
vr30 r30_src 0 pwl(0 0 3.30n 0 3.35n {vdd})
xbr30 dr30 r30_src vdd vss sg13g2_buf_1
vf30 f30_src 0 pwl(0 {vdd} 3.30n {vdd} 3.35n 0)
xbf30 df30 f30_src vdd vss sg13g2_buf_1
vr31 r31_src 0 pwl(0 0 3.32n 0 3.37n {vdd})
xbr31 dr31 r31_src vdd vss sg13g2_buf_1
vf31 f31_src 0 pwl(0 {vdd} 3.32n {vdd} 3.37n 0)
xbf31 df31 f31_src vdd vss sg13g2_buf_1
vr32 r32_src 0 pwl(0 0 3.34n 0 3.39n {vdd})
xbr32 dr32 r32_src vdd vss sg13g2_buf_1
vf32 f32_src 0 pwl(0 {vdd} 3.34n {vdd} 3.39n 0)
xbf32 df32 f32_src vdd vss sg13g2_buf_1
vr33 r33_src 0 pwl(0 0 3.36n 0 3.41n {vdd})
xbr33 dr33 r33_src vdd vss sg13g2_buf_1
vf33 f33_src 0 pwl(0 {vdd} 3.36n {vdd} 3.41n 0)
xbf33 df33 f33_src vdd vss sg13g2_buf_1
vr34 r34_src 0 pwl(0 0 3.38n 0 3.43n {vdd})
xbr34 dr34 r34_src vdd vss sg13g2_buf_1
vf34 f34_src 0 pwl(0 {vdd} 3.38n {vdd} 3.43n 0)
xbf34 df34 f34_src vdd vss sg13g2_buf_1
vr35 r35_src 0 pwl(0 0 3.40n 0 3.45n {vdd})
xbr35 dr35 r35_src vdd vss sg13g2_buf_1
vf35 f35_src 0 pwl(0 {vdd} 3.40n {vdd} 3.45n 0)
xbf35 df35 f35_src vdd vss sg13g2_buf_1
xg5 clk5 ce_pin we_pin a0_pin margin dr35 dr34 dr33 dr32 dr31 dr30 df35 df34 df33 df32 df31 df30
+ qr35 qr34 qr33 qr32 qr31 qr30 qf35 qf34 qf33 qf32 qf31 qf30 vdd vss group

.ic v(xg0.xctl.act)=0 v(xg0.xctl.actbi)={vdd} v(xg0.xlce.x)=0 v(xg0.xlwe.x)={vdd} v(xg0.xla0.x)={vdd}
.ic v(xg0.xlr0.x)={vdd} v(xg0.xlf0.x)=0 v(xg0.xlr1.x)={vdd} v(xg0.xlf1.x)=0 v(xg0.xlr2.x)={vdd} v(xg0.xlf2.x)=0 v(xg0.xlr3.x)={vdd} v(xg0.xlf3.x)=0 v(xg0.xlr4.x)={vdd} v(xg0.xlf4.x)=0 v(xg0.xlr5.x)={vdd} v(xg0.xlf5.x)=0
.ic v(xg1.xctl.act)=0 v(xg1.xctl.actbi)={vdd} v(xg1.xlce.x)=0 v(xg1.xlwe.x)={vdd} v(xg1.xla0.x)={vdd}
.ic v(xg1.xlr0.x)={vdd} v(xg1.xlf0.x)=0 v(xg1.xlr1.x)={vdd} v(xg1.xlf1.x)=0 v(xg1.xlr2.x)={vdd} v(xg1.xlf2.x)=0 v(xg1.xlr3.x)={vdd} v(xg1.xlf3.x)=0 v(xg1.xlr4.x)={vdd} v(xg1.xlf4.x)=0 v(xg1.xlr5.x)={vdd} v(xg1.xlf5.x)=0
.ic v(xg2.xctl.act)=0 v(xg2.xctl.actbi)={vdd} v(xg2.xlce.x)=0 v(xg2.xlwe.x)={vdd} v(xg2.xla0.x)={vdd}
.ic v(xg2.xlr0.x)={vdd} v(xg2.xlf0.x)=0 v(xg2.xlr1.x)={vdd} v(xg2.xlf1.x)=0 v(xg2.xlr2.x)={vdd} v(xg2.xlf2.x)=0 v(xg2.xlr3.x)={vdd} v(xg2.xlf3.x)=0 v(xg2.xlr4.x)={vdd} v(xg2.xlf4.x)=0 v(xg2.xlr5.x)={vdd} v(xg2.xlf5.x)=0
.ic v(xg3.xctl.act)=0 v(xg3.xctl.actbi)={vdd} v(xg3.xlce.x)=0 v(xg3.xlwe.x)={vdd} v(xg3.xla0.x)={vdd}
.ic v(xg3.xlr0.x)={vdd} v(xg3.xlf0.x)=0 v(xg3.xlr1.x)={vdd} v(xg3.xlf1.x)=0 v(xg3.xlr2.x)={vdd} v(xg3.xlf2.x)=0 v(xg3.xlr3.x)={vdd} v(xg3.xlf3.x)=0 v(xg3.xlr4.x)={vdd} v(xg3.xlf4.x)=0 v(xg3.xlr5.x)={vdd} v(xg3.xlf5.x)=0
.ic v(xg4.xctl.act)=0 v(xg4.xctl.actbi)={vdd} v(xg4.xlce.x)=0 v(xg4.xlwe.x)={vdd} v(xg4.xla0.x)={vdd}
.ic v(xg4.xlr0.x)={vdd} v(xg4.xlf0.x)=0 v(xg4.xlr1.x)={vdd} v(xg4.xlf1.x)=0 v(xg4.xlr2.x)={vdd} v(xg4.xlf2.x)=0 v(xg4.xlr3.x)={vdd} v(xg4.xlf3.x)=0 v(xg4.xlr4.x)={vdd} v(xg4.xlf4.x)=0 v(xg4.xlr5.x)={vdd} v(xg4.xlf5.x)=0
.ic v(xg5.xctl.act)=0 v(xg5.xctl.actbi)={vdd} v(xg5.xlce.x)=0 v(xg5.xlwe.x)={vdd} v(xg5.xla0.x)={vdd}
.ic v(xg5.xlr0.x)={vdd} v(xg5.xlf0.x)=0 v(xg5.xlr1.x)={vdd} v(xg5.xlf1.x)=0 v(xg5.xlr2.x)={vdd} v(xg5.xlf2.x)=0 v(xg5.xlr3.x)={vdd} v(xg5.xlf3.x)=0 v(xg5.xlr4.x)={vdd} v(xg5.xlf4.x)=0 v(xg5.xlr5.x)={vdd} v(xg5.xlf5.x)=0

.save v(vdd) v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5)
.save v(dr0) v(qr0) v(df0) v(qf0) v(dr1) v(qr1) v(df1) v(qf1) v(dr2) v(qr2) v(df2) v(qf2) v(dr3) v(qr3) v(df3) v(qf3) v(dr4) v(qr4) v(df4) v(qf4) v(dr5) v(qr5) v(df5) v(qf5) v(dr6) v(qr6) v(df6) v(qf6) v(dr7) v(qr7) v(df7) v(qf7)
.save v(dr8) v(qr8) v(df8) v(qf8) v(dr9) v(qr9) v(df9) v(qf9) v(dr10) v(qr10) v(df10) v(qf10) v(dr11) v(qr11) v(df11) v(qf11) v(dr12) v(qr12) v(df12) v(qf12) v(dr13) v(qr13) v(df13) v(qf13) v(dr14) v(qr14) v(df14) v(qf14) v(dr15) v(qr15) v(df15) v(qf15)
.save v(dr16) v(qr16) v(df16) v(qf16) v(dr17) v(qr17) v(df17) v(qf17) v(dr18) v(qr18) v(df18) v(qf18) v(dr19) v(qr19) v(df19) v(qf19) v(dr20) v(qr20) v(df20) v(qf20) v(dr21) v(qr21) v(df21) v(qf21) v(dr22) v(qr22) v(df22) v(qf22) v(dr23) v(qr23) v(df23) v(qf23)
.save v(dr24) v(qr24) v(df24) v(qf24) v(dr25) v(qr25) v(df25) v(qf25) v(dr26) v(qr26) v(df26) v(qf26) v(dr27) v(qr27) v(df27) v(qf27) v(dr28) v(qr28) v(df28) v(qf28) v(dr29) v(qr29) v(df29) v(qf29) v(dr30) v(qr30) v(df30) v(qf30) v(dr31) v(qr31) v(df31) v(qf31)
.save v(dr32) v(qr32) v(df32) v(qf32) v(dr33) v(qr33) v(df33) v(qf33) v(dr34) v(qr34) v(df34) v(qf34) v(dr35) v(qr35) v(df35) v(qf35)
.tran 10p 9n 0 50p

.control
run
let h = v(vdd)[0]/2

* a latch that ends with the new value captured its change, read at 8 ns with act over and CLK high
* hold is the latest change that is still captured, setup the lead of the earliest one that is not
let hold_ns = -1e3
let setup_ns = -1e3
let k = 0
while k < 36
  set kk = "$&k"
  let g = floor(k/6)
  set gg = "$&g"
  meas tran t_clk when v(clk$gg)=$&h rise=1 > /dev/null
  meas tran t_r when v(dr$kk)=$&h cross=1 > /dev/null
  meas tran q_r find v(qr$kk) at=8n > /dev/null
  meas tran t_f when v(df$kk)=$&h cross=1 > /dev/null
  meas tran q_f find v(qf$kk) at=8n > /dev/null
  let o_r = (t_r - t_clk)*1e9
  let o_f = (t_f - t_clk)*1e9
  if (q_r > h) & (o_r > hold_ns)
    let hold_ns = o_r
  end
  if (q_f < h) & (o_f > hold_ns)
    let hold_ns = o_f
  end
  if (q_r < h) & (-o_r > setup_ns)
    let setup_ns = -o_r
  end
  if (q_f > h) & (-o_f > setup_ns)
    let setup_ns = -o_f
  end
  let k = k + 1
end
print hold_ns setup_ns
rusage
.endc
.end
