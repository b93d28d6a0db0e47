.subckt igurin_precharge BL BLB PCHB VDD
* restores a full-swing write line in about 0.2 ns at ss_cold
xpl BL PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xpr BLB PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u

* equalize
xeq BL PCHB BLB VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
