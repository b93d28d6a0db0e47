sense amplifier offset of the extracted column pair after a full read of either value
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
xpair bl0 blb0 bl1 blb1 din so sob bl0r blb0r bl1r blb1r dinr sor sobr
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
cso so 0 3f
csob sob 0 3f
csor sor 0 3f
csobr sobr 0 3f

* full read from 0.3 to 2.1 ns, precharge, then the decision with sense enable at 3.9 ns
* the first sense enable lasts 1.45 ns, so the extracted pair drives its outputs to the rails at ss_cold
vpchb pchb_in 0 pwl(0 0 0.3n 0 0.35n {vdd} 2.1n {vdd} 2.15n 0 2.9n 0 2.95n {vdd})
xbpchb pchb pchb_in vdd 0 sg13g2_buf_4
vsae sae_in 0 pwl(0 0 0.6n 0 0.65n {vdd} 2.1n {vdd} 2.15n 0 3.9n 0 3.95n {vdd})
xbsae sae sae_in vdd 0 sg13g2_buf_4

* first read
* about 0.4 V of full read on one bitline, enough to drive the outputs to the rails
vfirst first 0 0
vfirstwin firstwin 0 pwl(0 0 0.35n 0 0.37n 1 0.6n 1 0.62n 0)
bfirstl bl0 0 i = v(firstwin) * max(-v(first), 0)
bfirstr blb0 0 i = v(firstwin) * max(v(first), 0)

* read current
* a cell's pull-down is modelled by a current on one bitline, switched off at sense enable
vread read 0 0
vwindow window 0 pwl(0 0 3.0n 0 3.02n 1 3.9n 1 3.92n 0)
bpulll bl0 0 i = v(window) * max(-v(read), 0)
bpullr blb0 0 i = v(window) * max(v(read), 0)

.save v(vdd) v(so) v(sob) v(xpair.xleft_dl) v(xpair.xleft_dlb)

.control
* 12 halvings of an 8 uA window give about 0.04 mV at the data lines
set pass = 0
set short_first = 0
foreach value 100e-6 -100e-6
  alter @vfirst[dc] = $value
  set lo = -4e-6
  set hi = 4e-6
  set dvlo = -1
  set dvhi = 1
  set step = 0
  while $step < 12
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alter @vread[dc] = $mid
    tran 5p 6.4n 0 50p

    * the first read must have reached the rails before its sense enable fell
    let first_index = mean(time lt 2.1e-9) * length(time) - 1
    let first_split = abs(v(so)[first_index] - v(sob)[first_index])
    if first_split < 0.8 * v(vdd)[first_index]
      let count = $short_first + 1
      set short_first = "$&count"
    end

    * data line differential at sense enable, taken at the 3.9 ns breakpoint
    let index = mean(time lt 3.9001e-9) * length(time) - 1
    let dv = v(xpair.xleft_dl)[index] - v(xpair.xleft_dlb)[index]
    set dv = "$&dv"
    let last = length(time) - 1
    let so_end = v(so)[last]
    let sob_end = v(sob)[last]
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
  set offset_$pass = "$&offset"
  let next = $pass + 1
  set pass = "$&next"
end
let shift = abs($offset_0 - $offset_1)
echo "offset_after_one_mv = $offset_0"
echo "offset_after_zero_mv = $offset_1"
echo "history_shift_mv = $&shift"
echo "short_first_reads = $short_first"
rusage
.endc
.end
