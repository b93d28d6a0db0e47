igurin array bitline capacitance
xa bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8
+ bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8
+ blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 igurin_array

vdd vdd 0 {vdd}

* every other bitline held at the precharge level, so its coupling counts as load
vblb0 blb0 0 {vdd}
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}
vbl2 bl2 0 {vdd}
vblb2 blb2 0 {vdd}
vbl3 bl3 0 {vdd}
vblb3 blb3 0 {vdd}
vbl4 bl4 0 {vdd}
vblb4 blb4 0 {vdd}
vbl5 bl5 0 {vdd}
vbl6 bl6 0 {vdd}
vblb6 blb6 0 {vdd}
vbl7 bl7 0 {vdd}
vblb7 blb7 0 {vdd}
vbl8 bl8 0 {vdd}
vblb8 blb8 0 {vdd}
vbl9 bl9 0 {vdd}
vblb9 blb9 0 {vdd}
vbl10 bl10 0 {vdd}
vblb10 blb10 0 {vdd}
vbl11 bl11 0 {vdd}
vblb11 blb11 0 {vdd}
vbl12 bl12 0 {vdd}
vblb12 blb12 0 {vdd}
vbl13 bl13 0 {vdd}
vblb13 blb13 0 {vdd}
vbl14 bl14 0 {vdd}
vblb14 blb14 0 {vdd}
vbl15 bl15 0 {vdd}
vblb15 blb15 0 {vdd}

* an edge and a middle column, far apart, each pulled by a constant current from the precharge level
ibl0 bl0 0 pwl(0 0 10p 20u)
iblb5 blb5 0 pwl(0 0 10p 20u)
.ic v(bl0)={vdd} v(blb5)={vdd}

.save v(bl0) v(blb5) v(vdd)
.tran 5p 2n 0 20p

.control
run
let level_start = v(vdd)[0] - 0.1
let level_end = v(vdd)[0] - 0.4
meas tran bl0_start when v(bl0)=level_start fall=1
meas tran bl0_end when v(bl0)=level_end fall=1
meas tran blb5_start when v(blb5)=level_start fall=1
meas tran blb5_end when v(blb5)=level_end fall=1
* c = i dt / dv over the first 0.3 V of a read's swing
let bl0_ff = 20u * (bl0_end - bl0_start) / 0.3 * 1e15
let blb5_ff = 20u * (blb5_end - blb5_start) / 0.3 * 1e15
let bl_cap_ff = bl0_ff
if blb5_ff > bl0_ff
  let bl_cap_ff = blb5_ff
end
print bl0_ff blb5_ff bl_cap_ff
rusage
.endc
.end
