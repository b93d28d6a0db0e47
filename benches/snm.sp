igurin read static noise margin of one cell with its access devices on
xc bl blb wl vdd 0 igurin_bitcell
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}

* forcing sources on the inner nodes
* each source holds q - qb = sqrt(2) u, so both half-cell curves come out on one rotated grid
* the series resistors are switched between 0.01 and 1e12 ohm to drive one node at a time
vu u 0 0
bq forceq 0 v = v(xc.qb) + 1.41421356 * v(u)
rq forceq xc.q 0.01
bqb forceqb 0 v = v(xc.q) - 1.41421356 * v(u)
rqb forceqb xc.qb 1e12

.save v(xc.q) v(xc.qb) v(vdd)

.control
* seevinck method: snm is the smaller lobe's largest diagonal gap over sqrt 2
dc vu -0.95 0.95 1m
let diag_q = (v(xc.q) + v(xc.qb)) / sqrt(2)
let box_q = (v(xc.q) ge -1m) * (v(xc.q) le v(vdd) + 1m) * (v(xc.qb) ge -1m) * (v(xc.qb) le v(vdd) + 1m)

alter rq = 1e12
alter rqb = 0.01
dc vu -0.95 0.95 1m
let diag_qb = (v(xc.q) + v(xc.qb)) / sqrt(2)
let box_qb = (v(xc.q) ge -1m) * (v(xc.q) le v(vdd) + 1m) * (v(xc.qb) ge -1m) * (v(xc.qb) le v(vdd) + 1m)

* the grid runs past the rails for the highest vdd, so points outside the box are dropped
let gap = (dc1.diag_q - diag_qb) * dc1.box_q * box_qb
let lobe_high = vecmax(gap)
let lobe_low = vecmax(-gap)
let read_snm_mv = lobe_high
if lobe_low < lobe_high
  let read_snm_mv = lobe_low
end
let read_snm_mv = read_snm_mv / sqrt(2) * 1000
print read_snm_mv
rusage
.endc
.end
