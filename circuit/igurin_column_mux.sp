.subckt igurin_column_mux BL0 BLB0 BL1 BLB1 RSELB1 RSELB0 WSEL1 WSEL0 DL DLB WD WDB VDD VSS
* read pass gates work near VDD, where a pmos passes a small swing without loss
xrl0 BL0 RSELB0 DL VDD sg13_lv_pmos w=0.6u l=0.13u
xrr0 BLB0 RSELB0 DLB VDD sg13_lv_pmos w=0.6u l=0.13u
xrl1 BL1 RSELB1 DL VDD sg13_lv_pmos w=0.6u l=0.13u
xrr1 BLB1 RSELB1 DLB VDD sg13_lv_pmos w=0.6u l=0.13u

* write pass gates pull a bitline to VSS within the write pulse at sf_cold
xwl0 BL0 WSEL0 WD VSS sg13_lv_nmos w=1.0u l=0.13u
xwr0 BLB0 WSEL0 WDB VSS sg13_lv_nmos w=1.0u l=0.13u
xwl1 BL1 WSEL1 WD VSS sg13_lv_nmos w=1.0u l=0.13u
xwr1 BLB1 WSEL1 WDB VSS sg13_lv_nmos w=1.0u l=0.13u
.ends
