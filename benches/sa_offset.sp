sense amplifier offset of the extracted column pair by bisection on a floating read, at the precharge level and at VDD - 0.25 V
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

* supplies
vdd vdd 0 {vdd}
vcell vcell 0 {vdd}

* left slice reads column 0, the right slice precharges and senses with no read current
xpair bl0 blb0 bl1 blb1 din sol sobl bl0r blb0r bl1r blb1r dinr sor sobr
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair
xload0 bl0 blb0 vcell 0 bitline_load
xload1 bl1 blb1 vcell 0 bitline_load
xload0r bl0r blb0r vcell 0 bitline_load
xload1r bl1r blb1r vcell 0 bitline_load
vrselb1 rselb1 0 {vdd}
vrselb0 rselb0 0 0
vwsel1 wsel1 0 0
vwsel0 wsel0 0 0
vwen wen 0 0
vdin din 0 0
vdinr dinr 0 0
* output latch inputs
csol sol 0 3f
csobl sobl 0 3f
csor sor 0 3f
csobr sobr 0 3f

* precharge release at 0.3 ns, sense enable at 1.8 ns
vpchb pchb_in 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbpchb pchb pchb_in vdd 0 sg13g2_buf_4
* the run ends 2.5 ns after sense enable, the longest time SAE is high in the macro
vsae sae_in 0 pwl(0 0 1.8n 0 1.85n {vdd})
xbsae sae sae_in vdd 0 sg13g2_buf_4

* starting level
* both bitlines are pulled to the level after precharge, then left floating
vlevel level 0 0
vclamp clamp 0 pwl(0 0 0.36n 0 0.38n 1 0.8n 1 0.82n 0)
bclampl bl0 0 i = v(clamp) * 2m * max(v(bl0) - {vdd} + v(level), 0)
bclampr blb0 0 i = v(clamp) * 2m * max(v(blb0) - {vdd} + v(level), 0)

* read current
* a cell's pull-down is modelled by a current on one bitline, switched off at sense enable
vread read 0 0
vwindow window 0 pwl(0 0 0.9n 0 0.92n 1 1.8n 1 1.82n 0)
bpulll bl0 0 i = v(window) * max(-v(read), 0)
bpullr blb0 0 i = v(window) * max(v(read), 0)

.save v(sol) v(sobl) v(xpair.xleft_dl) v(xpair.xleft_dlb)

.control
* 12 halvings of an 8 uA window give about 0.04 mV at the data lines
set unresolved = 0
foreach level 0 0.25
  alter @vlevel[dc] = $level
  set lo = -4e-6
  set hi = 4e-6
  set dvlo = -1
  set dvhi = 1
  set step = 0
  while $step < 12
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alter @vread[dc] = $mid
    tran 5p 4.3n 0 50p

    * data line differential at sense enable, taken at the 1.8 ns breakpoint
    let index = mean(time lt 1.8001e-9) * length(time) - 1
    let dv = v(xpair.xleft_dl)[index] - v(xpair.xleft_dlb)[index]
    set dv = "$&dv"
    let last = length(time) - 1
    let so_end = v(sol)[last]
    let sob_end = v(sobl)[last]
    if abs(so_end - sob_end) < 0.5
      let count = $unresolved + 1
      set unresolved = "$&count"
    end
    if sob_end < so_end
      set hi = $mid
      set dvhi = $dv
    else
      set lo = $mid
      set dvlo = $dv
    end
    destroy tran1
    let next = $step + 1
    set step = "$&next"
  end
  let offset = 500 * ($dvlo + $dvhi)
  set offset_$level = "$&offset"
end
echo "offset_mv = $offset_0"
echo "offset_low_mv = $offset_0.25"
echo "unresolved = $unresolved"
rusage
.endc
.end
