.subckt igurin_output_latch SO SOB LE CLEAR Q VDD VSS
* set and reset inputs
xsp set SOB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xsn set SOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrp reset SO VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xrn reset SO VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* pull-down stacks, several times the keeper pmos so that they flip it at ss_cold
xs1 qb LE s1 VSS sg13_lv_nmos w=1.5u l=0.13u
xs2 s1 set VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xr1 qi LE r1 VSS sg13_lv_nmos w=1.0u l=0.13u
xr2 r1 reset VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* cleared from SLEEP rising until the block is released, so Q is low through sleep, wake and up to the
* first read, and never fights the isolation pull-down while VDDP sags
xcl qi CLEAR VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* keeper pmos on qb also lifts it after a reset, so it is twice the other
xkp1 qb qi VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xkn1 qb qi VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xkp2 qi qb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xkn2 qi qb VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* pin driver for a kit inverter, 10 fF and wire within 0.3 ns at ss_cold
xop Q qb VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xon Q qb VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends
