igurin model, sense enable to output against the data line differential
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* column 0 of the left slice held at the differential through the cell's order of resistance
vbl blsrc 0 {vdd-dv}
vblb blbsrc 0 {vdd}
rbl blsrc bl0 5k
rblb blbsrc blb0 5k

xpair bl0 blb0 bl1 blb1 din0 so0 sob0 bl2 blb2 bl3 blb3 din1 so1 sob1
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair
* the other three pairs load SAE as in the macro
xload1 vdd vdd vdd vdd din0 l1so0 l1sob0 vdd vdd vdd vdd din1 l1so1 l1sob1
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair
xload2 vdd vdd vdd vdd din0 l2so0 l2sob0 vdd vdd vdd vdd din1 l2so1 l2sob1
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair
xload3 vdd vdd vdd vdd din0 l3so0 l3sob0 vdd vdd vdd vdd din1 l3so1 l3sob1
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair
cbl1 bl1 0 50f
cblb1 blb1 0 50f

* sense enable through a kit driver of about the control's last stage
vsae_src sae_src 0 pwl(0 0 1n 0 1.1n {vdd})
xbsae saei sae_src vbench 0 sg13g2_buf_1
xbsae2 sae saei vbench 0 sg13g2_buf_8

vpchb pchb 0 {vdd}
vrselb1 rselb1 0 {vdd}
vrselb0 rselb0 0 0
vwsel1 wsel1 0 0
vwsel0 wsel0 0 0
vwen wen 0 0
vdin din0 0 0
vdin1 din1 0 0

.save v(vdd) v(sae) v(so0) v(sob0)
.tran 10p 5n 0 0.1n

.control
run
let h = v(vdd)[0]/2
meas tran t_sae_so trig v(sae) val=$&h rise=1 targ v(so0) val=$&h fall=1
let sae_so_ns = t_sae_so*1e9
print sae_so_ns
.endc
.end
