.subckt igurin_column_pair BL0L BLB0L BL1L BLB1L DINL SOL SOBL
+ BL0R BLB0R BL1R BLB1R DINR SOR SOBR
+ PCHB RSELB1 RSELB0 WSEL1 WSEL0 SAE WEN VDD VSS
* the right slice is drawn as the mirror image of the left one
xleft BL0L BLB0L BL1L BLB1L PCHB RSELB1 RSELB0 WSEL1 WSEL0 SAE WEN DINL SOL SOBL VDD VSS igurin_column_slice
xright BL0R BLB0R BL1R BLB1R PCHB RSELB1 RSELB0 WSEL1 WSEL0 SAE WEN DINR SOR SOBR VDD VSS igurin_column_slice
.ends
