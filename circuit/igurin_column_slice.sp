.subckt igurin_column_slice BL0 BLB0 BL1 BLB1 PCHB RSELB1 RSELB0 WSEL1 WSEL0 SAE WEN DIN SO SOB VDD VSS
xpre0 BL0 BLB0 PCHB VDD igurin_precharge
xpre1 BL1 BLB1 PCHB VDD igurin_precharge
xmux BL0 BLB0 BL1 BLB1 RSELB1 RSELB0 WSEL1 WSEL0 DL DLB WD WDB VDD VSS igurin_column_mux
xsa DL DLB PCHB SAE SO SOB VDD VSS igurin_sense_amp
xwd DIN WEN WD WDB VDD VSS igurin_write_driver
.ends
