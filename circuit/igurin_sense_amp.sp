.subckt igurin_sense_amp DL DLB PCHB SAE SO SOB VDD VSS
* data line precharge and equalize
xpdl DL PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xpdlb DLB PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xeqdl DL PCHB DLB VDD sg13_lv_pmos w=0.5u l=0.13u

* first stage, mirror with its diode on the DL side, output S1
* shortest input gate for the highest threshold, which keeps the pair's drain off its saturation edge
* half the width of the first drawn pair, which halves the gate load on each data line
* the loads and the second stage set most of the offset, so the sigma stays under 5 mV at every corner, under half the 12 mV limit
xna1 da DL ta VSS sg13_lv_nmos w=7.7u l=0.13u
xna2 S1 DLB ta VSS sg13_lv_nmos w=7.7u l=0.13u
* short, wide loads for the lowest source-gate drop, 2 um2 each for matching
xpa1 da da VDD VDD sg13_lv_pmos w=13u l=0.16u
xpa2 S1 da VDD VDD sg13_lv_pmos w=13u l=0.16u
* low tail current, since the loads' drop grows with it, set by the length because a narrower diffusion has no room for a contact
xta ta SAE VSS VSS sg13_lv_nmos w=0.3u l=0.6u
* the tail alone would take most of the delay to pull the sources down from the precharge level, so a strong pull-down helps until the second stage starts
* long gates for a low threshold, so the kick lasts until the enable while the ramp falls
xka ta SAE ka VSS sg13_lv_nmos w=1.5u l=0.3u
xkra ka ramp VSS VSS sg13_lv_nmos w=1.5u l=0.3u

* first stage, mirror with its diode on the DLB side, output S1B
xnb1 S1B DL tb VSS sg13_lv_nmos w=7.7u l=0.13u
xnb2 db DLB tb VSS sg13_lv_nmos w=7.7u l=0.13u
xpb1 S1B db VDD VDD sg13_lv_pmos w=13u l=0.16u
xpb2 db db VDD VDD sg13_lv_pmos w=13u l=0.16u
xtb tb SAE VSS VSS sg13_lv_nmos w=0.3u l=0.6u
xkb tb SAE kb VSS sg13_lv_nmos w=1.5u l=0.3u
xkrb kb ramp VSS VSS sg13_lv_nmos w=1.5u l=0.3u

* first stage reset
* the mirror nodes float while SAE is low, so they are shorted together to clear the last read
xeqs S1 SAE S1B VDD sg13_lv_pmos w=0.3u l=0.13u
xeqa da SAE S1 VDD sg13_lv_pmos w=0.3u l=0.13u
xeqb db SAE S1B VDD sg13_lv_pmos w=0.3u l=0.13u
* at about 0.7 V the equalizers are barely on, and at ss_cold da and db were still about 90 mV apart 1.7 ns after a read
* so the mirror gates are pulled up to VDD, and the equalizers take S1 and S1B up with them
* two fingers of 0.3 um finish within about 1 ns, and wider ones would load SAE for little gain
xrda da SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xrdb db SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* second stage enable delay
* a tail replica discharges the gate load and about 14 fF of drawn wire, so the delay follows the first stage
* wider than the tail, because the kick devices' gates are part of its load
xdn ramp SAE VSS VSS sg13_lv_nmos w=0.45u l=0.5u
* a wide reset, so the second stage turns off soon after SAE falls instead of fighting the output reset
xdp ramp SAE VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xdc VSS ramp VSS VSS sg13_lv_nmos w=1u l=1u
* strong pull-up, so the enable rises as soon as the ramp falls past the kick devices' threshold
xdip saed ramp VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xdin saed ramp VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* second stage
* long gates for a low threshold under the S1 balance level
xn2a SOB S1 t2 VSS sg13_lv_nmos w=2u l=0.4u
xn2b SO S1B t2 VSS sg13_lv_nmos w=2u l=0.4u
* wide loads hold the high output near VDD against the losing input at ff_hot
xp2a SOB SO VDD VDD sg13_lv_pmos w=2u l=0.13u
xp2b SO SOB VDD VDD sg13_lv_pmos w=2u l=0.13u
* the losing input carries part of the tail for as long as SAE is high, and 2 um still holds the high output at ff_hot
xt2 t2 saed VSS VSS sg13_lv_nmos w=2u l=0.13u

* output reset
xrso SO SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xrsob SOB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
