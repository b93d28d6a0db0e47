.subckt igurin_sense_amp DL DLB PCHB SAE SO SOB VDD VSS
* data line precharge and equalize
xpdl DL PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xpdlb DLB PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xeqdl DL PCHB DLB VDD sg13_lv_pmos w=0.5u l=0.13u

* first stage, mirror with its diode on the DL side, output S1
xna1 da DL ta VSS sg13_lv_nmos w=15.4u l=0.13u
xna2 S1 DLB ta VSS sg13_lv_nmos w=15.4u l=0.13u
xpa1 da da VDD VDD sg13_lv_pmos w=8u l=0.25u
xpa2 S1 da VDD VDD sg13_lv_pmos w=8u l=0.25u
xta ta SAE VSS VSS sg13_lv_nmos w=1u l=0.5u

* first stage, mirror with its diode on the DLB side, output S1B
xnb1 S1B DL tb VSS sg13_lv_nmos w=15.4u l=0.13u
xnb2 db DLB tb VSS sg13_lv_nmos w=15.4u l=0.13u
xpb1 S1B db VDD VDD sg13_lv_pmos w=8u l=0.25u
xpb2 db db VDD VDD sg13_lv_pmos w=8u l=0.25u
xtb tb SAE VSS VSS sg13_lv_nmos w=1u l=0.5u

* first stage reset
* the mirror nodes float while SAE is low, so they are shorted together to clear the last read
xeqs S1 SAE S1B VDD sg13_lv_pmos w=0.5u l=0.13u
xeqa da SAE S1 VDD sg13_lv_pmos w=0.5u l=0.13u
xeqb db SAE S1B VDD sg13_lv_pmos w=0.5u l=0.13u

* second stage enable delay
xd1p saeb SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xd1n saeb SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xd2p saed saeb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xd2n saed saeb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* second stage
xn2a SOB S1 t2 VSS sg13_lv_nmos w=2u l=0.4u
xn2b SO S1B t2 VSS sg13_lv_nmos w=2u l=0.4u
xp2a SOB SO VDD VDD sg13_lv_pmos w=1u l=0.13u
xp2b SO SOB VDD VDD sg13_lv_pmos w=1u l=0.13u
xt2 t2 saed VSS VSS sg13_lv_nmos w=2u l=0.13u

* output reset
xrso SO SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xrsob SOB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
