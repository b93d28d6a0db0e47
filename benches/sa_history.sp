sense amplifier offset after a full read of either value
.include circuit/igurin_column_slice.sp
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

* supplies
vdd vdd 0 {vdd}
vcell vcell 0 {vdd}

* slice with column 0 selected for read
xslice bl0 blb0 bl1 blb1 pchb rselb1 rselb0 wsel1 wsel0 sae wen din so sob vdd 0 igurin_column_slice
xload0 bl0 blb0 vcell 0 bitline_load
xload1 bl1 blb1 vcell 0 bitline_load
vrselb1 rselb1 0 {vdd}
vrselb0 rselb0 0 0
vwsel1 wsel1 0 0
vwsel0 wsel0 0 0
vwen wen 0 0
vdin din 0 0
cso so 0 3f
csob sob 0 3f

* full read from 0.3 to 1.4 ns, then precharge, and the decision with sense enable at 3.9 ns
vpchb pchb_in 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.4n {vdd} 1.45n 0 2.4n 0 2.45n {vdd})
xbpchb pchb pchb_in vdd 0 sg13g2_buf_4
vsae sae_in 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.4n {vdd} 1.45n 0 3.9n 0 3.95n {vdd})
xbsae sae sae_in vdd 0 sg13g2_buf_4

* bitline stimulus
* the higher line stays at the common level, so the level does not move with the sign of the differential
vread read 0 0
vdiff diff 0 0
vfirst first 0 pwl(0 0 0.35n 0 0.45n 1 1.4n 1 1.45n 0)
vsecond second 0 pwl(0 0 2.45n 0 2.55n 1)
bbl bl_src 0 v = {vdd} - v(first) * (abs(v(read)) - v(read)) / 2 - v(second) * (abs(v(diff)) - v(diff)) / 2
bblb blb_src 0 v = {vdd} - v(first) * (abs(v(read)) + v(read)) / 2 - v(second) * (abs(v(diff)) + v(diff)) / 2
rbl bl_src bl0 1k
rblb blb_src blb0 1k

.save v(so) v(sob)

.control
* each pass takes 10 halvings of a 96 mV window, 94 uV at the end
set pass = 0
foreach value 0.3 -0.3
  alter @vread[dc] = $value
  set lo = -0.048
  set hi = 0.048
  set step = 0
  while $step < 10
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alter @vdiff[dc] = $mid
    tran 5p 5n 0 50p
    let so_end = v(so)[length(v(so)) - 1]
    let sob_end = v(sob)[length(v(sob)) - 1]
    if sob_end < so_end
      set hi = $mid
    else
      set lo = $mid
    end
    destroy tran1
    let next = $step + 1
    set step = "$&next"
  end
  let offset = 500 * ($lo + $hi)
  set offset_$pass = "$&offset"
  let next = $pass + 1
  set pass = "$&next"
end
let shift = abs($offset_0 - $offset_1)
echo "offset_after_one_mv = $offset_0"
echo "offset_after_zero_mv = $offset_1"
echo "history_shift_mv = $&shift"
rusage
.endc
.end
