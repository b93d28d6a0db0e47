.subckt igurin_header SLEEPI GOOD HEADON VDD VDDP VSS
* thick oxide, which leaks about 0.03 nA/um at ff 1.32 V 105 C against 6 to 8 for thin pmos
* the weak device alone ramps VDDP at wake, the main one closes once VDDP is good
xweak VDDP weakg VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2
xweak2 VDDP weakg VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2
xweak3 VDDP weakg VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2
xweak4 VDDP weakg VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2
xweak5 VDDP weakg VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2
xweak6 VDDP weakg VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2
xweak7 VDDP weakg VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2
xweak8 VDDP weakg VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2
xmain0 VDDP maing VDD VDD sg13_hv_pmos w=100u l=0.45u ng=10
xmain1 VDDP maing VDD VDD sg13_hv_pmos w=100u l=0.45u ng=10
xmain2 VDDP maing VDD VDD sg13_hv_pmos w=100u l=0.45u ng=10
xmain3 VDDP maing VDD VDD sg13_hv_pmos w=100u l=0.45u ng=10
xmain4 VDDP maing VDD VDD sg13_hv_pmos w=100u l=0.45u ng=10
xmain5 VDDP maing VDD VDD sg13_hv_pmos w=100u l=0.45u ng=10
xmain6 VDDP maing VDD VDD sg13_hv_pmos w=100u l=0.45u ng=10
xmain7 VDDP maing VDD VDD sg13_hv_pmos w=100u l=0.45u ng=10
xmain8 VDDP maing VDD VDD sg13_hv_pmos w=100u l=0.45u ng=10
xmain9 VDDP maing VDD VDD sg13_hv_pmos w=100u l=0.45u ng=10

* weak gate follows SLEEP
xwg1p weakgb SLEEPI VDD VDD sg13_lv_pmos w=0.60u l=0.40u
xwg1n weakgb SLEEPI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xwg2p weakg weakgb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xwg2n weakg weakgb VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* main gate, about 2 pF
xmg1p goodb GOOD VDD VDD sg13_lv_pmos w=0.60u l=0.40u
xmg1n goodb GOOD VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xmg2p maingb goodb VDD VDD sg13_lv_pmos w=0.60u l=0.40u
xmg2n maingb goodb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xmg3p maing maingb VDD VDD sg13_lv_pmos w=4.0u l=0.13u
xmg3n maing maingb VSS VSS sg13_lv_nmos w=3.0u l=0.13u

* main header closed, once its gate is well below the thick-oxide threshold
* a strong nmos puts the inverter's threshold low
xhop HEADON maing VDD VDD sg13_lv_pmos w=0.30u l=0.40u
xhon HEADON maing VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends
