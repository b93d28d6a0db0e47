sense enable to output delay of the extracted column pair, with the control's SAE driver
.include circuit/igurin_column_pair.sp
.include circuit/igurin_bitcell.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* column of 16 idle cells with its wire load
.subckt bitline_load BL BLB VDD VSS
xc0 BL BLB VSS VDD VSS igurin_bitcell
xc1 BL BLB VSS VDD VSS igurin_bitcell
xc2 BL BLB VSS VDD VSS igurin_bitcell
xc3 BL BLB VSS VDD VSS igurin_bitcell
xc4 BL BLB VSS VDD VSS igurin_bitcell
xc5 BL BLB VSS VDD VSS igurin_bitcell
xc6 BL BLB VSS VDD VSS igurin_bitcell
xc7 BL BLB VSS VDD VSS igurin_bitcell
xc8 BL BLB VSS VDD VSS igurin_bitcell
xc9 BL BLB VSS VDD VSS igurin_bitcell
xc10 BL BLB VSS VDD VSS igurin_bitcell
xc11 BL BLB VSS VDD VSS igurin_bitcell
xc12 BL BLB VSS VDD VSS igurin_bitcell
xc13 BL BLB VSS VDD VSS igurin_bitcell
xc14 BL BLB VSS VDD VSS igurin_bitcell
xc15 BL BLB VSS VDD VSS igurin_bitcell
* alternate stored values, since a symmetric cell would otherwise start at its metastable point
.ic v(xc0.q)=0
.ic v(xc1.q)={vdd}
.ic v(xc2.q)=0
.ic v(xc3.q)={vdd}
.ic v(xc4.q)=0
.ic v(xc5.q)={vdd}
.ic v(xc6.q)=0
.ic v(xc7.q)={vdd}
.ic v(xc8.q)=0
.ic v(xc9.q)={vdd}
.ic v(xc10.q)=0
.ic v(xc11.q)={vdd}
.ic v(xc12.q)=0
.ic v(xc13.q)={vdd}
.ic v(xc14.q)=0
.ic v(xc15.q)={vdd}
cbl BL VSS 10f
cblb BLB VSS 10f
.ends


vdd vdd 0 {vdd}
vcell vcell 0 {vdd}

xpair bl0 blb0 bl1 blb1 din sol sobl bl0r blb0r bl1r blb1r dinr sor sobr
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair
xload0 bl0 blb0 vcell 0 bitline_load
xload1 bl1 blb1 vcell 0 bitline_load
xload0r bl0r blb0r vcell 0 bitline_load
xload1r bl1r blb1r vcell 0 bitline_load
vrselb1 rselb1 0 {vdd}
vwsel1 wsel1 0 0
vwsel0 wsel0 0 0
vwen wen 0 0
vdin din 0 0
vdinr dinr 0 0
csol sol 0 3f
csobl sobl 0 3f
csor sor 0 3f
csobr sobr 0 3f

* precharge release at 0.3 ns
vpchb pchb_in 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbpchb pchb pchb_in vdd 0 sg13g2_buf_4

* sense enable at 2.4 ns through a copy of the control's driver, with three more pairs and their wire on SAE
vsaen saen 0 pwl(0 {vdd} 2.4n {vdd} 2.45n 0)
xsd1p sae1 saen vdd vdd sg13_lv_pmos w=3.0u l=0.13u
xsd1n sae1 saen 0 0 sg13_lv_nmos w=1.5u l=0.13u
xsd2p sae2 sae1 vdd vdd sg13_lv_pmos w=4.0u l=0.13u
xsd2n sae2 sae1 0 0 sg13_lv_nmos w=2.0u l=0.13u
xsd3p sae sae2 vdd vdd sg13_lv_pmos w=12.0u l=0.13u
xsd3n sae sae2 0 0 sg13_lv_nmos w=6.0u l=0.13u
csae sae 0 170f
* read select of column 0 from 0.5 ns
vrselb0 rselb0_in 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xbrselb0 rselb0 rselb0_in vdd 0 sg13g2_buf_4

* cells read from the wordline to sense enable, a 10 uA sink that fades below 0.3 V
* this gives about 180 mV between the data lines at SAE, as in the macro's reads at ss_cold
vwindow window 0 pwl(0 0 0.9n 0 0.92n 1 2.4n 1 2.5n 0)
bpulll bl0 0 i = v(window) * 10u * min(max(v(bl0), 0) / 0.3, 1)
bpullr blb0r 0 i = v(window) * 10u * min(max(v(blb0r), 0) / 0.3, 1)

.save v(vdd) v(sae) v(sol) v(sobr) v(xpair.xleft_dl) v(xpair.xleft_dlb) v(xpair.xleft_xsa_ramp)
.control
tran 5p 5n 0 50p
meas tran vdd_level find v(vdd) at=1n > /dev/null
let vhalf = vdd_level / 2
meas tran t_sae when v(sae)=vhalf rise=1 > /dev/null
meas tran t_left when v(sol)=vhalf fall=1 > /dev/null
meas tran t_right when v(sobr)=vhalf fall=1 > /dev/null
meas tran t_ramp when v(xpair.xleft_xsa_ramp)=vhalf fall=1 > /dev/null
meas tran dlb_at find v(xpair.xleft_dlb) when v(sae)=vhalf rise=1 > /dev/null
meas tran dl_at find v(xpair.xleft_dl) when v(sae)=vhalf rise=1 > /dev/null
let sae_so_left_ns = (t_left - t_sae) * 1e9
let sae_so_right_ns = (t_right - t_sae) * 1e9
let sae_so_ns = (sae_so_left_ns + sae_so_right_ns + abs(sae_so_left_ns - sae_so_right_ns)) / 2
let sae_ramp_ns = (t_ramp - t_sae) * 1e9
let dv_mv = (dlb_at - dl_at) * 1000
print sae_so_ns sae_so_left_ns sae_so_right_ns sae_ramp_ns dv_mv
rusage
.endc
.end
