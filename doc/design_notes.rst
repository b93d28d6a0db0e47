Design notes
============

Each entry records a failure met while the macro was designed, its cause and its fix. Attempts at a limit that is still missed are recorded under the row that they concern.

Bitcell
-------

Read noise margin with a 0.30 um pull-down
   The first cell (pull-down 0.30 um, access 0.20 um) gave 170.8 mV of nominal read SNM at fs_hot and 105 C, too little to leave room for mismatch above the 100 mV row. The pull-down was widened to 0.40 um (beta 2), which gives 186.4 mV nominal and 146.4 mV for the worst of 50 samples over the five corners at both temperature ends.

Longer access gate
   A longer access device was tried to weaken it against the pull-down. At L = 0.15 um the nominal SNM fell to 168 mV, because the kit's short-channel NMOS has the higher threshold, so a longer gate conducts more. The access device stays at minimum length.

SNM sweep beyond the supply
   The first SNM deck swept the rotated coordinate over a range that suited 1.32 V. At 1.08 V the curves left the box between the rails and the deck reported about 350 mV. Grid points where either curve leaves 0 to VDD are now dropped.

Sense amplifier
---------------

Equalize gated by the wrong phase
   The S1 and S1B equalize was first gated by the inverted SAE, so it was on while sensing and off while idle. It is now gated by SAE itself.

Floating first-stage nodes kept old data
   While SAE was low, the first-stage outputs and mirror nodes floated and kept earlier transients. The known-answer bench recovered 16.5 mV for a planted 15 mV. Equalizing each mirror node to its output while SAE is low brought the error to 0.09 mV.

Second stage enabled too early
   The second stage's tail came about 60 ps after SAE at tt, far less than four first-stage time constants, because the 2 um2 mirror gates load S1 and S1B. At its enable the first stage had a gain of 0.02, so the second stage made the decision alone.

Input pair out of saturation at the precharge level
   With the data lines at VDD, the input drain sits one PMOS source-gate voltage below VDD and the input source one NMOS gate-source voltage below VDD, so the drain-source voltage is the difference of the two, whatever the supply. In this kit the two are about equal (0.44 to 0.57 V at 2 uA/um, no body effect), and the pair is in triode at ss_cold and fs_hot. Three attempts are recorded against the operating-point rule (drain at least 50 mV above the saturation edge):

   1. Inputs 15.4/0.13 um, loads 8/0.25 um, tails 1/0.5 um: -0.09 to -0.21 V at ss_cold and -0.15 to -0.24 V at fs_hot at the precharge level, over a sizing sweep.
   2. Fourteen sets of input length (0.13 to 0.3 um), load size (4 to 30 um wide, 0.13 to 0.5 um long) and tail width (0.3 to 2 um): every set negative at the precharge level, the best -81 mV at ss_cold and -145 mV at fs_hot. Wider loads made it worse.
   3. The kept sizes (inputs 15.4/0.13 um, loads 13/0.16 um, tails 0.3/0.5 um): sa_op gives -81 mV at ss_cold and -149 mV at fs_hot at the precharge level, +131 mV and +31 mV at VDD - 0.25 V.

   The rule is out of reach for this topology at the precharge level, and fs_hot also misses it at VDD - 0.25 V. The macro still reads at every corner that was run, because the tail kick lowers the common mode at the decision. Topologies that would meet the rule, to be weighed before the slice is drawn: inputs coupled through kit MIM capacitors with the gates precharged about 0.35 V below VDD, or an NMOS-input first stage whose PMOS loads are gated on instead of diode-connected.

Second stage enabled after a fixed inverter pair
   Two inverters from SAE gave about 60 ps. The enable now comes from a replica of one tail discharging a gate load about the size of S1, followed by one inverter, so it tracks the first stage: about 280 ps after SAE at tt and 370 ps at ss_cold. Even with that delay the first stage showed almost no gain at first, because its small tail had to pull the input sources, about 50 fF, down from the precharge level before any differential current flowed. A 1 um kick device in series with the enable replica now pulls each tail down until the second stage starts. A kick of 0.5 um gave a gain of 2.0 to 2.7, one of 2 um pushed the pair into triode (gain 0.4 to 1.4), and 1 um was kept.

High output sagging at ff_hot
   The first stage's outputs sit well above the second-stage threshold on both sides, so the losing NMOS of the second stage keeps conducting while SAE is high. With a 2 um tail and 1 um cross-coupled loads, the high output settled at 0.77 V of 1.32 V at ff_hot for a 16 mV input, and 15 of the 24 offset bisection steps at ff_hot ended with less than 0.5 V between SO and SOB. The tail was halved to 1 um and the loads were doubled to 2 um. The high output then settles at 1.15 V for the same input, at the cost of about 0.1 ns more delay at ss_cold for the smallest inputs.

Tail turn-on couples into the data lines
   When SAE rises, the tail node falls by about 0.5 V and couples through the input gate capacitance. The data lines drop by about 0.25 V and the bitlines by about 50 mV. This is the residual common mode that the second operating-point check covers.

Offset bench with held bitlines
   The first offset bench held the bitlines through 1 kOhm to ideal sources during the decision, so the common mode stayed at VDD and many steps did not resolve at ss_cold. The macro lets the bitlines float after the wordline falls.

Idle bitcells started metastable
   The bitline loads of the slice benches started at q = qb = 0.56 V. Every load cell now gets an explicit initial state.
