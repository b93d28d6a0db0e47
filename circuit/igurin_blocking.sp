.subckt igurin_blocking HEADON SLEEPB CEB BLOCK CEOK WLEN WEN VDD VSS
* release delay after the main header has closed, for the bitlines to precharge from their sleep level
* before a cycle can start
xd1p gd1 HEADON VDD VDD sg13_lv_pmos w=0.30u l=1.0u
xd1n gd1 HEADON VSS VSS sg13_lv_nmos w=0.15u l=1.0u
xd2p gd2 gd1 VDD VDD sg13_lv_pmos w=0.30u l=1.0u
xd2n gd2 gd1 VSS VSS sg13_lv_nmos w=0.15u l=1.0u
xd3p gd3 gd2 VDD VDD sg13_lv_pmos w=0.30u l=1.0u
xd3n gd3 gd2 VSS VSS sg13_lv_nmos w=0.15u l=1.0u
xd4p released gd3 VDD VDD sg13_lv_pmos w=0.30u l=1.0u
xd4n released gd3 VSS VSS sg13_lv_nmos w=0.15u l=1.0u

* block from SLEEP rising, without the delay, until the delayed HEADON
* drives sixteen clamps, the control's clear and the cycle-start gate
xbp1 BLOCK released VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xbp2 BLOCK SLEEPB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xbn1 BLOCK released bs1 VSS sg13_lv_nmos w=1.0u l=0.13u
xbn2 bs1 SLEEPB VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* cycle start, CE latched high and no block; BLOCK heads the pull-up, so a sagging CEB draws nothing
xcp1 cs1 BLOCK VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xcp2 CEOK CEB cs1 VDD sg13_lv_pmos w=1.2u l=0.13u
xcn1 CEOK BLOCK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xcn2 CEOK CEB VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* wordline and write enables held low while blocked
xfwl WLEN BLOCK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xfwe WEN BLOCK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends
