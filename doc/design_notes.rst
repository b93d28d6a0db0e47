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

   The rule is out of reach for this topology at the precharge level, and fs_hot also misses it at VDD - 0.25 V. The macro still reads at every corner that was run, because the tail kick lowers the common mode at the decision. Two topologies would meet the rule: inputs coupled through kit MIM capacitors with the gates precharged about 0.35 V below VDD, or an NMOS-input first stage whose PMOS loads are gated on instead of diode-connected.

Topology kept for the drawn slice
   The cascade was kept as it is, with its current-mirror first stage, and the slice was drawn with it. The rule was written to protect the offset and the decision, and the rows that measure those hold with margin at every corner: offset sigma of 50 samples at most 5.74 mV against 12 mV, the history shift at most 2.83 mV against 6 mV, the known-answer error of the bisection under 0.5 mV, and the bitline differential at ss_cold at least 240 mV against 60 mV. The pair is in triode only at the precharge level before the tail kick. The tail turn-on pulls the data lines down by about 0.25 V (see below), and at VDD - 0.25 V the pair has +131 mV of saturation margin at ss_cold. Coupling capacitors would add two MIM plates and a second precharge phase to each input in a slice no wider than two bitcells, and gated loads would give up the mirror's tolerance to a late equalize, which is why the first stage is a mirror. The operating-point rows stay in the pending list with their figures and the three attempts above. The crossings give the same picture (-116 mV at ff, 1.08 V and 105 C, gain 2.59 at ss with best-case passives). The three attempts are also kept as records in doc/attempts/, which the row's out_of_reach names; in the whole run of 1f9a8ce the row held their text instead of file names, and signoff rejected it as a missing file, so the records were written as files.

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

Shorter offset bisection
   The offset bench ran 12 bisection steps at each of its two start levels, each step a 4.3 ns transient of the extracted pair with 16 transistor cells on every one of its four columns. That cost about 43 s of CPU a sample in CI, 178 minutes for the 250 runs. The bisection is now written once, by scripts/gen_offset.py, for both sa_offset and sa_known, and it differs in two ways.

   1. It takes 7 steps over the same 8 uA window, which leaves an interval of about 0.75 mV at the data lines. The output split (SO - SOB) of each run is kept on a 5 ps grid for the two ends of the interval, and the offset is interpolated between their data-line differentials at the grid point where the larger of the two splits first reaches 0.2 V. Near the flip point the split is linear in the input, so the interpolation stands in for the five steps that were left out. At ss_cold neither end reaches 0.2 V before the end of the run, and the split at 4.3 ns is used. In a trial on samples 1 and 2 at tt with 3.3 ns runs, the midpoint of the 7-step interval alone was off by up to 0.35 mV, thresholds from 0.1 to 0.5 V agreed with the 12-step figures within 0.05 mV, and 0.05 V was off by 0.10 mV.
   2. Only the read column (BL0, BLB0) keeps its cells. The left slice reaches the other columns only through off mux devices and coupling, so each of their bitlines is a 12.9 fF capacitor, the capacitance of 16 idle cells and their wire at VDD from an AC run (12.84 fF at tt, 12.94 fF at ss_cold). With transistor cells on every column, the new deck gave the same offsets within 0.003 mV for samples 1 and 2 at ss_cold, at 53 and 61 s of CPU against 28 and 26 s. The removed cells came after the pair and the read column in the netlist, so the mismatch draws of the devices that remain are unchanged.

   The run still ends at 4.3 ns, 2.5 ns after sense enable, the longest time SAE is high in the macro. Ending each run once its outputs had split (``stop when`` on a behavioural node that carries the split) was tried and dropped, because the transient after a stopped one failed to converge at its start ("Too many iterations without convergence"). The printed ``unresolved`` counts the runs whose outputs are less than 0.5 V apart at 4.3 ns, so it falls with the step count: 0 at tt in both decks, 4 to 12 of 14 runs at ss_cold against 14 to 22 of 24, always 10 fewer in the same sample.

   The first ten samples at tt and at ss_cold were run with the 12-step deck of commit de52e4a and with the new deck (runs of commit 1dba7ed, on the same extracted pair), by ``signoff sim signoff/igurin.toml sa_offset --corner tt --samples 10`` and the same at ss_cold. Every figure agrees within 0.05 mV (at most 0.030 mV for offset_mv and 0.050 mV for offset_low_mv), and the sigma of the ten samples moved from 4.233 to 4.222 mV at tt and from 4.154 to 4.153 mV at ss_cold. The mean total analysis time of a sample, from ``rusage all``, fell from 95.5 to 24.5 s at tt and from 99.1 to 23.4 s at ss_cold, about a quarter. These runs shared the machine with other work, and single samples of the old deck took 74 to 118 s, against 43 s in CI.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sample
        - offset_mv, 12 steps
        - offset_mv, 7 steps
        - Difference (mV)
        - offset_low_mv, 12 steps
        - offset_low_mv, 7 steps
        - Difference (mV)
      * - tt
        - 1
        - -1.0178
        - -1.0335
        - -0.0157
        - -0.8918
        - -0.9073
        - -0.0155
      * - tt
        - 2
        - -2.2562
        - -2.2586
        - -0.0025
        - -3.4808
        - -3.4909
        - -0.0101
      * - tt
        - 3
        - -3.3471
        - -3.3174
        - +0.0297
        - -2.6464
        - -2.6029
        - +0.0435
      * - tt
        - 4
        - -5.8859
        - -5.9155
        - -0.0297
        - -4.9995
        - -5.0289
        - -0.0294
      * - tt
        - 5
        - -4.1822
        - -4.1979
        - -0.0156
        - -5.2225
        - -5.2637
        - -0.0412
      * - tt
        - 6
        - -2.5353
        - -2.5413
        - -0.0061
        - -5.5237
        - -5.5735
        - -0.0497
      * - tt
        - 7
        - 3.9433
        - 3.9188
        - -0.0245
        - 1.7400
        - 1.6994
        - -0.0406
      * - tt
        - 8
        - -3.7248
        - -3.7368
        - -0.0120
        - -2.9796
        - -3.0027
        - -0.0231
      * - tt
        - 9
        - -0.5779
        - -0.5924
        - -0.0145
        - -2.6746
        - -2.6874
        - -0.0128
      * - tt
        - 10
        - -12.6239
        - -12.5963
        - +0.0276
        - -11.1958
        - -11.1771
        - +0.0187
      * - ss_cold
        - 1
        - 0.5492
        - 0.5416
        - -0.0076
        - 1.9697
        - 1.9652
        - -0.0044
      * - ss_cold
        - 2
        - -0.6920
        - -0.6956
        - -0.0036
        - -2.5646
        - -2.5593
        - +0.0053
      * - ss_cold
        - 3
        - -1.3957
        - -1.3936
        - +0.0021
        - -0.7396
        - -0.7337
        - +0.0059
      * - ss_cold
        - 4
        - -5.3523
        - -5.3551
        - -0.0028
        - -5.1504
        - -5.1223
        - +0.0281
      * - ss_cold
        - 5
        - -5.9535
        - -5.9415
        - +0.0120
        - -7.0018
        - -7.0188
        - -0.0171
      * - ss_cold
        - 6
        - -1.1506
        - -1.1509
        - -0.0003
        - -8.9849
        - -8.9979
        - -0.0130
      * - ss_cold
        - 7
        - 4.2879
        - 4.2940
        - +0.0061
        - 0.3281
        - 0.3339
        - +0.0058
      * - ss_cold
        - 8
        - -4.3181
        - -4.3081
        - +0.0100
        - -0.8765
        - -0.8968
        - -0.0202
      * - ss_cold
        - 9
        - -0.0839
        - -0.0912
        - -0.0073
        - -3.8891
        - -3.8751
        - +0.0140
      * - ss_cold
        - 10
        - -10.5259
        - -10.5305
        - -0.0046
        - -9.9627
        - -9.9516
        - +0.0111

   sa_known on the new bisection at tt gives errors of 0.0585 mV for the planted +15 mV and 0.0583 mV for -15 mV (0.0562 and 0.0084 mV with the 12-step deck), against 0.5 mV, at 30.6 s of CPU against 48.2 s.

History shift of the redrawn pair
   sa_history gave a shift of 8.58 mV at ss_cold on the extracted redrawn pair (+3.28 mV after a full read of one, -5.31 mV after zero) against the 6 mV row, where the schematic slice had given 4.31 mV. A copy of the bench at ss_cold on commit 043b4fa, with the read current at zero and the mirror gates (da, db), S1 and S1B saved, shows what carries the last decision. At the decision's sense enable, 1.75 ns after the first read's enable fell, da - db was +39.4 mV after the first read of one polarity and -44.0 mV after the other, and S1 - S1B +22.3 and -23.1 mV, with da at 0.69 V against a 1.08 V supply. Between reads da and db were reset only through the equalizers from S1 and S1B, PMOS devices whose source sits near 0.7 V at ss_cold and which are barely on, so the first stage started each decision from the imbalance of the one before.

   Attempt 1, kept: two PMOS devices of 0.6 um (xrda, xrdb in circuit/igurin_sense_amp.sp) pull da and db to VDD while SAE is low, and the equalizers take S1 and S1B up with them. They are drawn in the first stage's reset strip of the pair, whose run of signoff/igurin_column_pair.toml gave SIGNOFF PASS (DRC, LVS, the own rules, 1098.5 um2), and ``make parasitics`` gives the same couplings as before (at most 0.127 fF from a data line to an unselected bitline, 0.216 fF between the columns' bitlines, true and complement within 2.2%). The same copy of the bench then gives da at 1.071 V and da - db within 0.5 mV at the decision's enable after either first read. ``signoff sim signoff/igurin.toml sa_history`` on commit ee8bdac gives a shift of 0.471 mV at ss_cold, 0.148 mV at tt, 0.043 mV at ff_hot, 0.149 mV at sf_cold and 0.354 mV at fs_hot, with no first read short of the rails, and the row leaves the pending list. The four gates load SAE: the access run at ss_cold and 105 C on the same commit gives 2.975 ns against 2.957 ns (ACT to SAE 1.382 against 1.377 ns, SAE to SO 0.935 against 0.925 ns).

   The kit draws mismatch per device in netlist order, so the added devices move each seed's draws, and the offset benches are compared by their sigma, not sample by sample. In the whole run of commit 2320a4f against that of d7b050d, the sa_offset sigma of 50 samples is 3.83 against 4.23 mV at tt, 3.73 against 3.98 at ss_cold, 4.16 against 4.92 at ff_hot, 3.80 against 4.08 at sf_cold and 3.86 against 4.37 at fs_hot, and the pair_offset sigma of 30 samples at tt 4.50 against 5.21 mV. Every corner is lower, by 6 to 15%, where one standard error of a 50-sample sigma is about 10%; whether the pull-up, which starts each decision from equal mirror gates, removes part of the offset or the draws fell lower by chance was not separated. The mean offset is -0.93 to -1.17 mV over the corners.

Control and sense timer
-----------------------

Access pulse spread across corners
   The first timer used short-channel stages throughout. ACT was 3.58 ns at ss_cold and 1.36 ns at ff_hot, below the 1.5 ns minimum, because a short-channel gate delay spreads about 2.6 times between those corners. The three stages after the nominal tap, which lead to END, were given 1 um long devices. Their low threshold and mobility-limited current made that segment spread only about 1.4 times, and ACT was 3.29 ns at ss_cold and 1.87 ns at ff_hot. The SAE chain stays short-channel so that it follows the cell current. Those stages were later replaced by five short stages (see the time step collapse below), and ACT is now 3.48 ns at ss_cold and 1.62 ns at ff_hot.

Sense delay at tt
   The SAE chain spreads 1.73 times from tt to ss_cold, less than the 1.93 that the budget assumed, so a sense delay of 1.45 ns at ss_cold gives 0.85 ns at tt against the 0.75 ns budget. Timer capacitors of 3.0 um gave 1.48 ns at tt, 2.0 and 1.7 um gave 0.98 ns, and 1.4 and 1.5 um give 0.852 ns (1.470 ns at ss_cold). The budget line is missed by 0.1 ns at tt, which the access time absorbs.

Margin ratio pulled towards one
   The tap select, the read gating and the SAE driver add about 0.24 ns to both taps, and the first cut gave a margin ratio of 0.77 at tt. Smaller capacitors before the margin tap and larger ones after it give 0.71 to 0.73.

Margin ratio in the macro
   In the macro SAE carries eight sense amplifiers and their wire, about 75 fF against the 30 fF of the control bench, and the extra driver delay raised the ratio to 0.758 at tt, above the 0.75 bar. The capacitors before the margin tap were reduced from 1.4 to 1.28 um square and those after it raised from 1.5 to 1.64 um square, which gives 0.716 to 0.731 at tt over temperature with the nominal delay unchanged (0.918 ns at tt, 25 C).

Hold bench overloaded
   The first hold run gave 0.39 ns at ss_cold. The bench had hung 102 test latches on one latch enable, seven times the macro's load. The bench now uses groups of one control and 15 latches, as in the macro, and hold is 0.195 ns.

Output latch reset path
   LE to Q falling took 0.37 ns at ss_cold because the internal node was lifted only by a 0.3 um keeper. The keeper was widened to 0.6 um and the set stacks to 1.5 um, giving 0.27 ns falling and 0.15 ns rising into a kit inverter and 15 fF.

Input latches tied to their own pins
   The latched CE, WE and address nets were named like the macro's pins apart from case, and SPICE names are case-insensitive, so each of these seven latches drove its own input. The control and the decoder saw the raw inputs, and a holding latch fought the bench's input buffer whenever an input changed. The bl_diff run at fs_hot stopped at 52.43 ns while the WE latch's storage node moved against the bench. The latched nets are now named ce_q, we_q and a4_q to a0_q. Every macro figure before this fix was measured with the fault in place. With the redrawn pair and the first timing pass, the fix gave an access time of 3.000 ns at ss_cold and 105 C and an active current of 177.0 uA at tt (signoff sim of the access and active benches).

Column pair layout
------------------

Dummies counted as devices
   LVS drops a dummy only when its gate, source and drain are on one net. The first dummies had source and drain on the tail and the gate on VSS, and came out as extra devices (54 NMOS against 48, 66 PMOS against 62). Each dummy's gate is now tied to its own diffusion net, and the second stage has no dummies.

First DRC run
   The first layout had 34 errors: 20 of M3.d (short metal3 stubs, now at least 0.75 um long), 4 of LU.a (P+ active over 20 um from an n-tap, fixed with more n-taps) and 10 of M3.b (track ends of the two mirrored slices within 0.2 um at the shared edge, fixed by running the bus and supply tracks to the edge, where they merge with the mirror). Centring short tracks also put 32 metal3 edges off the 5 nm grid, and every coordinate now snaps to 5 nm.

Systematic offset of the drawn pair
   The first extracted pair saturated the offset bisection at +530 mV, because S1B had 7.6 fF to the SAE trunk beside it and rose above VDD at SAE. With the trunks placed symmetrically the offset at tt was 15.7 mV. It was brought to about 2.5 mV in four steps: mirror-symmetric second-stage rows (SOB had sat on two end diffusions and SO on one shared one, 4.3 mV with all wiring removed), true and complement lines at mirrored places with the column equalizers centred (DL had run beside the moving bitlines and DLB beside idle ones), both supply trunks over the full height (BL0 had 6.4 fF to VDD that BLB0 lacked), and the second input row drawn as the mirror image of the first (the tail couplings to DL and DLB had differed by about 5 mV).

Extracted sense amplifier slower than the schematic
   The drawn pair carries about 20 fF on each tail node, 18 fF on the enable ramp (6 to 8 fF of it to SAE), 27 to 31 fF on each data line against the 6 fF that the schematic assumed, and 55 fF on SAE. In the macro at ss_cold and 105 C the access time rose from 2.81 ns to 4.01 ns, above the 4.0 ns row, with SAE to SO at 1.58 ns and ACT to SAE at 1.78 ns. The SAE driver in the control had been sized for 75 fF and now saw about 220 fF. It became three stages ending in a 12/6 um inverter, which gave 3.48 ns (SAE to SO 1.27 ns, ACT to SAE 1.55 ns). SAE to SO still misses its 0.60 ns budget line, mostly because the enable ramp now takes about 576 ps against 266 ps in the schematic. A smaller ramp capacitor (0.5 by 0.5 um in place of 1 by 1 um) passed DRC and LVS but was not taken, because the schematic slice, on which the block benches run, would then enable the second stage too early. The two driver stages are common to both taps, so the margin ratio in the macro rose from about 0.71 to 0.74 to 0.749, inside the 0.75 bar but with little room. The timer capacitors before the margin tap are to be retuned for the new driver. The larger driver and the extracted wiring also raised the active current at tt from 126 uA to 182 uA against 200 uA.

Redraw for the array column
   The pair was redrawn so that each column's bitlines reach its own 3.0 um of the array in the cell's order (BL0 BLB0 BL1 BLB1 in the left slice, mirrored in the right), with the data lines crossing between the columns in the read mux strip below a VDD track, a supply trunk between the two columns and at both slice edges, the write driver beside the write pass gates, a substrate tie row midway between the two input rows, and a supply trunk in every free metal4 place as symmetric dummy metal. The input pair was halved to 7.7 um. The height fell from 117.3 um to 88.75 um and the area from 1407 to 1066 um2 (1098.5 um2 and 91.54 um tall, 12.0 um wide, after the kick devices were lengthened). The couplings and the true and complement capacitances are printed by `make parasitics` from the extracted netlist.

Precharge trunk beside one bitline
   In the first redraw the precharge trunk ran beside BLB0 (6.0 fF against about 0.8 fF to BL0). At the release of precharge BLB0 was kicked 87 mV above BL0, and the offset bisection of pair_offset stuck at 485 mV, while DRC and LVS passed. The trunk now sits midway between each column's bitlines, with matching stubs beside the outer bitlines and a junction over the read mux, and BL0 and BLB0 see 0.77 and 0.78 fF to PCHB.

Fill blocks
   Nofill blocks on Activ and GatPoly made LVS fail (84 NMOS in the layout against 48). Metal nofill blocks passed DRC and LVS, but the extracted capacitance under them nearly vanished (S1 0.6 fF against 17 fF), and the cause was not traced. No fill blocks are drawn, and the supply trunks in the free metal4 places stand in as symmetric dummy metal.

Off-grid contacts of the flipped row
   Drawing the upper input row upside down left 88 contacts half a 5 nm step off the grid (CntB.h1). The contact offset is snapped to the grid before the row is flipped.

Supply trunk ends
   The free-place supply trunks first ended 0.05 um past a via3 (16 errors of M4.c1). Vias keep 0.145 um from the trunk ends.

Unlike neighbours of the first redraw
   The first redraw had true and complement nets 10% to 24% apart (bitlines, WD and WDB, DL and DLB, SO and SOB), because their trunks had unlike neighbours. Mirrored trunk places, supply trunks in the free places, one shared reset track for SO and SOB, and gate contacts at the centre of their group brought every pair within 2.3%.

Cell and array layout
---------------------

Cell height
   The first drawn cell stacked the access device, the pull-down, the pull-up and the n-well tie in one column 3.66 um tall, with both rails and the tie inside the tile. Centring the rails and the n-well tie on the row edges, where the mirrored row shares them, brought the tile to 3.0 by 3.105 um (commit 87bb1bd). The NMOS and PMOS rows still sit one well spacing apart and the contact pads set the rest of the height, so the cell is about four times the area of a dense 6T cell. The schematic's sizes are kept.

Ties in every cell
   Each cell holds a substrate tie under its VSS rail and an n-well tie under its VDD rail, so that the cell is LVS-clean on its own and no tie row can be left out of the tiling. The LU.b and wide-metal scripts give 0 on the cell and on the array.

Array against the pair's n-well
   The pair's n-well reaches its top edge, so the array's first row starts 0.14 um above the array's bottom edge (NW.f against that row's substrate ties). In a scratch layout of four pairs with the array on top, the 32 metal4 bitline ports lined up and the kit's DRC deck found no error. That layout was built once in a work folder and is not part of CI.

Inner nets of the extracted cell
   benches/snm.sp forces the cell's storage nodes as xc.q and xc.qb. They are labelled q and qb in the layout, so the extracted cell keeps those names and the deck runs unchanged. In the flat extraction of the array a cell's nodes are named xrowR_colC_q and xrowR_colC_qb, and the deck generator writes them so. The known-answer test of the error count still simulates the schematic array, so it turns those names back into instance paths.

Read noise margin at every corner
   The locked cell row names no corner, so signoff runs it at tt only, and signoff/igurin_bitcell.toml holds the same figure at all five corners as its own row (cell_read_snm_corners). In the sign-off run of the cell on commit 01fcc0d the worst of 50 samples was 174.5 mV at tt and 148.6 mV over all corners (fs_hot, 105 C), against 146.4 mV for the schematic cell in the macro's run of 2320a4f.

Bitline load of the array
   The array's wiring gives 15.2 fF a bitline (array_parasitics), against the 6.4 fF that the schematic array assumed. Measured by a 20 uA sink over the first 0.3 V of a read's swing (benches/array_bitline.sp), the load of a bitline with its 16 access devices is 17.3 fF at tt, 18.5 fF at ss_cold and 17.1 fF at ff_hot in the sign-off run of the array on commit 01fcc0d, against 9.3 fF for the schematic array with its estimate (signoff sim of the same deck). The read budget puts about 65 fF on a bitline and its data line together. The same sink on the extracted pair's BL0L with column 0 selected gave 48.1 fF at tt, 41.7 fF at ss_cold and 50.8 fF at ff_hot (a deck run once through signoff sim, not kept). At ss_cold, which binds the read, that leaves 23 fF for the array, and the array's own row bitline_capacitance holds its load at most 23 fF at its three corners.

Coupling between columns
   A VSS track runs on every column edge of the array, so a bitline couples 0.254 fF to the neighbouring columns' bitlines in the array. With the pair's share inside a slice (0.214 to 0.216 fF) the worst bitline has 0.471 fF against the 1 fF target (make parasitics on commit 01fcc0d). The bitline of the neighbouring column is still read with the opposite value by bl_diff. BL and BLB of one column couple 1.19 fF to each other in the array.

Wordline
   The wordline's poly gates are contacted to a metal3 line in every cell. The extraction of the array with resistance gives 17.3 to 17.8 fF of wiring a wordline and 19.6 fF for WL0, which passes over the bitline port pads, and 36.7 ohm from the port to the far gate, so the wire's RC is under 1 ps and the row delay is the driver's.

Sense timing of the drawn pair
------------------------------

The figures below come from ``signoff sim`` of the sense_timing bench (the extracted pair with its bitline loads, about 180 mV between the data lines, SAE through a copy of the control's driver with three more pairs on it) and of sa_op, at ss_cold, on copies of the pair drawn with each set of sizes by a copy of the layout script, on 2026-12-25. SAE to SO in this bench is 1.26 ns with the drawn sizes, against 1.27 ns in the macro's access run, and the macro adds about 0.1 ns to the faster sets.

First-stage gain at the second-stage enable
   The first stage gains almost nothing until its tails have pulled the input sources down from the precharge level, about 0.3 ns after SAE at ss_cold. Its small-signal gain then rises quickly while the kick devices are on, and slowly once the falling ramp has turned them off. With the drawn sizes, a copy of the sense_timing bench with 0.2 and 0.6 uA sinks (about 10 and 16 mV) gave a gain of 0.3 at SAE + 0.3 ns, 2.3 at 0.4 ns, 4.3 at 0.5 ns, 5.8 at 0.6 ns and 8.3 at the enable, 0.82 ns after SAE (ss_cold, -40 C). The large-signal split is 135 mV at SAE + 0.4 ns in the macro, so the enable looked late, but a small input needs that time. Every faster ramp also ends the kick sooner, because the kick devices are gated by the ramp, and the first stage then builds its split more slowly.

   .. list-table::
      :header-rows: 1

      * - Enable devices (xdp, xdn, xdin, xdip, xt2, W in um)
        - Ramp at mid-supply after SAE (ns)
        - SAE to SO (ns)
        - sa_op gain, precharge level / VDD - 0.25 V
      * - 0.3, 0.3, 0.4, 0.8, 1 (drawn)
        - 0.75
        - 1.26
        - 3.71 / 2.97
      * - 0.3, 0.3, 0.3, 2.0, 2
        - 0.78
        - 1.15
        - 3.66 / 2.91
      * - 0.3, 0.35, 0.3, 2.0, 2
        - 0.68
        - 1.05
        - 3.23 / 2.25
      * - 0.3, 0.4, 0.3, 2.0, 2
        - 0.61
        - 0.98
        - 2.80 / 1.45
      * - 0.3, 0.45, 0.3, 2.0, 2
        - 0.55
        - 0.92
        - 2.34 / 0.72
      * - 0.3, 0.6, 0.3, 2.0, 2
        - 0.44
        - 0.78
        - 0.84 / 0.01
      * - 0.3, 0.8, 0.4, 0.8, 2
        - 0.35
        - 0.74
        - not run

   The kept set is 1.0, 0.35, 0.3, 2.0 and 2 um (xdn 0.5 um long), which gives 1.06 ns and a gain of 3.27 at the precharge level (2.32 at VDD - 0.25 V). The strong pull-up lets the enable rise as soon as the ramp falls past the kick devices' threshold, and the 2 um second-stage tail cuts about 0.1 ns after the enable. At ff_hot with about 27 mV between the data lines the 2 um tail leaves the high output at 1.16 V against 1.18 V with 1 um. Faster sets cost offset as well as gain: on 12 mismatch samples of pair_offset at fs_hot the drawn sizes gave a sigma of 3.78 mV (-5.8 to 7.9 mV), and with the strong pull-up and the 2 um tail, xdn at 0.6 um 3.33 mV (-8.9 to 2.3 mV), 0.7 um 7.31 mV (-20.7 to 1.9 mV) and 0.8 um 5.98 mV (-19.8 to -0.5 mV). The mean moves with the enable, since an early enable leaves the decision to the second stage and to the drawn pair's couplings into S1, S1B, SO and SOB.

Kick devices with a lower threshold
   Longer kick devices keep the first stage at the kick current until the enable, because the kit's longer NMOS has a lower threshold. On copies of the layout with the kept enable sizes and the four kick devices (xka, xkb, xkra, xkrb) lengthened, with xdn widened to restore the enable delay against their larger gates, sense_timing and sa_op at ss_cold gave:

   .. list-table::
      :header-rows: 1

      * - Kick devices (um)
        - xdn (um)
        - SAE to SO (ns)
        - sa_op gain, precharge level / VDD - 0.25 V
      * - 1.0/0.13 (drawn)
        - 0.35
        - 1.06
        - 3.27 / 2.32
      * - 2.0/0.3
        - 0.5
        - 0.97
        - 5.85 / 3.31
      * - 2.0/0.3
        - 0.6
        - 0.88
        - 4.27 / 2.86
      * - 2.5/0.35
        - 0.7
        - 0.86
        - 5.13 / 3.01
      * - 3.0/0.4
        - 0.8
        - 0.85
        - 5.81 / 3.19

   The last set passes DRC and would meet both gain rows at ss_cold. In the macro it gave an access time of 3.051 ns at ss_cold and 105 C (SAE to SO 0.940 ns, ACT to SAE 1.447 ns, since the larger gates load SAE), but an active current of 206.2 uA at tt, above the 200 uA row, because the kick current now flows until the enable. These devices are not changed here.

Slow output reset after sense enable
   SO and SOB return high only about 1 ns after SAE falls at ss_cold, with the drawn sizes as well. The second-stage tail stays on until the ramp has been pulled back up, and it holds the low output down against the 0.5 um reset devices. The ramp's pull-up (xdp) was widened from 0.3 to 1.0 um. With the strong enable pull-up and the narrow xdp the fight lasted longer, and the active current at tt rose from 182 to 193 uA. With xdp at 1.0 um it is 178 uA.

Read mux left open during sensing
   Opening the read mux at SAE, by adding saen to the column select gates, keeps the tails' common-mode kick off the selected bitlines (0.83 and 1.01 V against 0.67 and 0.78 V 2 ns after SAE). The data lines then take the kick alone and fall further, SAE to SO rose by 8 ps, and the active current at tt was 189.8 uA with the mux opened against 189.4 uA without, since the precharge restores the data lines instead of the bitlines. The extra load on saen also delayed SAE by 25 ps. The mux stays on until ACT falls.

SAE driver
   A driver 1.5 times wider in its last two stages sharpened SAE but cut SAE to SO by only 16 ps at ss_cold and 105 C, so the driver was kept.

Timer taps for a 0.70 margin ratio
   The select, the read gating and the SAE driver are common to both taps and take most of the margin-mode delay, so smaller capacitors before the margin tap alone moved the ratio only from 0.742 to 0.725. The three stages before the margin tap now drive twice as hard (0.6 um pull-downs and 1.2 um pull-ups) and carry 0.6 by 0.3 um capacitors, and the two after it 1.25 by 0.43 um. In a copy of the control bench with 220 fF on SAE, the extracted pairs' load, the ratio is 0.686 to 0.703 over the corners and the nominal sense delay 1.40 ns at ss_cold and 105 C. A shorter nominal delay shortens the access time, but the margin-mode differential at ss_cold and 105 C is already down to 77 mV against the 60 mV row.

Figures with the kept sizes
   On a copy of the pair drawn with the kept enable sizes (DRC and LVS clean against the schematic) and with the retuned timer, ``signoff sim`` on 2026-12-25 gave an access time of 3.134 ns at ss_cold and 105 C (CLK to ACT 0.228 ns, ACT to SAE 1.402 ns, SAE to SO 1.071 ns, SO to Q 0.433 ns) against 3.48 ns before, an active current of 177.8 uA at tt against 182.0 uA, and a margin ratio of 0.693 to 0.714 at every corner, with tt at -40 C and ss_cold at -40 and 105 C (the bl_diff run at fs_hot completed). The control bench, with its 30 fF on SAE, gives 0.668 to 0.680, and ACT is 1.555 ns at ff_hot. The margin-mode differential at ss_cold is 77.3 mV at 105 C and 81.6 mV at -40 C, and the normal-mode one 168.7 and 164.1 mV (91.4 and 188.3 mV at fs_hot). sa_op gives a gain of 3.27 and 4.93 at the precharge level and 2.32 and 4.69 at VDD - 0.25 V (ss_cold, fs_hot), and sa_history a shift of 2.75 and 4.25 mV. The offset sigma of 12 pair_offset samples at fs_hot is 3.15 mV (-5.0 to 5.8 mV), and that of the first 22 sa_offset samples at ss_cold 3.42 mV at the precharge level and 6.03 mV at VDD - 0.25 V. cycle_6ns reads no bit wrong at ss_cold. The aims of 0.8 ns from SAE to SO, 3.0 ns of access and 160 uA of active current are not met. The first two need the kick devices above or an earlier enable at the cost of offset. The first stage draws about 190 uA per pair at tt for as long as SAE is high (a copy of the sense_timing bench), which is 1.59 ns because SAE falls only with ACT, so about 31 uA of the active bench's average goes to the four pairs' tails on its reads. A ramp pull-up of 2 um gave 175.6 uA and 18 ps more from SAE to SO, and was not taken.

Sense enable ended before ACT
   On reads the output latch holds once SO and SOB are both high again, so SAE could fall before ACT and cut the first stage's tail current. The last stage of the end-of-pulse chain rises 1.26 ns after SAE at ss_cold and 105 C, 0.82 ns at tt and 0.64 ns at ff_hot, against 2.52, 1.59 and 1.20 ns for the fall of SAE (the copy of the control bench with 220 fF on SAE). Gating SAE with it would save about 11 uA at tt, but would leave only 0.15 to 0.25 ns between the output latch's flip and the fall of SAE, so it was not done.

Review benches moved onto the extracted pair
   When the pair was drawn, the schematic slice lost the 6 fF that had stood for each data line's wire, and sa_op's gain at VDD - 0.25 V at ss_cold fell from 1.80 to 0.63. The waveforms of that deck show why. The kick devices pull the tail to about 50 mV, and the input pair's gate capacitance drags the data lines with it, from 0.85 to 0.48 V with no wire and to 0.55 V with 6 fF. At 0.48 V the input pair has about 0.43 V of gate-source voltage, under its threshold at ss_cold, so the first stage has almost no gain when the second stage is enabled. The drawn pair carries 31 fF of wire on each data line and 14 fF on the ramp, so the slice misstates both the kick and the enable delay. sa_op, sa_history and sa_offset now simulate the extracted pair, as pair_offset does. With the drawn sizes the extracted pair gives a gain of 3.71 at the precharge level and 2.97 at VDD - 0.25 V at ss_cold, and 5.41 and 5.67 at fs_hot. The operating point has no wire in it, and its saturation margin at the precharge level moved from -81.4 to -68.8 mV at ss_cold with the drawn devices' fingers and junction areas. The history bench's first read was raised to 100 uA and its sense enable to 1.45 ns, because the extracted pair did not reach the rails within the old 0.75 ns, and the bench now counts the first reads that fall short. sa_offset keeps both levels and costs about 2.5 times the CPU of the slice, about a minute a sample.

Second pass on the redrawn pair
   The redrawn pair carries the half-width input pair, which halves the gate load on each data line. With the sizes kept above, ``signoff sim`` of the extracted pair on 2026-12-25 gave an access time of 3.019 ns at ss_cold and 105 C (ACT to SAE 1.398 ns, SAE to SO 0.951 ns), 0.849 ns from SAE to SO in sense_timing at ss_cold, an active current of 178.3 uA at tt, and a sa_op gain of 3.88 at the precharge level and 2.82 at VDD - 0.25 V at ss_cold. The margin-mode differential at ss_cold rose to 153.4 mV at -40 C and 138.2 mV at 105 C, against 77 mV with the old pair, at a margin ratio of 0.698 and 0.705 (0.699 to 0.705 at tt). Each attempt below changes the sizes of the row before it unless it names its base, in the schematic and in a copy of the drawn pair alike. sense_timing and sa_op contain neither the timer nor the control, so their figures depend on the pair alone.

   .. list-table::
      :header-rows: 1

      * - Change
        - Bench, corner
        - Figure
      * - Tails (xta, xtb) 0.2/0.5 um
        - sense_timing, ss_cold; active, tt
        - SAE to SO 0.884 ns; 171.6 uA
      * - Second-stage tail (xt2) 1 um, from the kept sizes
        - sense_timing, ss_cold; active, tt
        - 0.871 ns; 176.1 uA
      * - Timer capacitors before the margin tap 0.4 by 0.25 um, after it 1.0 by 0.43 um
        - bl_diff, ss_cold at 105 C
        - nominal 1.332 ns, ratio 0.727, margin-mode differential 129.5 mV
      * - No capacitors before the margin tap, 1.2 by 0.43 um after it
        - bl_diff, ss_cold at 105 C
        - nominal 1.359 ns, ratio 0.695, 120.2 mV
      * - The same with the end-of-pulse capacitors halved to 1.2 by 0.43 um
        - active, tt; control, ff_hot
        - 169.3 uA, but ACT 1.18 ns at ff_hot against the 1.5 ns row
      * - Kick devices (xka, xkb, xkra, xkrb) 2/0.3 um, xdn 0.5 um, from the kept sizes
        - sense_timing, sa_op, ss_cold; active, tt
        - 0.735 ns, gain 8.89 / 3.96; 193.4 uA
      * - The same with tails 0.2/0.5 um
        - sense_timing, ss_cold; active, tt
        - 0.740 ns; 186.8 uA
      * - The same with the timer without capacitors before the margin tap and SAE ended by endb
        - active, tt
        - 182.7 uA
      * - xdn 0.65 um, on the tails 0.2/0.5 um row with the kick devices 2/0.3 um
        - sense_timing, sa_op, ss_cold
        - 0.655 ns, gain 5.00 / 2.91
      * - xdn 0.55 um
        - access, ss_cold at 105 C; sense_timing, sa_op, ss_cold; active, tt
        - 2.920 ns; 0.704 ns, gain 7.26 / 3.48; 181.6 uA
      * - Read mux opened at SAE, on the row before
        - active, tt
        - 181.7 uA
      * - Tails 0.15/0.5 um, on the xdn 0.55 um row
        - sense_timing, sa_op, ss_cold
        - 0.707 ns, gain 6.85 / 3.41, sa_op energy 0.242 against 0.268 pJ
      * - Kick devices 1.5/0.3 um, xdn 0.45 um, on the xdn 0.55 um row
        - sense_timing, sa_op, ss_cold; active, tt
        - 0.771 ns, gain 6.25 / 3.46; 176.7 uA
      * - The same with tails 0.15/0.5 um
        - access, ss_cold at 105 C; sense_timing, sa_op, ss_cold; active, tt
        - 2.964 ns; 0.778 ns, gain 5.52 / 3.36; 173.9 uA
      * - Kick devices 1.5/0.3 um, xdn 0.45 um, tails 0.3/0.5 um
        - sense_timing, sa_op, ss_cold
        - 0.760 ns, gain 7.51 / 3.67, sa_op energy 0.308 pJ
      * - The same with tails 0.3/0.6 um (kept)
        - sense_timing, sa_op, ss_cold; active, tt
        - 0.763 ns, gain 7.18 / 3.61, sa_op energy 0.292 pJ; 180.6 uA

   The margin-mode differential left room for a shorter sense delay, but the select and the SAE driver take most of the margin-mode delay, so the ratio decides how far the nominal tap can move. Without the capacitors before the margin tap the ratio stays near 0.70 with the nominal delay about 30 ps shorter. The longer kick devices keep the first stage at the kick current until the enable, as in the trial above, and the wider xdn brings the enable forward against their larger gates. The kick also drags the data lines and the selected bitlines down in common mode, and the precharge then restores them, so each wider kick costs active current. The rows with tails narrower than 0.3 um were simulated from drawn copies that fail the pair's DRC, because a contact with its enclosure in active (Cnt.c, Cnt.g) needs 0.3 um, so the kept tails are 0.3 um wide and 0.6 um long.

   SAE now also falls with endb, which the end-of-pulse chain sets two gates before ACT falls, so the first stages' tails stop drawing current earlier on reads. This is later than the tap weighed above. The active run at tt reads no bit wrong with it, and the access run at ss_cold and 105 C latches both values. Shortening the end-of-pulse chain itself would cut more, but ACT is 1.555 ns at ff_hot against the 1.5 ns row. Opening the read mux during sensing still gains nothing with the new pair.

   With the kept set, DRC and LVS clean against the schematic, ``signoff sim`` on 2026-12-25 gave an access time of 2.957 ns at ss_cold and 105 C (CLK to ACT 0.229 ns, ACT to SAE 1.377 ns, SAE to SO 0.925 ns, SO to Q 0.426 ns), 0.763 ns from SAE to SO in sense_timing at ss_cold and an active current of 180.6 uA at tt. sa_op gives a gain of 7.18 and 6.00 at the precharge level and 3.61 and 6.97 at VDD - 0.25 V (ss_cold, fs_hot), and a saturation margin of -49.3 and -115.2 mV at the precharge level and 177.1 and 92.9 mV at VDD - 0.25 V. The margin-mode differential at ss_cold is 144.8 mV at -40 C and 129.4 mV at 105 C, the normal-mode one 284.0 and 280.8 mV, and the margin ratio 0.702 and 0.704 (0.703 to 0.707 at tt from -40 to 105 C). The control bench, with its 30 fF on SAE, gives a ratio of 0.662 to 0.680 over the five corners, ACT of 1.555 ns at ff_hot, and SAE high for 1.031 ns at ff_hot and 2.173 ns at ss_cold. The offset sigma of the pair's 30 pair_offset samples at tt is 5.21 mV. sa_history gives a shift of 8.58 mV at ss_cold, above the 6 mV row, and 1.90 mV at fs_hot. The shift was 8.98 mV at ss_cold with the sizes of the first pass on the redrawn pair, so it came with the redrawn pair and is not traced here.

   The aim of 160 uA is not met. The best figures of three recorded attempts are 169.3 uA with the shorter end-of-pulse chain, which breaks the ACT width row at ff_hot, and 171.6 uA with the narrower tails alone, which misses 0.8 ns from SAE to SO and cannot be drawn. The kept set draws 2.3 uA more than the sizes of the first pass, because the kick now lasts until the enable, and buys 0.09 ns from SAE to SO and the gain row at VDD - 0.25 V.

Input width in the benches and the model
   The operating-point replica of sa_op, the model's input device constants and its device deck still had the 15.4 um input width after the pair was halved, so the saturation margin of sa_op and the model's offset sigma and gain referred to a device that is no longer drawn. They now use 7.7 um. With the replica at 7.7 um, ``signoff sim`` of sa_op on the extracted pair gave a saturation margin of -40.2 mV at ss_cold and -109.0 mV at fs_hot at the precharge level (against -49.3 and -115.2 mV with the old replica), and the model bench at ss_cold an access error of 0.17%. The model still repeats device sizes as constants, which is how this went unseen.

Active current aim
   The aim of 160 uA at tt was missed after the sixteen recorded attempts of the second pass above. The lowest figure of an attempt that could be drawn was 176.1 uA (the second-stage tail at 1 um, with 0.871 ns from SAE to SO), and the kept set gives 180.6 uA, because its longer kick devices and tails buy first-stage gain and a faster enable at ss_cold. The attempts with tails narrower than 0.3 um (171.6 uA at 0.2 um) cannot be drawn, since a contacted active needs 0.3 um, and halving the end-of-pulse capacitors breaks the 1.5 ns ACT width row at ff_hot. The rest of the current is the precharge of the bitlines that the read lets fall, most of it on the unselected column, whose bitline falls fully on every read, and the control's drivers. Taking it further needs a shorter wordline pulse or a bitline swing limit, which belong with the drawn array.

Read retimed on the extracted pair
----------------------------------

Each attempt below changes the control and the sense timer of the attempt before it, and was run by ``signoff sim`` with the extracted column pairs on 2026-12-25, from the working tree of the branch after commit 2616685, which added the access segments and the energy per cycle. The last attempt is commit 41b0336. Access figures are the fall read of word 31 at ss_cold and 105 C, bl_diff figures ss_cold at 105 C, active figures tt. Some steps were first tried on a copy of the control bench with the extracted loads, 320 fF on PCHB and 300 fF on SAE, and the supply current of the control alone.

Precharge released before the wordline
   PCHB runs through all four pairs, with 60 um of precharge gates and about 230 fF of extracted wire, and its old 4 by 2 um driver took 0.87 ns from CLK to mid-swing at ss_cold and 105 C. The wordline crossed mid-swing 0.13 ns before PCHB did, with PCHB at 0.37 V. Gating the wordline enable with PCHB itself ordered the two (PCHB at 1.08 V when the wordline crossed), but it added the release to the wordline's four stages, the wordline rose 0.32 ns later and the margin-mode differential was gone. PCHB is now only driven harder. A symmetric 24 by 8 um driver after a 4 by 2 um one cost about 6 uA in the control copy, mostly as crowbar current, so both stages are skewed towards the release (pchbn 1.5 and 2.0 um, PCHB 16 and 3 um). CLK to PCHB is 0.51 ns, and PCHB is at 1.01 V of 1.08 V when the wordline crosses mid-swing at ss_cold and 105 C.

Common path of the two taps
   The extracted pairs put about 300 fF on SAE, against the 220 fF for which the SAE driver was sized. A driver with a fanout of three a stage (8 by 4 and 24 by 12 um) gave SAE 7 ps later in the control copy, because its first stage then drives twice the gate, and cost about 2.4 uA, so the driver keeps its sizes. The four-high nand that gated the tap with read, act and endb is a nand2 now, since those three settle long before the tap and are gated ahead of it, and the tap select's pull-ups are 1.2 um. Only one stage is left before the margin tap, and its capacitor places the margin tap so that the margin-mode differential stays near 100 mV. The capacitors after it (0.8 um) set the ratio. The end-of-pulse capacitors grew from 2.4 to 2.6 um to keep ACT above 1.5 ns at ff_hot. The wordline enable's 2 by 1 um driver, which drives sixteen row gates and their wire, is 5 by 2.5 um, which brings the wordline about 30 ps earlier at ss_cold.

Sense enable ended by the end-of-pulse chain
   With the earlier tap the first stages' tails stayed on longer, since SAE fell with endb at the end of a pulse whose width the 1.5 ns row at ff_hot holds. SAE now falls at the fourth stage of the end-of-pulse chain (stopb), 1.18 ns after it rises at tt, 1.86 ns at ss_cold and 0.88 ns at ff_hot in the control bench. At ff_hot and 105 C SAE to Q is 0.65 ns in the access run, so SAE falls about 0.2 ns after Q has crossed. The wordline had been cut by saen, so SAE falling first opened the row again for the rest of the pulse, and the active current rose from 181.3 to 183.9 uA. The wordline enable is now cut by the tap and read, which stay high until act falls.

   .. list-table::
      :header-rows: 1

      * - Change
        - Access (ns), and CLK to PCHB, PCHB to wordline, wordline to SAE, SAE to SO, SO to Q
        - bl_diff margin / normal (mV), ratio
        - Active (uA), read / write energy (pJ)
      * - None (circuits of 3c0466d)
        - 2.975; 0.867, -0.132, 0.876, 0.935, 0.429
        - 130.7 / 280.6, 0.712 (whole run of 2320a4f)
        - 177.6; 5.77 / 2.75
      * - PCHB driver 4/2 and 24/8 um, wordline enable gated by PCHB, nand2 tap gate, SAE driver 8/4 and 24/12 um, tap select pull-ups 1.2 um, capacitors after the margin tap 0.9 um
        - 2.894; 0.623, 0.432, 0.485, 0.914, 0.439
        - -1.6 / 155.4, 0.701
        - 190.2; 6.08 / 3.04
      * - The same without PCHB in the wordline gate
        - 2.868; 0.618, 0.139, 0.763, 0.909, 0.439
        - 115.6 / 259.8, 0.700
        - 186.9; 6.03 / 2.93
      * - PCHB driver skewed, 1.5/2.0 and 16/3 um, SAE driver back to 3/1.5, 4/2 and 12/6 um
        - 2.867; 0.519, 0.222, 0.743, 0.942, 0.441
        - 111.7 / 254.8, 0.703
        - 179.5; 5.86 / 2.76
      * - One stage before the margin tap, timer capacitors 1.4, 0.8 and 0.8 um, end-of-pulse capacitors 2.6 um, wordline enable driver 5/2.5 um
        - 2.767; 0.510, 0.168, 0.726, 0.939, 0.425
        - 109.4 / 248.4, 0.696
        - 181.3; 5.92 / 2.78
      * - SAE ended by stopb
        - 2.767
        - not run
        - 183.9; 6.05 / 2.77
      * - Wordline cut by the tap (41b0336)
        - 2.773; 0.510, 0.173, 0.721, 0.938, 0.432
        - 111.9 / 246.6, 0.705
        - 176.7; 5.70 / 2.78

   On 41b0336 ``signoff sim`` of the access, bl_diff, active, control, sense_timing, short_cycle, cycle_6ns, hold and decoder benches at ss_cold and tt gave the figures below. The figures before are those of the README's whole run of 2320a4f for access, bl_diff and active, and of ``signoff sim`` on a worktree of 3c0466d for the others. Access was run again at every corner on 7a1a14f (access deck at a 0.1 ns step, next entry).

   .. list-table::
      :header-rows: 1

      * - Bench, figure
        - ss_cold, before / after
        - tt, before / after
      * - access, worst of -40, 25 and 105 C (ns), on 7a1a14f
        - 2.975 / 2.776 (2.600, 2.674, 2.776)
        - 1.947 / 1.818 (1.624, 1.709, 1.818)
      * - bl_diff, margin / normal mode (mV)
        - 146.3 / 283.3 and 130.7 / 280.6 at -40 and 105 C; 111.0 / 244.1 and 111.9 / 246.6
        - not run before; 132.8 / 289.7
      * - bl_diff, margin ratio
        - 0.692 to 0.712 over the corners; 0.700 and 0.705
        - 0.708 after
      * - active (uA), read / write energy (pJ)
        - not run before; 153.4, 4.42 / 2.20
        - 177.6 / 176.7, 5.70 / 2.78
      * - control, margin ratio
        - 0.677 / 0.666
        - 0.675 / 0.671
      * - control, ACT (ns)
        - 3.315 / 3.316
        - 2.089 / 2.092
      * - control, SAE high (ns)
        - 2.173 / 1.859
        - 1.384 / 1.182
      * - sense_timing, SAE to SO (ns)
        - 0.766 / 0.766
        - 0.540 / 0.540
      * - short_cycle, missed pulses, shortest ACT (ns)
        - 0, 3.299 / 0, 3.288
        - 0, 2.084 / 0, 2.077
      * - cycle_6ns, bits wrong
        - 0 / 0
        - 0 / 0
      * - hold (ns)
        - 0.195 / 0.195
        - 0.116 / 0.116
      * - decoder, bad addresses, wordline rise (ns)
        - 0, 0.204 / 0, 0.204
        - 0, 0.127 / 0, 0.127

   Segment 1 of the pattern, run as a plain deck through ``signoff sim`` on 7a1a14f, whose segment decks are those of 41b0336, reached its 1,010 ns at its own 1 ns step and read no bit wrong in either mode at tt and at ss_cold (601 s of wall time for the two side by side, 1,111 s of CPU).

   The control bench carries 30 fF on SAE and 80 fF on PCHB, far below the extracted loads, and its margin ratio over the five corners is now 0.655 (ff_hot) to 0.671 (tt), against 0.662 to 0.680 before, close to the 0.65 row. In the macro the ratio is 0.70 to 0.71. ACT is 1.570 ns at ff_hot against 1.555 ns.

   The aims were an access time of at most 2.6 ns at ss_cold and 105 C, about 100 mV and never below 80 mV in margin mode at ss_cold, and at most 170 uA at tt. The margin-mode differential is 111 to 112 mV, which leaves room for a drawn bitline some 10% heavier than today's estimate. The access time is not met. At a 0.70 ratio each 0.1 ns of nominal sense delay moves the margin tap by 0.07 ns, which costs about 27 mV of margin-mode differential at the 0.39 V/ns that bl_diff shows between the two taps, so 2.6 ns would leave about 65 mV. The rest of the access time is SAE to SO (0.94 ns) and SO to Q (0.43 ns). The active current is not met either. The first stages' tails and the bitlines that a read lets fall are its largest parts, and both are set in the drawn pair and the array.

Access deck step
   On 41b0336 the access run at tt and 105 C gave no figure, because cell 15/3 (word 31, bit 1) flipped at 72.2 ns during the write of word 29 into row 14, with its own wordline below 8 mV and its bitline at 0 V, and the read of word 31 then returned wrong bits. The same deck at a 0.1 ns maximum step, and at 100 C, kept the cell and gave 1.818 and 1.810 ns. A cell cannot flip through an access device that is off, so this is a solver artifact of the kind traced under the time step collapse, which ends in a wrong state here instead of a stop. The access deck now steps at most 0.1 ns, which took 2,269 time points and 115 s of analysis against 1,630 and 98 s at tt and 105 C. The pattern and cycle_6ns decks keep their steps, and a flip there would show as wrong bits.

   ``signoff sim`` of access at every corner and temperature on 7a1a14f (15 runs, 3 cores, 646 s of wall time, 1,929 s of CPU) gave a worst access time of 1.818, 2.776, 1.291, 2.192 and 2.250 ns at tt, ss_cold, ff_hot, sf_cold and fs_hot, against 1.947, 2.975, 1.385, 2.334 and 2.412 ns in the whole run of 2320a4f. The run at ff_hot and 25 C stopped at 131.4 ns with "timestep too small", first node xh.xbclk.net1, which it had not done at the 0.2 ns step on 41b0336 (1.194 ns). The same deck at a 0.05 ns maximum step, through ``signoff sim`` on 7a1a14f, completed with 1.194 ns in 173 s. So the smaller step traded one failure for another, and the access row fails in either setting until the access bench repeats at another step a run that ngspice stops or whose measurements find nothing, as the pattern bench does for a stop.

Read on the extracted array
   The retiming above was set with the schematic array and its estimated wire loads. With the extracted array, whose bitline load is about twice that estimate (bitline load of the array, above), the sign-off run of commit 33096fb gave a worst access time of 2.778 ns at ss_cold and 105 C (1.818, 2.778, 1.299, 2.189 and 2.250 ns at tt, ss_cold, ff_hot, sf_cold and fs_hot), a margin-mode differential of 82.5 and 83.4 mV at ss_cold at -40 and 105 C (206.6 and 201.1 mV in normal mode), 74.6 mV at sf_cold, a margin ratio of 0.688 to 0.711, and 183.3 uA at tt with 5.80 pJ a read and 3.00 pJ a write. Before the retiming, the extracted array gave 2.965 ns and 102.8 mV at ss_cold and 105 C (signoff sim on commit 01fcc0d). The margin-mode differential is therefore near the floor of 80 mV, and neither the access aim of 2.6 ns nor the current aim of 170 uA is met. Moving the nominal tap earlier again would take the margin-mode differential below the floor, and the heavier bitlines swing more charge on every read.

Initial conditions of the control_start deck
   The retimed sense timer has no stages d1 and d2, and the control_start deck still set initial conditions on them, which ngspice refuses as a syntax error, so the row gave no figure at any corner in the run of 33096fb. The two conditions were removed. ``signoff sim`` of control_start then gave 0 stuck states at every corner (clear time 2.51 ns at tt, 3.21 ns at fs_hot).

Pattern stops at ss_cold with the extracted array
   In the run of 33096fb, segments 1, 3 and 4 of the pattern at ss_cold stopped with "timestep too small" at all three of the bench's maximum steps, at 413.5, 453.1 and 13.3 ns at 1 ns, at 33.3, 113.1 and 13.3 ns at 0.5 ns and at 413.3, 493.1 and 613.1 ns at 0.25 ns, each 3.1 to 3.5 ns after a clock edge and always naming xh.xbclk.net1 first. In the access run at ss_cold SAE falls about 3.3 ns after the edge, so the stops lie close to the end of sense enable, where the retimed control now ends SAE ahead of the pulse and the sense amplifier's second stage and output reset switch. Segment 4 at sf_cold stopped at 412.5 ns at 1 ns and completed at 0.5 ns. No other bench stopped. The pattern rows stood in signoff/pending with a 'tool:' reason for ss_cold, and a stand-in rule repeated the three segments at a 0.1 ns step (stand-in runs), until the decks moved to that step (stops with the gated rail). Whether the earlier SAE fall or the heavier array makes these stops more frequent was not separated.

Access segments and energy per cycle
   The access bench prints CLK to PCHB, PCHB to the far wordline and the wordline to SAE between mid-swing crossings, beside the old segments, and PCHB's level when the wordline crosses mid-swing. CLK to PCHB, PCHB to the wordline, the wordline to SAE, SAE to SO and SO to Q add up to the access time. The active bench prints the supply energy of a read and of a write cycle, each the supply voltage times the charge drawn over the 20 ns from the input change before the cycle's clock edge, averaged over the four reads and the four writes after the warm-up. Their mean over the period is the average current that the bench prints. With the circuits of 3c0466d, on 2616685, the access run at ss_cold and 105 C took 1,500 time points and 91 s of analysis and the active run at tt 2,099 points and 128 s.

Retention mode
--------------

Current profile of the periphery
   The header was sized from the supply current of a read at ss_cold and 105 C, taken from the access deck with i(vdd) saved (commit fcd07e6, before the header). Over the 20 ns read cycle the macro draws 207 uA on average. While SAE is high (about 1.9 ns) the eight first stages hold 1.0 to 1.14 mA, the peak is 1.50 mA at the fall of SAE, and the write cycle peaks at 1.88 mA. Idle, the macro draws 0.34 uA there.

Header devices
   Single 10 um devices at DC in scratch decks (not kept) gave the figures below. The thick-oxide device needs a gate swing of the full supply and is ten times weaker than the thin one, but leaks over two hundred times less.

   .. list-table::
      :header-rows: 1

      * - Device
        - On, ss 1.08 V, 50 mV across
        - Saturated, ss 1.08 V, -40 C
        - Off, ff 1.32 V, 105 C
      * - sg13_hv_pmos, l = 0.45 um
        - 1.74 uA/um at -40 C, 1.80 at 105 C
        - 5.0 uA/um
        - 0.028 nA/um
      * - sg13_lv_pmos, l = 0.13 um
        - 18.7 uA/um at -40 C, 16.4 at 105 C
        -
        - 6.4 nA/um

Header width
   The drop while SAE is high sets the cost in access time, the leakage in sleep sets the deep standby current, and the gate charge sets the wake. With about 1.1 mA held during sensing, the options at ss_cold -40 C compare as follows (drop and leakage computed from the device figures above).

   .. list-table::
      :header-rows: 1

      * - Header
        - On resistance
        - Drop at 1.1 mA
        - Leakage at ff_hot
      * - thin oxide, 22 um (all that 0.14 uA buys)
        - 122 ohm
        - 134 mV
        - 0.14 uA
      * - thick oxide, 500 um
        - 57 ohm
        - 63 mV
        - 14 nA
      * - thick oxide, 1,000 um
        - 29 ohm
        - 32 mV
        - 28 nA
      * - thick oxide, 2,000 um
        - 14 ohm
        - 16 mV
        - 56 nA

   The header is ten thick-oxide devices of 100 um (ten fingers each) that close once VDDP is good, beside eight of 10 um that alone ramp VDDP at wake, so the inrush is set by the small ones. In the read at ss_cold and 105 C with this header (signoff sim of a copy of the access deck on the circuits of commit e827bdf, then with four weak devices instead of eight) VDDP fell to 1.047 V at its lowest and was 1.057 V at the rise of SAE, 1.075 V on average, and the access time was 2.893 ns against 2.778 ns without the header. A header twice as wide would halve the drop for about another 1,000 um2.

Main header off while awake
   The first netlist drove the main header's gate through two inverters from the detector, so the gate was high while awake and only the weak devices fed the periphery. The access time at ss_cold and 105 C was 5.29 ns. The driver now has three stages.

Output isolation in the read path
   The first cut isolated Q with a pass gate from each output latch and a pull-down, so that no PMOS at pin strength would sit between VDD and a low Q in sleep. The pass gate added 0.086 ns from SO to Q (0.522 against 0.436 ns), and the access time with the header was 2.944 ns. Pass gates and the latch's driver of twice the width gave 2.952 ns. The output latches are now cleared by the block signal, so they drive Q low themselves from SLEEP rising until the first read after wake, and a 0.5 um NMOS on each Q, gated by the same signal, holds Q once VDDP has collapsed. The access time became 2.893 ns in the same run.

Block released before VDDP was up
   The block signal was first released a fixed delay (about 1.7 ns) after the detector saw VDDP good at about 0.68 V. The main header's gate, about 2 pF pulled down through a 1 um NMOS, took some 5 ns to close the header, so the block fell with VDDP at 0.66 V and the bitlines at 0.33 V (scratch wake deck from a collapsed VDDP at ss_cold and -40 C, commit 2b0ee7e). The release now starts from HEADON, which rises once the main gate is below a low-threshold inverter, and the gate's pull-down is 3 um. In the same deck on commit e827bdf the block fell 9.9 ns after SLEEP with VDDP at 1.080 V, and the supply peaked at 2.23 mA.

Leakage of the always-on domain
   The always-on gates were budgeted at ff_hot against what the array leaves of the 1.5 uA. With VDDP collapsed the array draws 0.862 uA, so 638 nA remain. Per device, from scratch decks of each block in its sleep state (not kept) and the header at its whole drain voltage, the always-on domain leaks 96 nA, 15% of that remainder.

   .. list-table::
      :header-rows: 1

      * - Block
        - Devices
        - Leakage at ff_hot (nA)
      * - header, main
        - ten 100 um sg13_hv_pmos, l = 0.45 um
        - 27.8
      * - header, weak
        - eight 10 um sg13_hv_pmos
        - 2.3
      * - header driver
        - twelve thin devices, of which the 3 um pull-down of the main gate gives 14.3
        - 19.8
      * - blocking
        - the release delay's two long NMOS give 21.5 (a long NMOS leaks more in this kit), the cycle-start gate's PMOS stack 8.2
        - 34.4
      * - gate leakage on the block signal
        - 16 clamps, 8 Q pull-downs, 8 latch clears, the control's clear
        - 7.8
      * - SLEEP buffer and detector
        -
        - 4.2

   The deep standby bench splits the same current by supply in a run of 6 us at ff_hot (commit 1d4d592): 0.958 uA in all, of which the array draws 0.862, the header with its driver 0.050, blocking 0.042, the SLEEP buffer 0.003 and the detector 0.001 uA. The Q isolation has no supply of its own, since it is eight NMOS pull-downs; their gate leakage falls on the block signal's driver. The release delay's long NMOS and the header driver's pull-down are the first to change if the margin is ever needed.

Clear of the control's pulse latch
   The clear was first a 1 um NMOS on act. In the whole run of commit 9cbaa2c control_start found one stuck state at ss_cold (act and actbi both high at the start, cleared after 5.5 ns against a window of 4.3 ns), which no earlier run had shown, since the device's drain changed how that non-latch state resolved. The clear then pulled endb low, which clears the latch through its own gates (actbi high, so act follows setb, which the blocked CE holds high); control_start gave 0 stuck states at every corner. But while blocked with VDDP up, that clear is a fight: it draws current from VDDP against the 0.6 um PMOS that drives endb. The rail collapsed after entry much faster (0.286 V against 1.180 V at 300 ns after SLEEP rises at ff_hot, in a 300 ns copy of the deep standby deck on commit 71aa5b1), and through that collapse ngspice needed 14 Newton iterations a time point against 3 (270 s for the 300 ns against 50 s); the whole 6 us deep standby run at ff_hot had not finished after 25 minutes of CPU and was stopped, against about 200 s with the clear on act.

   The clear is now a 0.3 um NMOS on act. Once act is low nothing pulls it up while CE is blocked (setb and actbi are both high), so it draws no current in sleep or while the periphery wakes; it is 0.3 um wide, against the 1 um that upset control_start. In signoff sim on commit 785e2f3, control_start gave 0 stuck states at every corner (cleared within 1.84 to 4.01 ns), deep standby at ff_hot 0.958 uA in 163 s of analysis, sleep entry met every row at every corner, and the four wake benches met every row at every corner (t_wake at most 9.31 ns at ss_cold, bitlines at release at least 1.079 V). ngspice stopped the wake from a collapsed rail with CLK high at sf_cold at 7.16 ns at the deck's 0.1 ns step, 0.45 ns before the block signal falls; the wake decks now run through the stepped bench, which repeats a stopped run once at 0.05 ns and prints the step that gave the figures, and that run completed at 0.05 ns (t_wake 7.61 ns, 0 bits wrong). The planted fault (release before the header) was still caught on a patched copy: bitlines at 0.662 V at ss_cold against 1.0 V. At tt the four pattern segments completed at 0.1 ns with 0 bits wrong in both modes (816 to 828 s of CPU each) and the shortest-cycle deck with 0, and the access run at ss_cold gave 2.891 ns at 105 C (signoff sim, same commit). In signoff sim on commit 32ac47a at the other four corners, the segments completed at 0.1 ns with 0 bits wrong at ss_cold, sf_cold and fs_hot; at ff_hot all four stopped at 0.1 ns 1.51 ns after a clock edge, at the end of the access pulse (451.5 ns in three, 371.5 ns in one), and completed at the 0.05 ns retry with 0 bits wrong in both modes, at 1,156 to 1,165 s of analysis each besides 318 to 388 s for the stopped attempt. The shortest-cycle deck completed with 0 bits wrong at every corner.

   The error count's own case deck (every expectation inverted, run at tt by the tests) stopped at 12.04 ns at its 0.2 ns step with this clear; at 0.1 ns, the pattern decks' step, it completed with every read bit counted (8 and 8), and it now steps at 0.1 ns like them.

Operating point of the deep standby bound at ss_cold
   In the whole run of commit db7b365 the bound deck's operating point failed at ss_cold: dynamic gmin stepping, true gmin stepping (a singular matrix at the gate of an input latch's output inverter, whose net only off devices touch) and source stepping all failed, after about 11 minutes. With VDDP held at 0 V every periphery node hangs on the leakage of off devices alone, which at the slow corner and -40 C is so small that the matrix is nearly singular; at the other corners, and at ss_cold on 9cbaa2c with the first clear, dynamic gmin stepping had found the same state. The state is known: every node on VDDP is at 0 V. The deck now sets by nodeset every node that its own operating point, recorded at tt (benches/start/deep_standby_bound.txt, make start), puts at 0 V, the cells apart, which have their initial conditions. Nodes above 0 V are left to the supplies that drive them, since the recorded fractions are of one supply and the deck runs two. With them dynamic gmin stepping completed at all five corners (signoff sim on commit 130cf98), ss_cold in 135 s of analysis, and the bound gave the same figures as before: 0.975 uA at ff_hot, 0.702 uA at the retention supply, 6.8 nA at tt.

Cycle start with one guard missing
   A slip that took CE to the control straight from its latch, bypassing the always-on cycle-start gate, was tried as the planted fault on commit e827bdf. In the sleep-entry bench at tt it started no cycle, since the control's clear, then an NMOS on act, held ACT low against the set pulse's 2 um PMOS. The clear is now a 0.3 um NMOS on act (above), which is not sized to hold against a set pulse, so the cycle-start gate is the guard against a clock edge while blocked, with WLEN and WEN held low and the wordline clamps behind it. This slip was not run on the clear through endb. On the 0.3 um clear (a scratch copy of commit 3b4ebb1 with CE taken from ce_q, signoff sim at tt, ss_cold and ff_hot) the sleep-entry bench caught it at all three corners: one access pulse started after SLEEP rose and a wordline reached 0.191, 0.117 and 0.304 V against the 50 mV row, with no cell flipped, so the clear does not stand in for the cycle-start gate. The fault kept for CI is the release of the block signal from the detector without waiting for the main header (the first-cut failure above): it releases with the bitlines at 0.659 V at ss_cold, against the row's 1.0 V.

VDDP with the clock running in sleep
   The plan expected VDDP to sag about 5 mV a microsecond after the header opens. That holds with the clock stopped. With the clock and CE toggling, the periphery's clock gates draw their charge from VDDP, which falls from 1.2 V to about 0.90 V in 84 ns at tt (0.82 V at ss_cold). Blocking holds either way.

VDDP above VDD at entry
   When SLEEP rises, the main header's gate swings to VDD, and its gate-to-drain capacitance lifts VDDP 57 to 66 mV above VDD at every corner (1.382 V at ff_hot) before leakage takes it down. The thin-oxide devices on VDDP see that much for a few nanoseconds. A slower turn-off of the header would cut it, and has not been tried.

Stops with the gated rail
   In the whole run of commit 9cbaa2c, ngspice stopped with "timestep too small" far more often than before the rail was split. The shortest-cycle deck stopped at 0.2 ns at four of the five corners, and pattern segments stopped at all three of the bench's steps at every corner, mostly 1.5 to 2.7 ns after a clock edge, at the end of the access pulse. At the stop of the shortest-cycle deck at tt (12.045 ns) the timer's end stages were switching and VDDP stood at 1.199 V, so the rail was not drooping. In scratch copies of commit c2d4b06 run by signoff sim at tt, ff_hot, sf_cold and fs_hot, the deck completed at all four with VDDP tied to VDD by a 0 V source, stopped at two (tt, sf_cold) as designed, stopped at two (tt, fs_hot) with 2 pF of MIM decoupling on VDDP, and completed at all four at a 0.1 ns step. VDDP is now one more unknown that every periphery device shares, so a Newton iterate that goes wrong there takes every device with it. The decoupling did not help and is not kept. The shortest-cycle deck now steps at most 0.1 ns (109 to 127 s of analysis a run, against 85 s at 0.2 ns), and at that step it completed at all five corners.

   The pattern fared worse. In signoff sim on commit 605a364 with the bench's steps set to 1, 0.25 and 0.1 ns, every segment at tt and three of four at fs_hot stopped at 1 ns and at 0.25 ns, 2.0 to 2.7 ns after a clock edge, and completed at 0.1 ns with 0 bits wrong in both modes. Run directly at 0.1 ns (signoff sim at ss_cold, ff_hot and sf_cold), all twelve segments completed with 0 bits wrong, at 811 to 830 s of CPU each. The segment decks now step at most 0.1 ns, and a segment that stops is run once more at 0.05 ns. The ss_cold rows left signoff/pending, which held them for stops at every step since the run of 33096fb, and the stand-in rule was removed.

   In the whole run of commit db7b365 (clear on act, wake decks through the stepped bench), the retries were used three ways. The pattern segments at ff_hot all stopped at 0.1 ns at the end of an access pulse and completed at 0.05 ns with 0 bits wrong (1,255 to 1,268 s of CPU each for the 0.05 ns run; the bench does not print the CPU of the stopped attempt); the other sixteen completed at 0.1 ns. The wake from 0 V with CLK high at sf_cold stopped at 0.1 ns and completed at 0.05 ns (t_wake 7.608 ns). The access deck, then a plain deck, stopped at ff_hot and -40 C at 51.43 ns, 1.43 ns after a clock edge, again at the end of the access pulse, and that row went unmeasured. Run again at 0.05 ns by signoff sim, it completed (1.152 ns). The access deck now runs through the stepped bench too; at tt (-40 and 25 C) and at ff_hot 25 C it gave the same access times as the whole run to the last digit, at 0.1 ns (signoff sim on commit 130cf98 with the change). Every stop of these runs fell at the end of an access pulse at ff_hot, when the pulse latch and the timer switch, or, in the wake, half a nanosecond before the block signal's release. The other plain macro decks (bl_diff, active, retention, hold, cycle_6ns, sleep entry, deep standby) completed in that run, but nothing makes a stop impossible in them either.

Macro benches
-------------

Operating point of the whole macro at ss_cold
   The first pattern deck left the cells and latches to the operating point. At tt it converged, but at ss_cold ngspice was still in dynamic gmin stepping after 11 minutes of CPU. Every macro deck now sets every cell, every output latch and the pulse latch by explicit initial conditions. The pattern deck starts the array at the inverse checkerboard, so that each of the first writes must flip its cell.

Differential of inner nets in a measurement
   ngspice's measurement does not take v(a,b) of two hierarchical nets. The bitline differential deck first forms the difference of each slice's data lines as a vector, then samples it at SAE.

Threshold lost after linearize
   The pattern deck's error count samples linearized outputs, and linearize opens a new plot, where the supply level measured in the transient plot is not visible. The threshold is now taken from the supply linearized with the outputs.

Shorter mismatch run of the bitline differential
   The mismatch deck reads the far words 30 and 31 in normal mode, and every figure it prints is taken by the second read's sense enable, which follows that read's clock edge at 30 ns by well under 2 ns at ss_cold (ACT to SAE 1.34 to 1.42 ns). It ran to the end of the second cycle at 50 ns, and now ends at 33 ns, 3 ns after that edge. It keeps its saved nodes, the supply, ACT, SAE and the 16 data lines that the figures need, and ends with ``rusage all``. Samples 1 and 2 give the same figures as with the 50 ns run (dv_mv 260.555 and 260.669 mV).

   Samples 1 and 2 at ss_cold, by ``signoff sim signoff/igurin.toml bl_diff_mismatch --corner ss_cold --samples 2 -j 2``, before (commit 043b4fa: 50 ns, Sparse, start from zero) and after (commit ee8bdac: 33 ns, KLU, recorded start, with the mirror gates' pull-up): CPU 193.4 and 150.9 s against 48.3 and 43.2 s, of which the start 96.7 and 72.7 s against 3.1 and 2.4 s, time points 410 and 409 (75 and 74 rejected) against 289 and 289 (56 and 55), iterations 2,210 and 2,275 against 1,334 and 1,332. The after runs print start_wrong 0 and dv_mv of 257.48 and 264.22 mV; they differ from the 260.55 and 260.67 mV before, since the pull-up devices load SAE and, as the kit draws mismatch per device in netlist order, are expected to move each seed's draws to other devices.

Mismatch sample 14 completes
   Sample 14 at ss_cold stopped at 13.3 ns with "timestep too small" in the whole run of d7b050d. In the whole run of commit 2320a4f, with the shorter deck, KLU, the recorded start and the mirror gates' pull-up, all 20 samples completed at the deck's own 0.2 ns maximum step, sample 14 with 277.8 mV (288 time points, 54 rejected), and the worst of the 20 is 235.0 mV (sample 16) against 60 mV, so the row left the pending list. ``make standin`` on commit ee8bdac, whose decks are the same, gave 274.1 mV for sample 14 at a 0.1 ns step. The stop depends on the step sequence, so a later change to the circuit or the deck can bring a stop back; the row then fails, and the stand-in rule repeats the stopped sample at a smaller step.

Pattern split into segments
   The pattern bench runs four segment decks side by side, each of 50 cycles (1.01 us) at 50 MHz. Each segment writes eight words with the checkerboard and reads them in normal mode, switches to margin mode in an idle cycle, reads each word and writes its inverse, reads the inverses in margin mode and, after an idle cycle back to normal mode, reads them once more. Every segment starts from the inverse checkerboard in every cell, which is also the state it leaves, and its output latches start at the last value read by the segment before it (0x00 for the first).

   The words of a segment are not consecutive. Segment k holds one word, its five neighbours one address bit away and two more words (0, 1, 2, 4, 8, 10, 11, 16; 3, 5, 6, 7, 12, 13, 15, 23; 9, 17, 18, 19, 24, 25, 27, 29; 14, 20, 21, 22, 26, 28, 30, 31). A segment only sees an address fault among its own words, because it starts from initial conditions and not from what another segment wrote. With blocks of eight consecutive words, A4 tied to A3 or A3 tied to A4 would map each block one to one onto another block holding the same checkerboard, and no segment would read a wrong bit. With the chosen sets, every segment reads wrong bits for each of the aliasing cases of tests/test_gen_benches.py.

   ngspice stops a segment now and then with "timestep too small" (cause of the time step collapse, below). The bench then runs that segment again at a maximum step of 0.05 ns, half its own 0.1 ns, with the tolerances left at ngspice's defaults, and prints the step that gave each segment's figures. A run counts only if ngspice exits with 0, its log has no error, no stop and no index warning, it prints its end time at the deck's stop time before the outputs are linearized, and both counts are whole numbers. The end time and the log are checked because a stopped run still prints both counts (64 bits wrong in each mode in segment 1 at ss_cold, which stopped at 93.2 ns), and an index past the end of a short vector only draws a warning. The bench fails when a segment gives no figures at either step.

Simulation cost and convergence
-------------------------------

The pattern run was costed on its first 4 and 16 cycles before the full run, each with signoff's one-thread ngspice and ``rusage all``. Time points and Newton iterations are ngspice's counts, and CPU is its total analysis time, which includes the operating point (about 40 s at ss_cold).

.. list-table::
   :header-rows: 1

   * - Cycles
     - Corner
     - Options
     - Time points
     - Iterations
     - CPU (s)
   * - 4
     - tt
     - gear, reltol 1e-3
     - 493
     - 2443
     - 80
   * - 16
     - tt
     - gear, reltol 1e-3
     - 1912
     - 9264
     - 242
   * - 4
     - ss_cold
     - gear, reltol 1e-3
     - 505
     - 2507
     - 111
   * - 16
     - ss_cold
     - gear, reltol 1e-3
     - aborted at 173 ns
     -
     -
   * - 4
     - tt
     - gear, reltol 1e-4
     - 1150
     - 4441
     - 193
   * - 4
     - ss_cold
     - gear, reltol 1e-4
     - 1245
     - 5014
     - 215
   * - 16
     - ss_cold
     - gear, reltol 1e-4
     - 4900
     - 19628
     - 683
   * - 16
     - ss_cold
     - gear, rshunt 1e12, gmin 1e-13
     - 1907
     - about 9000
     - 245

The 4- and 16-cycle runs at tt with reltol 1e-3 predate the initial conditions on the cells, and the runs with reltol 1e-4 and with rshunt follow them. Solver options changed little beyond the tolerance: on an 8-cycle access run at tt, a tstep of 100 ps, a tmax of 5 ns and a reltol of 2e-3 all stayed within 4% of 130 s, and KLU was slower on a 1,600-device array run. Each Newton iteration of the macro costs about 27 ms, and the macro takes about five iterations a time point, so its cost is its number of time points.

Solver and start of the macro decks
   In the review's access run at ss_cold and 105 C on the landed pair, 28% of the analysis time went before the first time point (the operating point, with dynamic gmin stepping) and 25% into matrix factorisation with Sparse 1.3 on 9,905 equations. Both configurations now give ``klu`` in their [spice] options; no bench runs .noise. On that deck KLU gave the same figures (access 2.95721 ns) and the same transient iterations, with the factor time cut from 61 to 7 s.

   Each macro deck (the access, bitline differential, mismatch, active, standby, retention, shortest-cycle and pattern segment decks) now starts from its own operating point recorded at tt: ``make start`` runs each deck cut to its operating point through ``signoff sim`` (scripts/record_start.py), writes every node as a fraction of the supply to benches/start/, with nodes within 2% of a rail written as the rail, and scripts/gen_benches.py turns the file into ``.nodeset`` lines of the deck, which follow the supply at every corner. The output latches' keeper nodes (qb and qi) get initial conditions beside those of the cells, so that no latch is left to gmin stepping. Every macro deck prints ``start_wrong``, the count of the state nodes checked at the first time point (ACT and its complement, the eight outputs, both keeper nodes of each output latch and both nodes of every cell of the first and the far row) that lie beyond 20% of the supply from their intended level, because a failed operating point becomes a transient silently. The start files were recorded anew after the mirror gates' pull-up was added to the sense amplifier (commit ee8bdac).

   The six decks at tt, by ``signoff sim`` on the same pair, before (commit 043b4fa: Sparse, start from zero) and after both changes (commit e66bb4f: KLU, recorded start), with two or three runs sharing the machine with others. CPU is ngspice's total analysis time, start is that less the transient analysis time.

   .. list-table::
      :header-rows: 1

      * - Deck at tt
        - CPU before (s)
        - CPU after (s)
        - Start before (s)
        - Start after (s)
        - Points (rejected) before
        - Points (rejected) after
        - Iterations before
        - Iterations after
      * - access, 25 C
        - 174.8
        - 138.2
        - 62.8
        - 2.4
        - 1418 (230)
        - 1412 (227)
        - 6451
        - 6021
      * - access, -40 C
        - 233.4
        - 133.2
        - 71.6
        - 1.6
        - 1442 (244)
        - 1440 (244)
        - 6603
        - 6288
      * - access, 105 C
        - 163.3
        - 110.1
        - 58.9
        - 3.0
        - 1374 (222)
        - 1372 (221)
        - 6077
        - 5760
      * - bl_diff, 25 C
        - 116.9
        - 69.3
        - 36.5
        - 1.3
        - 948 (147)
        - 942 (145)
        - 4201
        - 3942
      * - active
        - 221.1
        - 131.8
        - 72.4
        - 1.5
        - 1790 (307)
        - 1788 (311)
        - 8184
        - 7873
      * - standby
        - 81.2
        - 12.3
        - 63.4
        - 1.4
        - 313 (2)
        - 311 (0)
        - 979
        - 627
      * - retention
        - 97.7
        - 33.3
        - 56.4
        - 1.3
        - 1025 (2)
        - 1023 (0)
        - 2408
        - 2056
      * - cycle_6ns
        - 143.4
        - 88.2
        - 46.0
        - 1.3
        - 865 (241)
        - 863 (239)
        - 5239
        - 4923

   Every printed figure of these runs is equal before and after to the digits printed, except in the fourth to seventh digit: bl_diff's normal-mode differential 319.4034 against 319.4031 mV at 25 C and 332.9326 against 332.9329 mV at -40 C, its margin-mode differential at -40 C 155.7644 against 155.7643 mV, the active current 179.150 against 179.165 uA and the standby current 32.52 against 32.49 nA. Every start_wrong is 0. The access figures at tt (1.74614, 1.83179 and 1.93950 ns at -40, 25 and 105 C, and each segment of the path) and the margin ratio (0.706833) are equal in every printed digit. In the access run at ss_cold and 105 C (commit e66bb4f against de52e4a, which has KLU only) the start fell from 58 to 6.6 s and the access time moved from 2.9572 to 2.95735 ns.

Time step collapse at the end of the access pulse
   With gear and the default tolerance, the 16-cycle run at ss_cold stopped with "timestep too small" at 173 ns, and a full pattern run at tt stopped the same way at 1.672 us. Every such stop came as END rose, 2.26 ns after the clock edge at tt and 3.3 ns at ss_cold, and ngspice named the inner node of the bench's clock buffer each time, which is the first unconverged node in its order rather than the cause. A trace of the node voltages showed a step of 0.25 ns taken into the rising edge of END, with END at 0.67 V and its inverter mid-way, and no converged point after it. The attempts, each on a run that had failed:

   1. A reltol of 1e-4, which the kit suggests: the 16-cycle run at ss_cold completed, in 683 s against about 245 s, which would put the pattern run near two hours of CPU.
   2. Trapezoidal integration: stopped at 33 ns.
   3. A shunt of 1e12 ohm on every node with gmin at 1e-13: the 16-cycle run at ss_cold completed, but the full pattern run at tt then stopped at 232 ns, and the 6 ns cycle bench at tt and ff_hot stopped too.
   4. On the pattern run at tt, with the shunt: itl4 of 50, maxord of 2, an abstol of 1e-10 with a vntol of 1e-5, and 2 fF added on the named node all stopped at or before 232 ns.
   5. The timer's MIM capacitors, whose kit model puts 55 mOhm in series with the plate, replaced by plain capacitors of the same value: still stopped at 92 ns, so the stiff node inside the MIM model is not the cause.
   6. A maximum step of 0.1 ns or 0.25 ns on the 6 ns cycle bench at tt, which had stopped at 36 ns: both completed, but with 0.25 ns the 6 ns bench at ff_hot stopped at 11.82 ns, and with trtol at 3 as well a 16-cycle pattern run at ff_hot stopped at 292 ns.
   7. END squared up by two inverters before the pulse latch: the 6 ns bench at ff_hot still stopped at 11.819 ns, although ACT now ended 40 ps later, so the trigger lay before END.
   8. The three end-of-pulse stages with 0.5 um or 0.13 um devices in place of 1 um ones: the 6 ns bench at ff_hot ran through the point where it had stopped.

   9. With the 0.5 um devices, 16-cycle pattern runs at ff_hot and ss_cold still stopped (31.6 ns and 53.3 ns), again during the end-of-pulse ramp. On the ff_hot case, KLU, a pivot tolerance of 1e-15 and plain gear stopped at the same instant, a reltol of 1e-4 ran through, and so did the same netlist with the timer's MIM capacitors replaced by plain capacitors.

   10. The MIM capacitors replaced by NMOS gate capacitance, with the 0.5 um end-of-pulse stages: 16-cycle runs at ss_cold and ff_hot stopped again in cycle 9, at about nine tenths of the pulse, and a reltol of 3e-4 stopped at ss_cold in cycle 3.

   Every stop fell on the slow end-of-pulse stages, whose long devices and large loads gave edges of about a nanosecond, while the short stages before the sense tap never stopped a run. The end of the pulse is now built from five short stages of the same form as those before the tap, loaded by NMOS gates, and squared up by two inverters before the pulse latch. The configuration keeps gear with a shunt of 1e12 ohm and gmin at 1e-13, and the macro decks keep a maximum step of 1 ns. The shunts carry about 1 pA a node, so they add about 3 nA to the standby current of the macro.

   11. In the whole run of the final design, the pattern run at ss_cold still stopped at 373 ns (cycle 18, 3.3 ns after the clock edge, before ACT falls at about 3.7 ns), so the end of the access pulse remains the place where ngspice loses the time step. The pattern rows at ss_cold stay open with this as their reason. The next step is a trace of every node over the last cycle before the stop with the final netlist, since each change so far only moved the stop.

Cause of the time step collapse
   The stop was traced on the access run at ss_cold and -40 C, which stopped at 53.43 ns (3.3 ns after the clock edge). With ngspice's debug output on, every node of the solution was NaN at each retry. A shim was put around the kit's compiled PSP103 model for this run only (it is not part of the project). It called the model unchanged and reported every evaluation whose residual or Jacobian was not finite, or whose terminals were beyond 100 V.

   In a copy of the run whose operating point was found by gmin stepping alone, which stopped at 53.30 ns, the first such evaluation came in the step of 0.27 ns that the solver tried from that last accepted point, while END was still low. Within that one step END had to rise, the pulse latch had to flip and the timer had to start its reset. Newton's iterate left the fold of the latch with ACT at 318 V and the stack node between xan1 and xan2 at -8.4 MV. PSP103 returns NaN at such a bias. ngspice's OSDI interface takes the bias of the first iteration of a retried step from the last iterate of the failed attempt, not from the last accepted point, so every retry down to 1e-21 s started from NaN. That is why each stop named the first node of the list and why no option cured it.

   The model is finite along the circuit's own path. Every transistor of the macro was evaluated on its accepted waveform up to the stop with its terminals held by sources, and a single nmos and pmos were swept to 60 V in DC and to 3 V in a transient. None gave a non-finite value.

   A maximum step below the loop delay makes such a step less likely but does not rule it out, since the fold of any latch can still fall inside one step. Every macro deck now takes a maximum step of 0.2 ns, less than half of the 0.43 ns from END rising to ACT falling at ss_cold and -40 C. The access deck that had stopped then ran to the end (2,108 time points, 122 s), and so did the access runs at ss_cold and ff_hot at -40 C (2.78 ns and 1.17 ns) and bl_diff at ss_cold (240 mV). A maximum step of 0.1 ns and a reltol of 1e-4 also ran to the end, at 122 s and 191 s. The pattern runs still stopped, at ss_cold at 413 ns and at fs_hot at 72.8 ns, and 2 of the 20 mismatch samples of bl_diff stopped at ss_cold (both ran at 0.1 ns, at 316 and 312 mV). A pattern run at 0.1 ns would cost about twice the CPU of the run at 1 ns, beyond the CI budget.

   On the fs_hot stop, ngspice's defaults (gmin of 1e-12 and no shunt resistors) and a shunt capacitance of 1 fF on every node each ran past the stop to 120 ns. The configuration now keeps only gear integration, the kit's advice, with ngspice's defaults otherwise, since the shunt resistors and the lower gmin had been added as earlier attempts and cured nothing. The remaining cause is in the simulator and the compiled model, which the project cannot change, so every macro row that a stop can void stands in the pending list with a reason that starts with 'tool:', and the run prints its figure wherever it completes.

Timer loaded by gate capacitance
   The plan allowed kit capacitors in the timer. The timer now loads every stage with an NMOS gate instead, because the MIM model's series resistor leaves a stiff node under each capacitor, and it was retuned in the control bench. Gate capacitance follows the oxide of each corner, which a MIM does not. With the five short end-of-pulse stages the sense delay is 0.86 ns at tt, 1.42 ns at ss_cold and 0.62 ns at ff_hot, the margin ratio 0.69 to 0.71 over the five corners, ACT 3.48 ns at ss_cold and 1.62 ns at ff_hot, and LE follows SAE by 0.72 ns at ss_cold.

Read path model
---------------

The model in model/igurin_model.py follows one read from the rising clock edge to Q. Its parameters come from short block runs that model/bench.py makes at each corner through the corner's models and the macro's own cells, the column pairs extracted:

.. list-table::
   :header-rows: 1

   * - Deck
     - Gives
   * - periphery
     - CLK to ACT, ACT to the selected wordline, ACT to SAE and to LE in both modes, with the decoder, one row of cells, the four pairs and the eight output latches as loads
   * - column
     - cell read current (both bitlines and the wordline at VDD) and the capacitance of bitline, mux and data line (a 20 uA sink on a released, selected column)
   * - read, twice
     - data line differential 0.25 to 2 ns after the wordline, one cell holding 0 and then 1, with the cell of the other column on the same wordline holding the opposite value
   * - sense, four times
     - SAE to SO with the data lines held 50, 100, 200 and 400 mV apart
   * - latch
     - SO to Q and LE to Q into the testbench's output load
   * - sense_op and devices
     - tail and mirror voltages of the first stage with SAE high, then gm, gds and drain current of the input and load devices at those voltages

The data line differential is Vsat (1 - exp(-S (t - tWL - td) / Vsat)), with S = Icell / Cline. The PMOS mux loses drive as the line falls, so the differential settles toward Vsat. Vsat and td are fitted to the smaller of the two reads at each time. SAE to SO is t0 + tau ln(dVref / dV), fitted on the four sense runs and held at their range, because at large differentials the second stage's enable delay sets it. Access time is CLK to ACT plus the later of SO + (SO to Q) and LE + (LE to Q). The offset sigma adds, for each mirror of the first stage, the pair's and the loads' threshold mismatch (the loads scaled by gm_p / gm_n) and both current factor mismatches times Id / gm_n, all from the kit's Pelgrom coefficients (3.9 and 2.2 mV um, 0.5 and 0.33 % um). S1 - S1B averages the two mirrors, and the second stage's pair is divided by the first stage's differential gain 2 gm_n / (gds_n + gds_p). The width and length mismatch terms of the kit are left out. The read error rate is Phi(-dV(t) / sigma) at sense delay t.

The first cut used a straight line, Icell (t - tWL) / Cline. It gave 536 mV at SAE at ss_cold and an access time 26.7% short at tt, because SAE to SO was extrapolated from the sense runs far past 240 mV. In the macro's own read at ss_cold the data line stops well short of the bitline, which falls to 0.18 V while the data line is still at 0.66 V. The settling form and the hold at the ends of the sense runs fixed both.

In the model bench run of 2026-12-24 (signoff sim of the model bench at every corner), with the extracted pairs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Icell (uA)
     - Cline (fF)
     - dV at SAE, normal / margin (mV)
     - Offset sigma (mV)
     - Model access (ns)
     - Transistors (ns)
     - Error (%)
   * - tt
     - 60.1
     - 64.0
     - 288 / 192
     - 3.22
     - 2.125
     - 2.135
     - 0.46
   * - ss_cold
     - 32.8
     - 68.9
     - 221 / 163
     - 3.26
     - 3.342
     - 3.323
     - 0.58
   * - ff_hot
     - 85.0
     - 63.0
     - 331 / 199
     - 3.14
     - 1.618
     - 1.644
     - 1.57
   * - sf_cold
     - 37.6
     - 65.3
     - 240 / 159
     - 2.89
     - 2.625
     - 2.639
     - 0.55
   * - fs_hot
     - 45.8
     - 66.3
     - 260 / 189
     - 5.30
     - 2.797
     - 2.805
     - 0.31

The transistor figure is the access deck's, simulated by the same command at the corner's own temperature. The model's offset sigma at tt, 3.22 mV, is close to the 3.12 mV of the drawn pair's 30 mismatch samples (run of commit 42a0fba). At fs_hot the first stage's DC gain is only 0.70, so the second stage's pair dominates and the sigma rises to 5.30 mV. The second cut read one cell in an otherwise idle column pair and gave 302 mV at SAE at ss_cold, against 190 mV for the worst bit of the bitline differential bench (run of commit 42a0fba). Waveforms of that bench at ss_cold and -40 C showed the cause. The cell of the other column on the same wordline is read too, since both columns share the wordline, and its bitline falls to 0 V within the sense delay. That line runs beside the selected column's high side in the drawn pair, and by SAE it had pulled the high bitline down by 130 mV and the high data line by 150 mV. The access deck's checkerboard puts the falling neighbour beside the low side, which helps the read, so the access deck's word 31 showed 326 mV at SAE. The read deck now holds the opposite value in the neighbouring cell, as the bitline differential bench does, and the model gives 221 mV at the nominal tap and 163 mV at the margin tap at ss_cold against the bench's 189.7 and 118.4 mV at -40 C. At the margin tap the model is still 1.38 times the bench. Part of that is the fit, which gives 163 mV where the read deck's own points give about 140 mV by interpolation, and the rest has not been traced. With 3 mV of sigma against some 160 mV the model's error rates are below 1e-270, far beneath anything a tester can see, so the error rate against sense delay matters only at delays well short of the margin tap.

Metastable cell in the model's read-current deck
   With KLU in the configuration, the model bench's column deck gave a cell read current of 3.33 uA at fs_hot, on both bitlines alike, against 45.83 uA with Sparse (commit 043b4fa); the data line figures derived from it went out of range (dv_sat_mv 5000, line_delay_ps -1000), while the access error stayed under 0.1% because the access path has its own runs. The deck found the read current by an operating point with nodesets of 0 and VDD on the lone cell, and with KLU that operating point settled at the cell's metastable point, which is also a solution. The cell is now held at 0 by an initial condition and its current read at the end of the 12 ns transient that the deck runs anyway. ``signoff sim signoff/igurin.toml model --corner fs_hot,tt`` then gives 45.8324 and 60.1181 uA, with 0.08 and 0.0003 nA on the bitline of the side that holds 1, the same in their first six digits as the operating point gave where it found the held state (45.83241 uA at fs_hot with Sparse on commit 043b4fa, 60.11814 uA at tt with KLU).

Self-test logic
---------------

The march C- engine in rtl/igurin_bist.sv runs up(w0), up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0) and up(r0) over the 32 words with the solid backgrounds 8'h00 and 8'hFF, one operation in each 20 ns cycle and 320 in all. While test_mode is high, CE, WE, A and D of the macro are driven from flip-flops clocked on the falling edge, which gives the input latches half a cycle of setup and hold. Otherwise sys_ce, sys_we, sys_a and sys_d pass through to the macro. Q of each read is compared on the rising edge after the one on which the macro latched the read. Coupling between bits of one word is not covered by solid backgrounds.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - self-test clock, 50 MHz
   * - rst_n
     - in
     - asynchronous reset, active low
   * - test_mode
     - in
     - hands the macro to the self-test and starts the march
   * - done
     - out
     - march complete, cleared when test_mode falls
   * - fail
     - out
     - a read differed from its expectation, held until reset
   * - sys_ce, sys_we, sys_a, sys_d
     - in
     - system side, passed to the macro outside test mode
   * - mem_ce, mem_we, mem_a, mem_d
     - out
     - to CE, WE, A and D of the macro
   * - mem_q
     - in
     - from Q of the macro

The testbench runs three copies against the behavioural model in rtl/tb/: a clean macro, word 13 bit 5 stuck at 0, and an idempotent coupling fault in which a rising write on word 21 bit 2 sets word 6 bit 2. The aggressor lies above the victim, so only the descending element down(r0,w1) detects it. The model returns an unknown Q from 0.1 ns after a read edge until the 4.0 ns access time and counts every input change within 1.0 ns before or 0.3 ns after a rising edge. A case fails on a wrong FAIL, on DONE missing after 400 cycles or on a timing violation at the model. The reset test drives clk, rst_n and test_mode and leaves the system side and mem_q unknown. The pass-through of the system side is not exercised by any testbench.

The constraints give the macro inputs an output delay of 1.0 ns for setup and -0.3 ns for hold, and mem_q an input delay of 4.0 ns at most and 0 at least. The tester and system ports have 4 ns (20% of the period). The flow repairs the slow and fast corners, and the routed block is timed with the extracted parasitics at each Liberty corner with a derate of 0.95 early and 1.05 late. In `signoff sim` of the three logic benches on 2026-12-24 the testbench gave 0 failures, the reset test 0 unknown outputs, and the flow 0 route violations, setup slack 5.16 ns slow and 5.65 ns fast, and hold slack 0.379 ns slow and 0.160 ns fast, in 75 s. The worst setup path is the recovery of rst_n at the falling-edge flops, which have half a cycle. The gate-level netlist has not been simulated against the macro's transistors in ngspice.

Self-test flow under the side-by-side sign-off
   In the first whole run with the two configurations side by side (commit 1f9a8ce), the self-test flow failed at once with "No rule to make target .../2_1_floorplan.sdc", so its five rows gave no value. ``make signoff`` now starts the configurations with ``$(MAKE) -j 2 --output-sync=target``, and make passes those flags in MAKEFLAGS to every process below it, including the OpenROAD flow's own make, whose step order does not hold under them; the failure repeated at once with only MAKEFLAGS set. flow/bist_flow.py now starts the flow without the calling make's variables (MAKEFLAGS, MFLAGS, MAKELEVEL, MAKEOVERRIDES). With MAKEFLAGS set as in the sign-off it then completed in 74 s, with 0 violations and the same slacks as before (setup 5.16 and 5.65 ns, hold 0.379 and 0.160 ns), and the whole run of 2320a4f gave the same.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure with the fault
   * - margin branch of the SAE tap on the nominal tap (sense timer)
     - control_margin_ratio_max
     - margin ratio about 0.95
   * - labels of the mirrored slice left unmirrored (pair layout)
     - LVS of the pair
     - mismatch
   * - wordline labels of the mirrored rows placed as if unmirrored (array layout)
     - LVS of the array
     - mismatch
   * - bitcell access devices at 1.3 um (bitcell schematic and layout script)
     - bitline_differential
     - With the drawn cell and array (patched copy of commit 01fcc0d, built by make layout, signoff sim at ss_cold): margin-mode differential 14.7 mV at 105 C and 26.5 mV at -40 C, against 102.8 and 114.6 mV unpatched. In the model bench on the same copy the extracted cell's read current fell from 32.8 to 14.6 uA and the margin-mode differential at SAE from 139 to 44.5 mV. On the schematic cell (2026-12-24) the figures were 21.8 and 37.6 mV, and 32.8 to 14.6 uA.
   * - down(r0,w1) stepped upward (self-test)
     - bist_bench_failures
     - 1 failure, the coupling case

CPU time of the benches
-----------------------

Total analysis time from rusage in the whole run of commit 7fc21c8, the longest run of each bench and the sum over its runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest (s)
     - Sum (min)
   * - pattern
     - 5
     - 3194
     - 180.4
   * - access
     - 15
     - 256
     - 48.9
   * - sa_offset
     - 250
     - 23
     - 57.6
   * - active
     - 1
     - 209
     - 3.5
   * - cycle_6ns
     - 5
     - 186
     - 13.9
   * - bl_diff
     - 7
     - 134
     - 13.9
   * - control_start
     - 5
     - 134
     - 10.8
   * - decoder
     - 5
     - 134
     - 10.4
   * - standby
     - 1
     - 99
     - 1.7
   * - retention
     - 5
     - 76
     - 5.3
   * - hold
     - 5
     - 61
     - 4.4
   * - snm
     - 500
     - 0.4
     - 2.8

The pattern runs at ss_cold and fs_hot stopped early, so their times do not stand for a whole run.

In the whole run of commit 42a0fba, with the extracted pairs, a 0.2 ns maximum step on the macro decks and 1 ns on the pattern deck, the longest runs were pattern 3,037 s (sf_cold, of the three that completed), access 270 s, active 236 s, bl_diff_mismatch 212 s, bl_diff 197 s and cycle_6ns 195 s. The spec check of the macro took 57 minutes of wall time on 8 cores and all of .ci/run 63 minutes.

In the whole run of commit bf1116b, which added the model bench, the three logic benches and two planted faults, the longest runs were pattern 3,434 s (sf_cold), the model bench's macro read 340 s, access 279 s, active 257 s, cycle_6ns 233 s and bl_diff 229 s. The model bench's block runs print no analysis time. The spec check of the macro took 64 minutes of wall time and all of .ci/run 73 minutes.

In the whole run of commit d7b050d, with the redrawn pair and sa_op, sa_history and sa_offset on the extracted pair, the longest runs were pattern 3,770 s (ss_cold, which completed), bl_diff 396 s, the model bench's macro read 280 s, access 246 s, cycle_6ns 226 s and active 223 s. The 250 runs of sa_offset took 178 minutes in sum, about three times the 58 minutes of the schematic slice. The spec check of the macro took 81 minutes of wall time on 8 cores and all of .ci/run 90 minutes.

Whole run of commit 2320a4f
   The CI run of a clean clone of commit 2320a4f, on 8 cores, took 2,890 s (48.2 minutes) of wall time, against 6,314 s at d7b050d: the macro's ``signoff run`` 2,732 s and the pair's 172 s side by side, and the tests and set-up before them the rest. The pair alone took 128 s of wall time on a machine with one other job (``signoff run signoff/igurin_column_pair.toml`` on commit b7a4eda), and beside the macro it ended within the macro's run, so running them side by side saves about the pair's time against running them one after the other, which was not run as a whole here. The processes of the two ``signoff run``\ s, ngspice and every other tool they started, used 20,920 s of CPU (20,286 s the macro's, 634 s the pair's), the user and system time of each run and its reaped children read from /proc just before it ended. ngspice's own "Total analysis time" is elapsed time, not CPU: the pattern bench reaps each segment's ngspice and reads its CPU, and segment 1 at tt printed 1,515 s of analysis time for 573 s of CPU in this run, because the five pattern corners start together and run 20 segment processes beside three other jobs on 8 cores. Analysis times of the other benches that ran beside them overstate their CPU in the same way, so the table gives the pattern's CPU and, for the rest, analysis time as an upper bound.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - Longest (s)
        - Sum (s)
        - Measure
      * - pattern
        - 20 segments and 1 stopped attempt
        - 619
        - 11,726 and the stopped attempt
        - CPU of each segment's ngspice
      * - sa_offset
        - 250
        - 44
        - 5,656
        - analysis time
      * - access
        - 15
        - 188
        - 2,490
        - analysis time
      * - bl_diff_mismatch
        - 20
        - 26
        - 479
        - analysis time
      * - bl_diff
        - 7
        - 68
        - 455
        - analysis time
      * - model (block and macro runs)
        - 5
        - 103
        - 489
        - analysis time
      * - cycle_6ns
        - 5
        - 77
        - 360
        - analysis time
      * - decoder
        - 5
        - 75
        - 360
        - analysis time
      * - control_start
        - 5
        - 60
        - 288
        - analysis time
      * - sa_history
        - 5
        - 52
        - 239
        - analysis time
      * - every other bench and the faults' runs
        - 538
        - 122
        - 898
        - analysis time

   The pattern's cost per corner, before (whole run of d7b050d, one deck of 194 cycles, analysis time with no more processes than cores) and after (this run, four segments of 50 cycles, their CPU): tt 2,428 against 2,307 s, ss_cold 3,770 against 2,461 s and a stopped attempt of segment 4 at the 1 ns step (486 s of analysis time here, 174 s when the four segments ran with few other jobs on the machine), ff_hot 2,304 against 2,178 s, sf_cold 2,582 against 2,435 s, fs_hot 2,446 against 2,345 s. The counts at tt, which do not depend on the load, are 22,153 time points (5,932 rejected) and 126,628 iterations in the deck of commit 043b4fa, run by ``signoff sim`` at tt, against 23,033 (6,442) and 133,008 in the four segments, whose starts took 1.6 to 3.0 s of elapsed time against 48 s. The segments hold six more cycles than the deck, and KLU makes each iteration cheaper, so the pattern costs 4 to 30% less CPU a corner than before and gains most of its time from running side by side. The longest single ngspice process is now segment 4 at ss_cold, 619 s of CPU at its 0.5 ns step, against 3,770 s for the pattern run at ss_cold.

   The aim of 18,000 s of CPU for the whole run is missed by the amount above. The pattern, 20 segments of about 2,700 PSP transistors over 1.01 us each, is more than half of it, with about 5.8 time points and 6 Newton iterations a nanosecond of each segment, a quarter of the attempted time points rejected. The start states, KLU, the shorter mismatch deck and the shorter bisection cut the other benches (cost tables in the notes above); cutting the pattern's own time points is left open.

   The figures of the changed benches in this run against the README's figures of d7b050d: worst access time per corner 1.947, 2.975, 1.385, 2.334 and 2.412 ns against 1.94, 2.96, 1.38, 2.33 and 2.41 ns (tt, ss_cold, ff_hot, sf_cold, fs_hot); margin-mode differential at ss_cold 146.3 and 130.7 mV against 144.8 and 129.4 mV, normal-mode 283.3 and 280.6 mV against 284.0 and 280.7 mV (-40 and 105 C); margin ratio 0.692 to 0.712 against 0.690 to 0.711; active current 177.6 against 179.2 uA; standby current 3.18 uA as before; the worst mismatch differential 235.0 mV of 20 samples against 237.3 mV of 19; 0 bits wrong in the pattern, retention and shortest-cycle benches at every corner, as before. On the same circuit the solver and the start left the printed figures equal (notes above), so these moves come with the mirror gates' pull-up, whose access run at ss_cold and 105 C is 18 ps slower from the gates it adds on SAE.

Whole run of commit db7b365
   The CI run of a clean clone of commit db7b365 took 5,227 s (87.1 minutes) of wall time, the macro's ``signoff run`` 5,079 s of it, and used 36,497 s of CPU (user and system time of .ci/run and all it started). It ended red: the macro SIGNOFF FAIL with 70 of 75 spec items met, on the access row (one run stopped, above) and the three rows of the deep standby bound (its operating point at ss_cold, above), besides sa_op_saturation, which signoff/pending lists as out of reach; both are mended since, on commits 03d85e5 and 130cf98, but no whole run has been made of them. The pattern cost 24 ngspice runs: 873 to 949 s of CPU a segment at 0.1 ns, and at ff_hot 1,255 to 1,268 s a segment for the 0.05 ns run after a stopped attempt whose CPU the bench does not print; the twenty completed runs used 19,689 s of the 36,497. By analysis time, an upper bound of CPU here since the five pattern corners run beside everything else, the next costs were sa_offset (250 runs, 7,712 s in sum, longest 53 s), access (15 runs, 3,565 s, longest 275 s), the model bench's runs (1,098 s, longest 235 s), deep standby bound (1,008 s, of which 668 s the failed operating point at ss_cold), bl_diff (788 s) and cycle_6ns (648 s, longest 156 s). The 60 minutes that CI aims at is missed by 27 minutes. Near the end, the failed operating point of the bound at ss_cold was for about ten minutes the only simulation left before the faults, and the pattern's 0.05 ns runs at ff_hot had run until shortly before it; with the nodesets that operating point takes about 2 minutes, and the pattern's retry stays.

