igurin model, small-signal figures of the first stage's devices at their operating point
vdd vdd 0 {vdd}

* input device at the tail and mirror voltages, then with 1 mV more gate and 10 mV more drain
vn0 dn0 0 {mirror_v}
xn0 dn0 vdd sn 0 sg13_lv_nmos w=7.7u l=0.13u
vn1 dn1 0 {mirror_v}
xn1 dn1 gn1 sn 0 sg13_lv_nmos w=7.7u l=0.13u
vn2 dn2 0 {mirror_v + 0.01}
xn2 dn2 vdd sn 0 sg13_lv_nmos w=7.7u l=0.13u
vsn sn 0 {tail_v}
vgn1 gn1 0 {vdd + 0.001}

* mirror load, gate and drain at the mirror voltage, then 1 mV lower gate and 10 mV lower drain
vp0 dp0 0 {mirror_v}
xp0 dp0 dp0 vdd vdd sg13_lv_pmos w=13u l=0.16u
vp1 dp1 0 {mirror_v}
xp1 dp1 gp1 vdd vdd sg13_lv_pmos w=13u l=0.16u
vgp1 gp1 0 {mirror_v - 0.001}
vp2 dp2 0 {mirror_v - 0.01}
xp2 dp2 dp0 vdd vdd sg13_lv_pmos w=13u l=0.16u

.control
op
let id_n_ua = -i(vn0)*1e6
let gm_n_us = (i(vn0) - i(vn1))/0.001*1e6
let gds_n_us = (i(vn0) - i(vn2))/0.01*1e6
let id_p_ua = i(vp0)*1e6
let gm_p_us = (i(vp1) - i(vp0))/0.001*1e6
let gds_p_us = (i(vp2) - i(vp0))/0.01*1e6
print id_n_ua gm_n_us gds_n_us id_p_ua gm_p_us gds_p_us
.endc
.end
