igurin model, output latch from the sense amplifier's output to Q
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* SO falls at 2 ns with LE already high, then LE rises at 6 ns after SOB fell at 5 ns
vso so_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd})
vsob sob_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vle le_src 0 pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd})
xbso so so_src vbench 0 sg13g2_buf_1
xbsob sob sob_src vbench 0 sg13g2_buf_1
xble le le_src vbench 0 sg13g2_buf_2
xlatch so sob le 0 q vdd 0 igurin_output_latch
.ic v(xlatch.qb)=0 v(xlatch.qi)={vdd}

* output load as in the macro's testbench
xlq qb q vbench 0 sg13g2_inv_1
cq q 0 10f

.save v(vdd) v(so) v(sob) v(le) v(q)
.tran 10p 8n 0 0.1n

.control
run
let h = v(vdd)[0]/2
meas tran t_so_q trig v(so) val=$&h fall=1 targ v(q) val=$&h td=1.5n fall=1
meas tran t_le_q trig v(le) val=$&h rise=2 targ v(q) val=$&h td=5.5n rise=1
let so_q_ns = t_so_q*1e9
let le_q_ns = t_le_q*1e9
print so_q_ns le_q_ns
.endc
.end
