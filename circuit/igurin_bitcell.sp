.subckt igurin_bitcell BL BLB WL VDD VSS
* pull-ups at minimum width, the weakest load for a write to overcome
xpl q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xpr qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* beta 2 against the access device for read noise margin
xnl q qb VSS VSS sg13_lv_nmos w=0.40u l=0.13u
xnr qb q VSS VSS sg13_lv_nmos w=0.40u l=0.13u

* access sized for about 30 uA read current at ss_cold
* minimum length on purpose, because a longer gate lowers the threshold here and costs noise margin
xal BL WL q VSS sg13_lv_nmos w=0.20u l=0.13u
xar BLB WL qb VSS sg13_lv_nmos w=0.20u l=0.13u
.ends
