.subckt igurin_sense_timer ACT MARGIN SAE LE STOPB END VDD VSS
* reset rail for the rising stages
xabp actb ACT VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xabn actb ACT VSS VSS sg13_lv_nmos w=0.6u l=0.13u

xmbp marginb MARGIN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xmbn marginb MARGIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Every stage is gated by ACT, so the whole chain resets within a gate delay when
* ACT falls. A plain chain would delay the falling edge too and block the next cycle.
* Stages propagate through narrow devices into a capacitor and reset through a wide one.

* delay to the margin tap
* a single stage, because the select and the SAE driver with eight sense amplifiers
* and their wire on it take most of the margin-mode delay by themselves

xd3pr d3 ACT VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xd3n d3 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcd3 VSS d3 VSS VSS sg13_lv_nmos w=1.4u l=0.43u

* on to the nominal tap, 1.17 ns at ss_cold and 105 C from ACT to the SAE pin

xd4pr d4s actb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xd4pi d4 d3 d4s VDD sg13_lv_pmos w=0.6u l=0.13u
xd4ni d4 d3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd4nr d4 actb VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xcd4 VSS d4 VSS VSS sg13_lv_nmos w=0.8u l=0.43u

xd5pr d5 ACT VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xd5pi d5 d4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xd5ni d5 d4 d5s VSS sg13_lv_nmos w=0.3u l=0.13u
xd5nr d5s ACT VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xcd5 VSS d5 VSS VSS sg13_lv_nmos w=0.8u l=0.43u

* tap select, an oai21 on the falling taps
* the rising output is common to both taps, so its pull-ups are wide
xsp1 SAE d5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xsp2 SAE marginb sm VDD sg13_lv_pmos w=1.2u l=0.13u
xsp3 sm d3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xsn1 SAE d5 sn VSS sg13_lv_nmos w=0.60u l=0.13u
xsn2 sn marginb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xsn3 sn d3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* latch enable, 0.76 ns after SAE at ss_cold, past the 0.60 ns that the sense amplifier takes

xl1pr l1 ACT VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xl1pi l1 SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xl1ni l1 SAE l1s VSS sg13_lv_nmos w=0.3u l=0.13u
xl1nr l1s ACT VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xcl1 VSS l1 VSS VSS sg13_lv_nmos w=1.5u l=0.75u

xlepr les actb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xlepi LE l1 les VDD sg13_lv_pmos w=0.6u l=0.13u
xleni LE l1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xlenr LE actb VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xcle VSS LE VSS VSS sg13_lv_nmos w=1.5u l=0.6u

* end of the pulse, fixed past the nominal tap
* Five short stages like those before the tap. Slow stages with long devices here made
* ngspice's time step collapse on their edges.

xe1pr e1s actb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xe1pi e1 d5 e1s VDD sg13_lv_pmos w=0.6u l=0.13u
xe1ni e1 d5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xe1nr e1 actb VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xce1 VSS e1 VSS VSS sg13_lv_nmos w=2.6u l=0.43u

xe2pr e2 ACT VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xe2pi e2 e1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xe2ni e2 e1 e2s VSS sg13_lv_nmos w=0.3u l=0.13u
xe2nr e2s ACT VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xce2 VSS e2 VSS VSS sg13_lv_nmos w=2.6u l=0.43u

xe3pr e3s actb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xe3pi e3 e2 e3s VDD sg13_lv_pmos w=0.6u l=0.13u
xe3ni e3 e2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xe3nr e3 actb VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xce3 VSS e3 VSS VSS sg13_lv_nmos w=2.6u l=0.43u

* the fourth stage also ends SAE on reads
xe4pr STOPB ACT VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xe4pi STOPB e3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xe4ni STOPB e3 e4s VSS sg13_lv_nmos w=0.3u l=0.13u
xe4nr e4s ACT VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xce4 VSS STOPB VSS VSS sg13_lv_nmos w=2.6u l=0.43u

xe5pr e5s actb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xe5pi e5 STOPB e5s VDD sg13_lv_pmos w=0.6u l=0.13u
xe5ni e5 STOPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xe5nr e5 actb VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xce5 VSS e5 VSS VSS sg13_lv_nmos w=2.6u l=0.43u

* squared up before the pulse latch
xf1p f1 e5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xf1n f1 e5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xf2p END f1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xf2n END f1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
