.subckt igurin_wordline_clamp BLOCK WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 VSS
* each holds its wordline low against a driver on a half-collapsed VDDP
xc15 WL15 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc14 WL14 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc13 WL13 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc12 WL12 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc11 WL11 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc10 WL10 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc9 WL9 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc8 WL8 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc7 WL7 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc6 WL6 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc5 WL5 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc4 WL4 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc3 WL3 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc2 WL2 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc1 WL1 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xc0 WL0 BLOCK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends
