igurin model, cell read current and the capacitance that it discharges
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* read current of one cell holding 0, bitlines and wordline at vdd
vbl cbl 0 {vdd}
vblb cblb 0 {vdd}
vwl cwl 0 {vdd}
xcell cbl cblb cwl vdd 0 igurin_bitcell
* held at 0 by an initial condition and read at the end of the transient: an operating point alone
* settled at the cell's metastable point at fs_hot, with 3.3 uA on both bitlines
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

* column 0 of the left slice with its 16 idle cells, selected and released from precharge
xc0 bl0 blb0 0 vdd 0 igurin_bitcell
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
.ic v(xc0.q)=0 v(xc1.q)={vdd} v(xc2.q)=0 v(xc3.q)={vdd} v(xc4.q)=0 v(xc5.q)={vdd} v(xc6.q)=0 v(xc7.q)={vdd}
.ic v(xc8.q)=0 v(xc9.q)={vdd} v(xc10.q)=0 v(xc11.q)={vdd} v(xc12.q)=0 v(xc13.q)={vdd} v(xc14.q)=0 v(xc15.q)={vdd}

xpair bl0 blb0 bl1 blb1 din0 so0 sob0 bl2 blb2 bl3 blb3 din1 so1 sob1
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair

vpchb pchb_src 0 pwl(0 0 1n 0 1.1n {vdd})
xbpchb pchbi pchb_src vbench 0 sg13g2_inv_1
xbpchb2 pchb pchbi vbench 0 sg13g2_inv_1
vrselb1 rselb1 0 {vdd}
vrselb0 rselb0 0 0
vwsel1 wsel1 0 0
vwsel0 wsel0 0 0
vsae sae 0 0
vwen wen 0 0
vdin din0 0 0
vdin1 din1 0 0

* known current on the bitline, about the cell's own
isink bl0 0 pwl(0 0 1.5n 0 1.51n 20u)

.control
tran 10p 12n 0 0.1n
let last = length(time) - 1
let icell_ua = -i(vbl)[last]*1e6
let icellb_ua = -i(vblb)[last]*1e6
print icell_ua icellb_ua
let h = v(vdd)[0]
meas tran t1 when v(xpair.xleft_dl)=h-0.05 fall=1
meas tran t2 when v(xpair.xleft_dl)=h-0.25 fall=1
let cline_ff = 20e-6*(t2-t1)/0.2*1e15
print cline_ff
.endc
.end
