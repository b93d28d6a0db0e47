.subckt igurin_q_isolation QI7 QI6 QI5 QI4 QI3 QI2 QI1 QI0 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ LE SLEEPB BLOCKB VDD VSS
* clear request, the first LE once the block is released; BLOCKB in the pull-down, so a collapsed LE draws nothing
xrp1 clrb LE VDD VDD sg13_lv_pmos w=0.30u l=0.40u
xrp2 clrb BLOCKB VDD VDD sg13_lv_pmos w=0.30u l=0.40u
xrn1 clrb LE rs1 VSS sg13_lv_nmos w=0.30u l=0.13u
xrn2 rs1 BLOCKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* isolation latch, set by SLEEP and cleared by the request
xlp1 isoi SLEEPB VDD VDD sg13_lv_pmos w=0.30u l=0.40u
xlp2 isoi ison VDD VDD sg13_lv_pmos w=0.30u l=0.40u
xln1 isoi SLEEPB ls1 VSS sg13_lv_nmos w=0.30u l=0.13u
xln2 ls1 ison VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xkp1 ison clrb VDD VDD sg13_lv_pmos w=0.30u l=0.40u
xkp2 ison isoi VDD VDD sg13_lv_pmos w=0.30u l=0.40u
xkn1 ison clrb ks1 VSS sg13_lv_nmos w=0.30u l=0.13u
xkn2 ks1 isoi VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* gate drivers for eight outputs
xibp ISOB isoi VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xibn ISOB isoi VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xiap iso ISOB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xian iso ISOB VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* pass gates from the output latches, and pull-downs that hold Q low while isolated, so no pmos at pin
* strength sits between VDD and a low Q in sleep
xt7n Q7 ISOB QI7 VSS sg13_lv_nmos w=2.0u l=0.13u
xt7p Q7 iso QI7 VDD sg13_lv_pmos w=2.0u l=0.13u
xt7f Q7 iso VSS VSS sg13_lv_nmos w=0.50u l=0.13u

xt6n Q6 ISOB QI6 VSS sg13_lv_nmos w=2.0u l=0.13u
xt6p Q6 iso QI6 VDD sg13_lv_pmos w=2.0u l=0.13u
xt6f Q6 iso VSS VSS sg13_lv_nmos w=0.50u l=0.13u

xt5n Q5 ISOB QI5 VSS sg13_lv_nmos w=2.0u l=0.13u
xt5p Q5 iso QI5 VDD sg13_lv_pmos w=2.0u l=0.13u
xt5f Q5 iso VSS VSS sg13_lv_nmos w=0.50u l=0.13u

xt4n Q4 ISOB QI4 VSS sg13_lv_nmos w=2.0u l=0.13u
xt4p Q4 iso QI4 VDD sg13_lv_pmos w=2.0u l=0.13u
xt4f Q4 iso VSS VSS sg13_lv_nmos w=0.50u l=0.13u

xt3n Q3 ISOB QI3 VSS sg13_lv_nmos w=2.0u l=0.13u
xt3p Q3 iso QI3 VDD sg13_lv_pmos w=2.0u l=0.13u
xt3f Q3 iso VSS VSS sg13_lv_nmos w=0.50u l=0.13u

xt2n Q2 ISOB QI2 VSS sg13_lv_nmos w=2.0u l=0.13u
xt2p Q2 iso QI2 VDD sg13_lv_pmos w=2.0u l=0.13u
xt2f Q2 iso VSS VSS sg13_lv_nmos w=0.50u l=0.13u

xt1n Q1 ISOB QI1 VSS sg13_lv_nmos w=2.0u l=0.13u
xt1p Q1 iso QI1 VDD sg13_lv_pmos w=2.0u l=0.13u
xt1f Q1 iso VSS VSS sg13_lv_nmos w=0.50u l=0.13u

xt0n Q0 ISOB QI0 VSS sg13_lv_nmos w=2.0u l=0.13u
xt0p Q0 iso QI0 VDD sg13_lv_pmos w=2.0u l=0.13u
xt0f Q0 iso VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends
