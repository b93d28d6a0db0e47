* igurin_column_pair, extracted by Magic
* cut down by hand for the coupling and match report: one device, a few wires
.subckt igurin_column_pair BL0L BLB0L BL1L BLB1L DINL SOL SOBL
+ BL0R BLB0R BL1R BLB1R DINR SOR SOBR PCHB RSELB1 RSELB0 WSEL1 WSEL0 SAE WEN VDD VSS
X0 xleft_xsa_da xleft_dl xleft_xsa_ta VSS sg13_lv_nmos w=1.925u l=0.13u
* left slice: data line over its own bitline, neighbouring columns, and a mismatched write line
Cw0 xleft_dl BL0L 0.4f
Cw1 xleft_dl BLB1L 1.5e-15
Cw2 BLB0L BL1L 0.25f
Cw3 BL0L VSS 10f
Cw4 BLB0L VSS 10.1f
Cw5 BL1L VSS 10f
Cw6 BLB1L VSS 8.75f
Cw7 xleft_dl VSS 20f
Cw8 xleft_dlb VSS 22.1f
Cw9 xleft_xsa_s1 VDD 15f
Cw10 xleft_xsa_s1b VDD 15f
Cw11 xleft_xsa_da VDD 12f
Cw12 xleft_xsa_db VDD 12f
Cw13 xleft_xsa_ta VSS 18f
Cw14 xleft_xsa_tb VSS 18f
Cw15 SOL VDD 9f
Cw16 SOBL VDD 9f
Cw17 xleft_wd VDD 10f
Cw18 xleft_wdb VDD 11f
* right slice, matched throughout
Cw19 BL0R VSS 10f
Cw20 BLB0R VSS 10f
Cw21 BL1R VSS 10f
Cw22 BLB1R
+ VSS 10f
Cw23 xright_dl VSS 20f
Cw24 xright_dlb VSS 20f
Cw25 xright_xsa_s1 VDD 15f
Cw26 xright_xsa_s1b VDD 15f
Cw27 xright_xsa_da VDD 12f
Cw28 xright_xsa_db VDD 12f
Cw29 xright_xsa_ta VSS 18f
Cw30 xright_xsa_tb VSS 18f
Cw31 SOR VDD 9f
Cw32 SOBR VDD 9f
Cw33 xright_wd VDD 10f
Cw34 xright_wdb VDD 10f
.ends
