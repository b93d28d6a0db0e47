.subckt igurin_sleep_buffer SLEEP SLEEPI SLEEPB VDD VSS
* long pmos, since one of the two is off in every sleep
xb1p SLEEPB SLEEP VDD VDD sg13_lv_pmos w=0.60u l=0.40u
xb1n SLEEPB SLEEP VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xb2p SLEEPI SLEEPB VDD VDD sg13_lv_pmos w=1.2u l=0.40u
xb2n SLEEPI SLEEPB VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ends
