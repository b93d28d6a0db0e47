.subckt igurin_vddp_detector VDDP SLEEPB GOOD VDD VSS
* nand of VDDP and SLEEPB, so that a collapsed or sagging VDDP draws nothing while asleep
* a wide pmos against a narrow long nmos puts the threshold near 0.75 VDD
xdp1 goodb VDDP VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xdp2 goodb SLEEPB VDD VDD sg13_lv_pmos w=0.30u l=0.40u
xdn1 goodb VDDP ds1 VSS sg13_lv_nmos w=0.15u l=1.0u
xdn2 ds1 SLEEPB VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xgp GOOD goodb VDD VDD sg13_lv_pmos w=0.60u l=0.40u
xgn GOOD goodb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
