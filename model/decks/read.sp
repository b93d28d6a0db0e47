igurin model, data line differential of a read against time
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* column 0 of the left slice, its first cell read after the precharge is released, holding 0 or 1 as stored says
xc0 bl0 blb0 wl vdd 0 igurin_bitcell
xc1 bl0 blb0 0 vdd 0 igurin_bitcell
xc2 bl0 blb0 0 vdd 0 igurin_bitcell
xc3 bl0 blb0 0 vdd 0 igurin_bitcell
xc4 bl0 blb0 0 vdd 0 igurin_bitcell
xc5 bl0 blb0 0 vdd 0 igurin_bitcell
xc6 bl0 blb0 0 vdd 0 igurin_bitcell
xc7 bl0 blb0 0 vdd 0 igurin_bitcell
xc8 bl0 blb0 0 vdd 0 igurin_bitcell
xc9 bl0 blb0 0 vdd 0 igurin_bitcell
xc10 bl0 blb0 0 vdd 0 igurin_bitcell
xc11 bl0 blb0 0 vdd 0 igurin_bitcell
xc12 bl0 blb0 0 vdd 0 igurin_bitcell
xc13 bl0 blb0 0 vdd 0 igurin_bitcell
xc14 bl0 blb0 0 vdd 0 igurin_bitcell
xc15 bl0 blb0 0 vdd 0 igurin_bitcell
.ic v(xc0.q)={stored*vdd} v(xc1.q)={vdd} v(xc2.q)=0 v(xc3.q)={vdd} v(xc4.q)=0 v(xc5.q)={vdd} v(xc6.q)=0 v(xc7.q)={vdd}
.ic v(xc8.q)=0 v(xc9.q)={vdd} v(xc10.q)=0 v(xc11.q)={vdd} v(xc12.q)=0 v(xc13.q)={vdd} v(xc14.q)=0 v(xc15.q)={vdd}

* column 1 of the slice, its cell on the same wordline holding the opposite value
* the half-selected column swings fully, and its line beside the high side couples into it
xd0 bl1 blb1 wl vdd 0 igurin_bitcell
xd1 bl1 blb1 0 vdd 0 igurin_bitcell
xd2 bl1 blb1 0 vdd 0 igurin_bitcell
xd3 bl1 blb1 0 vdd 0 igurin_bitcell
xd4 bl1 blb1 0 vdd 0 igurin_bitcell
xd5 bl1 blb1 0 vdd 0 igurin_bitcell
xd6 bl1 blb1 0 vdd 0 igurin_bitcell
xd7 bl1 blb1 0 vdd 0 igurin_bitcell
xd8 bl1 blb1 0 vdd 0 igurin_bitcell
xd9 bl1 blb1 0 vdd 0 igurin_bitcell
xd10 bl1 blb1 0 vdd 0 igurin_bitcell
xd11 bl1 blb1 0 vdd 0 igurin_bitcell
xd12 bl1 blb1 0 vdd 0 igurin_bitcell
xd13 bl1 blb1 0 vdd 0 igurin_bitcell
xd14 bl1 blb1 0 vdd 0 igurin_bitcell
xd15 bl1 blb1 0 vdd 0 igurin_bitcell
.ic v(xd0.q)={(1-stored)*vdd} v(xd1.q)={vdd} v(xd2.q)={0} v(xd3.q)={vdd} v(xd4.q)={0} v(xd5.q)={vdd} v(xd6.q)={0} v(xd7.q)={vdd}
.ic v(xd8.q)={0} v(xd9.q)={vdd} v(xd10.q)={0} v(xd11.q)={vdd} v(xd12.q)={0} v(xd13.q)={vdd} v(xd14.q)={0} v(xd15.q)={vdd}

xpair bl0 blb0 bl1 blb1 din0 so0 sob0 bl2 blb2 bl3 blb3 din1 so1 sob1
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair

vpchb pchb_src 0 pwl(0 0 1n 0 1.1n {vdd})
xbpchb pchbi pchb_src vbench 0 sg13g2_inv_1
xbpchb2 pchb pchbi vbench 0 sg13g2_inv_1
vwl wl_src 0 pwl(0 0 1.2n 0 1.3n {vdd})
xbwl wl wl_src vbench 0 sg13g2_buf_4
vrselb1 rselb1 0 {vdd}
vrselb0 rselb0 0 0
vwsel1 wsel1 0 0
vwsel0 wsel0 0 0
vsae sae 0 0
vwen wen 0 0
vdin din0 0 0
vdin1 din1 0 0

.save v(vdd) v(wl) v(xpair.xleft_dl) v(xpair.xleft_dlb)
.tran 10p 5n 0 0.1n

.control
run
let h = v(vdd)[0]/2
let dv = abs(v(xpair.xleft_dlb) - v(xpair.xleft_dl))
meas tran t_wl when v(wl)=$&h rise=1
let t1 = t_wl + 0.25e-9
let t2 = t_wl + 0.5e-9
let t3 = t_wl + 1.0e-9
let t4 = t_wl + 1.5e-9
let t5 = t_wl + 2.0e-9
meas tran dv1 find dv at=$&t1
meas tran dv2 find dv at=$&t2
meas tran dv3 find dv at=$&t3
meas tran dv4 find dv at=$&t4
meas tran dv5 find dv at=$&t5
let dv_250ps_mv = dv1*1e3
let dv_500ps_mv = dv2*1e3
let dv_1000ps_mv = dv3*1e3
let dv_1500ps_mv = dv4*1e3
let dv_2000ps_mv = dv5*1e3
print dv_250ps_mv dv_500ps_mv dv_1000ps_mv dv_1500ps_mv dv_2000ps_mv
.endc
.end
