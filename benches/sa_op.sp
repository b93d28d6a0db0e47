sense amplifier operating point, gain at second stage enable, delay and energy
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

* precharge release at 0.3 ns, sense enable at 1.8 ns
* the data lines settle through the read pass gate with a time constant near 0.2 ns, so the enable waits for them
vpchb pchb_in 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbpchb pchb pchb_in vdd 0 sg13g2_buf_4
vsae sae_in 0 pwl(0 0 1.8n 0 1.85n {vdd})
xbsae sae sae_in vdd 0 sg13g2_buf_4

* bitline stimulus
* the higher line stays at the common level, so the level does not move with the sign of the differential
vdiff diff 0 0
vdrop drop 0 0
vramp ramp 0 pwl(0 0 0.35n 0 0.45n 1)
bbl bl_src 0 v = {vdd} - v(ramp) * (v(drop) - v(diff) / 2 + abs(v(diff)) / 2)
bblb blb_src 0 v = {vdd} - v(ramp) * (v(drop) + v(diff) / 2 + abs(v(diff)) / 2)
rbl bl_src bl0 1k
rblb blb_src blb0 1k

* threshold replicas of an input device and a second stage device
* vth is the gate voltage at 100 nA W/L with 0.1 V across the device
vrin rin_d rin_s 0.1
vrins rin_s 0 0
vring rin_g 0 0
xrin rin_d rin_g rin_s 0 sg13_lv_nmos w=15.4u l=0.13u
vrtwo rtwo_d 0 0.1
vrtwog rtwo_g 0 0
xrtwo rtwo_d rtwo_g 0 0 sg13_lv_nmos w=2u l=0.4u

.save v(vdd) v(so) v(sob) v(sae) i(vdd) v(xslice.dl) v(xslice.xsa.da) v(xslice.xsa.ta) v(xslice.xsa.s1) v(xslice.xsa.s1b) v(xslice.xsa.saed) i(vrin) i(vrtwo)

.control
* the input device's saturation edge is taken as vgs - vth, with vth from the replica at the same source voltage
dc vrtwog 0 1.3 1m
let idtwo = -i(vrtwo)
meas dc vthtwo when idtwo=0.5u
set vthtwo = "$&vthtwo"
destroy dc1

foreach level 0 0.25
  alter @vdrop[dc] = $level
  set pass = 0
  foreach value 0.005 -0.005
    alter @vdiff[dc] = $value
    tran 5p 2.9n 0 50p
    let half = v(vdd)[0] / 2
    set half = "$&half"
    let sdiff = v(xslice.xsa.s1) - v(xslice.xsa.s1b)
    meas tran split find sdiff when v(xslice.xsa.saed)=$half rise=1
    meas tran gate find v(xslice.dl) when v(xslice.xsa.saed)=$half rise=1
    meas tran drain find v(xslice.xsa.da) when v(xslice.xsa.saed)=$half rise=1
    meas tran tail find v(xslice.xsa.ta) when v(xslice.xsa.saed)=$half rise=1
    meas tran level find v(xslice.xsa.s1) when v(xslice.xsa.saed)=$half rise=1
    set split_$pass = "$&split"
    set gate_$pass = "$&gate"
    set drain_$pass = "$&drain"
    set tail_$pass = "$&tail"
    set level_$pass = "$&level"
    destroy tran1
    let next = $pass + 1
    set pass = "$&next"
  end

  let tail = ($tail_0 + $tail_1) / 2
  set tail = "$&tail"
  alter @vrins[dc] = $tail
  dc vring 0 1.3 1m
  let idin = -i(vrin)
  meas dc gatein when idin=11.85u
  let vthin = gatein - $tail
  let vgs = ($gate_0 + $gate_1) / 2 - $tail
  let vds = ($drain_0 + $drain_1) / 2 - $tail
  let margin = 1000 * (vds - (vgs - vthin))
  let gain = ($split_0 - $split_1) / 0.01
  let headroom = 1000 * (($level_0 + $level_1) / 2 - $vthtwo)
  set margin_$level = "$&margin"
  set gain_$level = "$&gain"
  set headroom_$level = "$&headroom"
  destroy dc1
end

echo "sat_margin_mv = $margin_0"
echo "gain = $gain_0"
echo "s1_headroom_mv = $headroom_0"
echo "sat_margin_low_mv = $margin_0.25"
echo "gain_low = $gain_0.25"
echo "s1_headroom_low_mv = $headroom_0.25"

* read of a 1 with 60 mV and with 300 mV, sense enable to SOB and energy while SAE is high
alter @vdrop[dc] = 0
set pass = 0
foreach value 0.06 0.3
  alter @vdiff[dc] = $value
  tran 5p 2.9n 0 50p
  let half = v(vdd)[0] / 2
  set half = "$&half"
  meas tran delay trig v(sae) val=$half rise=1 targ v(sob) val=$half fall=1
  meas tran charge integ i(vdd) from=1.8n to=2.9n
  let delay = delay * 1e9
  let energy = -charge * v(vdd)[0] * 1e12
  set delay_$pass = "$&delay"
  set energy_$pass = "$&energy"
  destroy tran1
  let next = $pass + 1
  set pass = "$&next"
end
echo "delay_60mv_ns = $delay_0"
echo "delay_300mv_ns = $delay_1"
echo "energy_pj = $energy_1"
rusage
.endc
.end
