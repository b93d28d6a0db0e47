.subckt igurin_q_isolation BLOCK Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VSS
* the output latches are cleared while blocked, so these only hold Q once VDDP has collapsed, and no pmos
* at pin strength sits between VDD and a low Q
xq7 Q7 BLOCK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xq6 Q6 BLOCK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xq5 Q5 BLOCK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xq4 Q4 BLOCK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xq3 Q3 BLOCK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xq2 Q2 BLOCK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xq1 Q1 BLOCK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xq0 Q0 BLOCK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends
