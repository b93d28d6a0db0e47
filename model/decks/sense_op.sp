igurin model, operating point of the first stage with the data lines at the precharge level
vdd vdd 0 {vdd}

vbl bl0 0 {vdd}
vblb blb0 0 {vdd}
xpair bl0 blb0 bl1 blb1 din0 so0 sob0 bl2 blb2 bl3 blb3 din1 so1 sob1
+ pchb rselb1 rselb0 wsel1 wsel0 sae wen vdd 0 igurin_column_pair
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}
vsae sae 0 {vdd}
vpchb pchb 0 {vdd}
vrselb1 rselb1 0 {vdd}
vrselb0 rselb0 0 0
vwsel1 wsel1 0 0
vwsel0 wsel0 0 0
vwen wen 0 0
vdin din0 0 0
vdin1 din1 0 0

.control
op
let tail_v = v(xpair.xleft_xsa_ta)
let mirror_v = v(xpair.xleft_xsa_da)

print tail_v mirror_v
.endc
.end
