.subckt igurin_write_driver DIN WEN WD WDB VDD VSS
* data inverter
xdinp dinb DIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdinn dinb DIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* pull-down pair on a shared tail
* the tail stacks under both sides, so the idle driver leaks through two off devices
xtail tail WEN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
xpdb WDB DIN tail VSS sg13_lv_nmos w=2.0u l=0.13u
xpd WD dinb tail VSS sg13_lv_nmos w=2.0u l=0.13u

* cross-coupled keepers hold the high write line during a write
xkd WD WDB VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xkdb WDB WD VDD VDD sg13_lv_pmos w=0.4u l=0.13u

* idle hold at VDD
xhd WD WEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xhdb WDB WEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends
