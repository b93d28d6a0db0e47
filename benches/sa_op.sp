sense amplifier operating point, gain at second stage enable, delay and energy of the extracted column pair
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
vbuf vbuf 0 {vdd}

* both slices read column 0, the left one with the test current and the right one with the opposite value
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
csol sol 0 3f
csobl sobl 0 3f
csor sor 0 3f
csobr sobr 0 3f

* precharge release at 0.3 ns, sense enable from 1.8 to 4.3 ns, the longest time SAE is high in the macro
vpchb pchb_in 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbpchb pchb pchb_in vbuf 0 sg13g2_buf_4
vsae sae_in 0 pwl(0 0 1.8n 0 1.85n {vdd} 4.3n {vdd} 4.35n 0)
xbsae sae sae_in vbuf 0 sg13g2_buf_4

* starting level
* the bitlines are pulled to the level after precharge, then left floating
vlevel level 0 0
vclamp clamp 0 pwl(0 0 0.36n 0 0.38n 1 0.8n 1 0.82n 0)
bclampl bl0 0 i = v(clamp) * 2m * max(v(bl0) - {vdd} + v(level), 0)
bclampr blb0 0 i = v(clamp) * 2m * max(v(blb0) - {vdd} + v(level), 0)
bclamplr bl0r 0 i = v(clamp) * 2m * max(v(bl0r) - {vdd} + v(level), 0)
bclamprr blb0r 0 i = v(clamp) * 2m * max(v(blb0r) - {vdd} + v(level), 0)

* read current
* a cell's pull-down is modelled by a current on one bitline, switched off at sense enable
vread read 0 0
vwindow window 0 pwl(0 0 0.9n 0 0.92n 1 1.8n 1 1.82n 0)
bpulll bl0 0 i = v(window) * max(-v(read), 0)
bpullr blb0 0 i = v(window) * max(v(read), 0)
bpulllr bl0r 0 i = v(window) * max(v(read), 0)
bpullrr blb0r 0 i = v(window) * max(-v(read), 0)

* balanced pair for the operating point, enabled, on its own supply
* every bitline sits at the input level and column 0 is selected, so both data lines follow it
vddop vddop 0 {vdd}
vopin opin 0 {vdd}
vopsel opsel 0 0
xop opin opin opin opin 0 opso opsob opin opin opin opin 0 opsor opsobr
+ vddop vddop opsel opsel opsel vddop opsel vddop 0 igurin_column_pair

* replicas of an input device and a second stage device
* the first is set to the operating point's terminal voltages to give its saturation voltage
vrind rind 0 0
vring ring 0 0
vrins rins 0 0
xrin rind ring rins 0 sg13_lv_nmos w=7.7u l=0.13u
vrtwog rtwog 0 0
vrtwod rtwod 0 0.1
xrtwo rtwod rtwog 0 0 sg13_lv_nmos w=2u l=0.4u

.save v(vddop) v(opin) v(xop.xleft_xsa_ta) v(xop.xleft_xsa_da) v(xop.xleft_xsa_s1) v(sol) v(sobl) v(sae) i(vdd) v(xpair.xleft_dl) v(xpair.xleft_dlb) v(xpair.xleft_xsa_s1) v(xpair.xleft_xsa_s1b) v(xpair.xleft_xsa_saed)

.control
op
let supply = v(vddop)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"
destroy all

foreach level 0 0.25
  alter @vlevel[dc] = $level

  * operating point at the level
  alter @vopin[dc] = $supply - $level
  op
  let gate = v(opin)
  let source = v(xop.xleft_xsa_ta)
  let drain = v(xop.xleft_xsa_da)
  let s1 = v(xop.xleft_xsa_s1)
  set source = "$&source"
  set drain = "$&drain"
  set s1 = "$&s1"
  alter @vring[dc] = gate
  alter @vrins[dc] = source
  alter @vrind[dc] = drain
  alter @vrtwog[dc] = s1
  op
  let margin = 1000 * ($drain - $source - @n.xrin.nsg13_lv_nmos[vdss])
  let headroom = 1000 * ($s1 - @n.xrtwo.nsg13_lv_nmos[vth])
  set margin_$level = "$&margin"
  set headroom_$level = "$&headroom"
  destroy all

  * first stage split at second stage enable, for about 5 mV either way
  set pass = 0
  foreach value 0.4e-6 -0.4e-6
    alter @vread[dc] = $value
    tran 5p 2.9n 0 50p
    let index = mean(time lt 1.8001e-9) * length(time) - 1
    let dv = v(xpair.xleft_dl)[index] - v(xpair.xleft_dlb)[index]
    let enable = v(xpair.xleft_xsa_saed)
    let k = mean(enable lt $half) * length(time) - 1
    let k1 = k + 1
    let fraction = ($half - enable[k]) / (enable[k1] - enable[k])
    let split = v(xpair.xleft_xsa_s1) - v(xpair.xleft_xsa_s1b)
    let split_at = split[k] + fraction * (split[k1] - split[k])
    set dv_$pass = "$&dv"
    set split_$pass = "$&split_at"
    destroy all
    let next = $pass + 1
    set pass = "$&next"
  end
  let gain = ($split_0 - $split_1) / ($dv_0 - $dv_1)
  set gain_$level = "$&gain"
end
alter @vlevel[dc] = 0

* read of a 1 with 60 mV, the current scaled from a first run
alter @vread[dc] = 4e-6
tran 5p 2.9n 0 50p
let index = mean(time lt 1.8001e-9) * length(time) - 1
let dv = v(xpair.xleft_dl)[index] - v(xpair.xleft_dlb)[index]
let current = 4e-6 * 0.06 / dv
set current = "$&current"
destroy all
alter @vread[dc] = $current
tran 5p 4.9n 0 50p
let enable = v(sae)
let k = mean((time lt 4.3e-9) * (enable lt $half)) * length(time) - 1
let k1 = k + 1
let start = time[k] + ($half - enable[k]) / (enable[k1] - enable[k]) * (time[k1] - time[k])
let output = v(sobl)
let k = mean((time lt 4.3e-9) * (output gt $half)) * length(time) - 1
let k1 = k + 1
let finish = time[k] + (output[k] - $half) / (output[k] - output[k1]) * (time[k1] - time[k])
let delay = 1e9 * (finish - start)

* energy of one slice from sense enable until the amplifier is reset, half that of the pair
let charge = integ(i(vdd))
let k = mean(time lt 1.8001e-9) * length(time) - 1
let last = length(time) - 1
let energy = -0.5e12 * $supply * (charge[last] - charge[k])

echo "sat_margin_mv = $margin_0"
echo "gain = $gain_0"
echo "s1_headroom_mv = $headroom_0"
echo "sat_margin_low_mv = $margin_0.25"
echo "gain_low = $gain_0.25"
echo "s1_headroom_low_mv = $headroom_0.25"
echo "sense_delay_ns = $&delay"
echo "energy_pj = $&energy"
rusage
.endc
.end
