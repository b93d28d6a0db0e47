Design review
=============

The plan was reviewed before design by reviewers who read only the specification, the plan and the locked limits, and a second reading of the plan later added four cases (S1 to S4). A review of the first cut added F1 to F4, and a review of the drawn pair and the built specification added G1 to G9, a review of the redrawn pair added K1 to K7, and a review of the plan for the cost cut, the drawn array and the retention mode added H1 to H5 and L1 to L5. A check of the datasheet's timing table against the testbenches added D1. Each finding below is a failing case worked through the plan, with the fix that the design carries and the run that covers it. The status is that of the run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 25 20 13

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - high
     - One timer output timed SAE, the output latch and the end of the pulse, so SAE stayed high for about 0.2 ns against the 0.6 ns the sense amplifier needs, and margin mode shortened it further.
     - The timer gives SAE (nominal or 70% tap), LE and END. END sits past the nominal tap and ignores MARGIN.
     - control bench at tt, ss_cold and ff_hot with MARGIN 0 and 1 (rows control_sae_high, control_sae_high_margin, control_act_width); access bench; margin reads of the pattern bench
     - met: ACT 1.62 to 3.46 ns, SAE high at least 1.19 ns
   * - R2
     - high
     - Active-low NAND2 predecode into a NAND3 row gate fired the nine unaddressed rows and never the addressed one, and the address complements were missing.
     - Active-high predecode (NAND2 and inverter). The decoder takes A[4:1] and AB[4:1] from the input latches.
     - decoder bench stepping all 16 addresses with real wordline loads (row decoder_addresses)
     - met at every corner
   * - R3
     - high
     - About 2,750 PSP instances over a 128-cycle pattern run twice exceed the CI time aim and signoff's default 30-minute run limit.
     - One pattern run of 194 cycles serves both modes, with its run limit at 90 minutes. The cost per cycle was measured on short runs first.
     - 4- and 16-cycle pattern runs at tt and ss_cold (table in the simulation cost section of the design notes); CPU time of every bench in the CI log
     - recorded; the 30-minute aim is not met (57 minutes of signoff run, 63 minutes of .ci/run)
   * - R4
     - medium
     - With the inputs near VDD the input pair's drain falls below its saturation edge, and the S1 balance level sits under the second-stage threshold.
     - Operating-point rule at ss_cold and fs_hot, at the precharge level and at VDD - 0.25 V: drain 50 mV above saturation, first-stage gain at least 3 at second-stage enable, S1 0.1 V above the second-stage threshold.
     - sa_op bench (rows sa_op_*)
     - open and listed: saturation -149 mV at fs_hot, gain 2.33 at ss_cold (see F2)
   * - R5
     - medium
     - After a full-swing read the data lines only equalized to about 0.85 V, and SAE to SO reached 2 ns.
     - DL and DLB are precharged as well as equalized, and the wordline falls at SAE on reads. The amplifier must work at VDD - 0.25 V.
     - access bench reading each value right after writing the opposite one to the same column; offset_low_mv of sa_offset
     - met: all 15 access runs complete, 3.48 ns worst with the extracted pair
   * - R6
     - medium
     - The offset budget assumed a first-stage gain of 4 at the second-stage enable, where the gain was about 2, and the mirror refers by gm_p/gm_n.
     - Second stage enabled four first-stage time constants after SAE, input and mirror devices of at least 2 um2.
     - sa_offset with 50 samples at every corner (locked row sa_offset_sigma); gain of sa_op
     - offset sigma met (6.56 mV worst on the schematic slice); gain at enable open
   * - R7
     - medium
     - The access budget counted CLK to ACT inside the sense delay, and the development rate was six times too slow, so the margin screen tested almost nothing.
     - Sense delay set from the wordline delay and the development rate so that margin mode keeps 60 mV.
     - access bench printing every segment; bl_diff in margin mode
     - segments printed; bl_diff margin reads met where run
   * - R8
     - medium
     - A self-test launching A, D and WE on the rising edge that closes the input latches has a hold margin of -0.03 to +0.02 ns.
     - The self-test launches from falling-edge flops, and the macro's hold is stated (at most 0.3 ns).
     - hold bench at every corner (row input_hold); the self-test's testbench, whose macro model counts any input change from 1.0 ns before to 0.3 ns after a rising edge; the flow's timing of the macro inputs against 1.0 ns setup and 0.3 ns hold
     - met (0.195 ns worst); no violation at the testbench's model and no negative slack in the flow; a gate-level fragment driving the macro in ngspice is not built
   * - R9
     - medium
     - bl_diff was DL minus DLB, negative for half the data.
     - The differential is signed in the direction of the stored data, for both values and both columns, and the smallest is printed.
     - bl_diff at ss_cold at both temperature ends; tests of the sign handling and of the minimum in both orders in tests/test_gen_benches.py
     - met where run; tests pass
   * - R10
     - low
     - The standby split gave the array 7 uA against a need of 3.2 uA while the periphery needed more than its 2 uA.
     - Array 4 uA, periphery 4 uA, 2 uA held back. The write driver holds both write lines at VDD when idle.
     - standby at ff_hot; standby_split on the blocks alone (rows standby_array, standby_periphery)
     - met: standby 2.63 uA, array 0.97 uA, periphery 1.70 uA
   * - R11
     - low
     - ngspice starts every symmetric cell and latch at its metastable point, so a standby run without set-up draws crowbar current, and a first cycle after power-up was unusable.
     - Every macro bench sets its state by writing or by explicit initial conditions. The control clears itself within one pulse width after power-up.
     - standby bench with a checkerboard set in the array; control_start bench from each state of the pulse latch (row control_start)
     - met: 0 stuck start states at every corner
   * - S1
     - high
     - At ss_cold END stays high after ACT falls for as long as the chain delays the rising edge, so the next edge of a 6 ns cycle finds END high and its pulse is cut short.
     - The timer stages are reset directly by ACT, so END, SAE and LE fall within a few gate delays of ACT.
     - short_cycle bench at a 6 ns cycle (row short_cycle)
     - fixed: 0 missed pulses and 0 bit errors at every corner
   * - S2
     - high
     - A pattern run that writes all words before reading any passes a macro whose A[4] is wired to A[3], since aliased words hold the same checkerboard.
     - In margin mode each word's checkerboard is read just before its inverse is written, in ascending order, so an aliased word reads back an inverse.
     - pattern bench; aliasing cases in tests/test_gen_benches.py
     - fixed: interleaved order; aliasing tests pass
   * - S3
     - medium
     - Nothing checks that MARGIN shortens the sense delay, so a dead or inverted pin passes every row.
     - ACT to SAE is measured with MARGIN low and high, and their ratio is held between 0.65 and 0.75.
     - bl_diff at every corner (row margin_ratio); control bench (row control_margin_ratio)
     - fixed: 0.71 to 0.73 at the control and 0.736 to 0.749 in the macro; the bl_diff run at fs_hot stopped (listed)
   * - S4
     - medium
     - Only DL, DLB, SO and SOB were precharged, so S1 and S1B kept part of the previous read, an input-referred shift of up to about 49 mV that the offset bench, starting symmetrical, cannot see.
     - S1, S1B and the mirror nodes are equalized by PMOS while SAE is low.
     - sa_history bench, offset after a full read of each value (row sa_history_shift)
     - fixed: shift 4.31 mV worst (ss_cold)

   * - F1
     - major
     - Macro runs stopped with "timestep too small" at the end of the access pulse (pattern at ss_cold and fs_hot, access and bl_diff at -40 C), with a step of 1e-21 s and NaN on every node, and solver options only moved the stop.
     - Traced to a Newton step across the fold of the pulse latch: the iterate reached megavolts, the kit's PSP103 returned NaN there, and ngspice retries every rejected step from the failed iterate. Macro decks take a 0.2 ns maximum step, and the configuration keeps only gear integration with ngspice's defaults. The simulator's retry is outside the project, so the rows that a stop can void are listed with a 'tool:' reason.
     - every macro bench at every corner in the whole run; the trace is in the design notes
     - open and listed (tool): in the run of d7b050d only sample 14 of the 20 mismatch samples stopped, and every pattern, access and bl_diff run completed; the input latches that drove their own pins (design notes) were switching at the earlier bl_diff stop
   * - F2
     - major
     - The sense amplifier's input pair is in triode at the precharge level (sa_op -81 mV at ss_cold and -149 mV at fs_hot against +50 mV, first-stage gain 2.59 and 1.80).
     - The cascade with its current-mirror first stage was kept for the drawn slice, because the offset, history and differential rows that the rule protects hold with margin. The operating-point rows stay listed with their three attempts.
     - sa_op, sa_history and sa_offset at every corner; pair_offset on the extracted pair
     - kept and listed: saturation -81 mV at ss_cold and -149 mV at fs_hot, gain 2.33 at ss_cold; offset sigma 6.56 mV and history shift 4.31 mV met
   * - F3
     - minor
     - bl_diff used nominal cells and a nominal sense amplifier, while a weak cell in a slow column is what the 5-sigma row protects.
     - A mismatch run of the differential at ss_cold, 20 fixed-seed samples of the far cells in both columns and both values, with its own row of at least 60 mV for the worst sample.
     - bl_diff_mismatch (row bitline_differential_mismatch)
     - met where run: 237.3 mV worst of 19 samples; sample 14 stopped (listed)
   * - F4
     - minor
     - The corners pair slow with cold and worst-case passives and fast with hot and best-case ones, so no run showed fast transistors at 1.08 V and 105 C, or passives against the transistors.
     - Each block's shortest bench runs once at three crossings (make crossings), written to the crossings page, outside CI.
     - doc/crossings.rst
     - 55 of 60 figures met; the 5 misses are the operating-point rule of F2
   * - G1
     - major (tool)
     - Macro runs stop in ngspice: the pattern runs at ss_cold (93.4 ns) and fs_hot (2.113 us of 3.89 us), bl_diff at fs_hot and one bl_diff_mismatch sample. The review read the cause in ngspice's source: after a rejected step every OSDI device is evaluated again at the failed Newton iterate, where PSP103 returns NaN, so a smaller step only moves the stop.
     - The rows stay listed with a 'tool:' reason. `make standin` repeats each stopped run outside CI with several solver settings side by side, each at or inside ngspice's default tolerances, and writes every attempt to the stand-in page.
     - stand-in runs (doc/standin.rst), figures beside the stopped rows in the README
     - open and listed (tool) for one run: in the run of d7b050d every pattern run completed with 0 bits wrong at every corner and bl_diff completed at every corner, and only sample 14 of the mismatch run stopped (13.3 ns); the stand-ins and their commits are on the stand-in page
   * - G2
     - major
     - Each data line ran between the two bitlines that it selects, with 5.8 to 6.6 fF of extracted coupling to each, so the unselected column's falling bitline took about 150 mV from the high data line at ss_cold.
     - Each data line crosses between the columns in the read mux strip below a VDD track, and a supply trunk runs between every data line and every bitline that it does not select.
     - extracted coupling of each data line to each bitline that it does not select, at most 1 fF (make parasitics); bl_diff
     - met: at most 0.127 fF from a data line to a bitline that it does not select, and at most 0.216 fF between the columns' bitlines (make parasitics)
   * - G3
     - major
     - The 15.4 um input devices loaded each data line with about 31 fF of gate when idle and 56 fF while sensing, for an offset sigma of 3.1 mV against 12 mV.
     - The input devices are halved to 7.7 um, which keeps the offset sigma under 5 mV at every corner and halves their gate load on the data lines.
     - sa_offset (50 samples, five corners) and pair_offset (30 samples)
     - met: offset sigma 3.98 to 4.92 mV over the five corners (sa_offset) and {5.21 mV} at tt (pair_offset), against 12 mV; the aim of about 9 mV was not reached, because the loads and the second stage set most of the offset, and a narrower pair was not tried
   * - G4
     - medium
     - WD and WDB ran 90 um through the sense amplifier (42.1 against 36.7 fF, 12.8% apart, with SAE coupling 11.9 fF onto WD), and the enable ramp ran beside SAE.
     - The write driver sits beside the write pass gates, the enable ramp has its own trunk away from SAE, and the enable delay was retuned with the extracted wire.
     - extracted true and complement capacitance within 3% (make parasitics); SAE to SO at ss_cold
     - met: every true and complement pair within 2.3% (WD and WDB 0.7%), ramp to SAE 0.69 fF (make parasitics)
   * - G5
     - medium
     - The bitline ports were nested (BL0 BL1 ... BLB1 BLB0), which no 3.0 um array column meets without a crossover, and the pair was 117.3 um tall.
     - Each column presents BL and BLB at its own 3.0 um in the order of the cell, with a supply trunk between the columns. The pair is 12.0 by 91.54 um.
     - port order and pitch of the drawn pair; LVS; pair height; the drawn array's ports against the pair's
     - met: ports at the cell pitch, height 91.54 um (1.54 um over the 90 um aim, K7); the array script asserts that its 32 metal4 bitline ports sit on the pair's port places, and a scratch layout of four pairs under the array, built once outside CI, lined up every port and passed the kit's DRC deck; no LVS of the abutted blocks was run, since the periphery that joins them is not drawn
   * - G6
     - medium
     - No substrate tie between the two mirrors' input rows (1.9 and 9.1 um from their taps), low metal density over the sense amplifier, and pin text only on the pin layers.
     - A tie row sits midway between the two input rows, the upper row drawn upside down so that both face it alike. Every free metal4 place carries a supply trunk as symmetric dummy metal, and pin text is also drawn on the kit's Metal3 and Metal4 text layers.
     - DRC, LVS, the own LU.b and wide-metal checks, pair_offset
     - met: DRC 0, LVS match, LU.b and wide-metal 0 (SIGNOFF PASS of the pair), pair_offset sigma {5.21 mV} at tt
   * - G7
     - medium
     - The model's read error rate ignores the spread of the cell's read current, repeats device sizes as constants, and is 1.38 times optimistic at the margin tap.
     - Planned with the drawn cell and array, whose extracted cell gives the spread.
     - model tests with known answers; model against bl_diff_mismatch at ss_cold
     - open: left for the drawn periphery; the model's cell now is the extracted cell, but its error rate still leaves out the spread of the cell's read current; the input width in the model follows the halved pair (design notes, input width in the benches and the model)
   * - G8
     - medium
     - Thin margins: access 3.48 ns against 4.0 ns, active current 182 uA against 200 uA, margin ratio 0.736 to 0.749 against about 0.70.
     - G3 and G4 first, then the second-stage enable, the kick devices, the tails and the timer taps retuned on the extracted pair, and sense enable ended two gates before the end of the pulse (design notes, sense timing of the drawn pair).
     - access, active and bl_diff at every corner
     - partly met: access 2.778 ns (aim 3.0 ns) at ss_cold and 105 C with the extracted array, margin ratio 0.688 to 0.711 (aim 0.68 to 0.72); active current 183.3 uA at tt against the aim of 160 uA, missed (design notes, active current aim, read retimed on the extracted pair)
   * - G9
     - medium
     - At ss_cold the second stage was enabled about 0.4 ns after S1 and S1B had split, and the tails' turn-on kicked the data lines and, through the open read mux, the selected bitline by about 0.3 V.
     - The enable delay pulls down faster with longer kick devices, so the second stage starts when the first stage has split. The read mux stays open until the end of the pulse, because opening it at SAE gave no gain in access time or current (attempts in the design notes).
     - SAE to SO of the extracted pair at ss_cold; access; sa_history; pair_offset
     - met in the sense_timing bench (SAE to SO 0.763 ns at ss_cold against 0.8 ns); in the macro SAE to SO is 0.922 ns at ss_cold and 105 C, because the control drives SAE with four pairs on it
   * - H1
     - high
     - SLEEP high while CE is high and CLK runs: VDDP sags slowly, so the control works on, fires ACT and WLEN, and a leakage-sized clamp cannot hold a wordline against its driver; with WE high a random word is written.
     - Always-on gates block the cycle start (CE gated before the control) and hold WLEN and WEN low from SLEEP rising; the control's ACT latch is held clear; an NMOS clamp on each wordline is a second guard.
     - sleep_entry bench with the clock running four write cycles while SLEEP is high (rows sleep_entry_wordline, sleep_entry_cycles, sleep_entry_cells)
     - met in the whole runs of 9cbaa2c and db7b365: no access pulse started, wordlines at most 2.4 and 2.5 mV and no cell changed, at every corner
   * - H2
     - high
     - As VDDP returns, the ACT latch or the CE and WE latches may power up set, and a wordline that rises onto bitlines near their sleep level writes every cell of its row.
     - Reset-dominant wake: ACT cleared, WLEN and WEN low and precharge on until the main header has closed plus a delay, clamps released only then; the output latches are cleared until the first read.
     - four wake benches, VDDP from 0 V and 0.5 V with CLK high and low, reads of words 31 and 29 at 20 ns and every cell probed (rows wake_*_bits, wake_*_wordline, wake_*_bitlines, wake_*_time); fault release_before_header
     - met in the whole run of 9cbaa2c: 0 bits wrong in the four wake benches at every corner, wordlines at most 5.7 mV, bitlines at release at least 1.079 V; the fault was caught (bitlines at 0.659 V at ss_cold); after the clear moved to endb, the five retention benches met every row at every corner again (signoff sim on 3bd6454, wordlines at most 6.1 mV) and the fault was still caught (0.522 V); with the clear a 0.3 um NMOS on act, they met every row at every corner (signoff sim on 785e2f3, t_wake at most 9.31 ns, wordlines at most 5.7 mV, bitlines at release at least 1.079 V) and the fault was still caught (0.662 V at ss_cold); met in the whole run of db7b365 with that clear (t_wake at most 9.31 ns, wordlines at most 5.7 mV, bitlines at release at least 1.079 V, 0 bits wrong, the wake from 0 V with CLK high at sf_cold given by the 0.05 ns retry), and the fault was caught there (0.662 V at ss_cold)
   * - H3
     - high
     - The header cannot meet leakage, drop and inrush together without a decision; a thin-oxide header small enough for the leakage drops 80 mV or more at the SAE edge.
     - Thick-oxide header sized from the measured current profile at ss_cold (1.0 to 1.14 mA while SAE is high) and the devices' leakage: ten 100 um main devices and eight 10 um weak ones that alone ramp VDDP at wake (design notes, retention mode).
     - access and bl_diff at every corner with the header; deep_standby at ff_hot
     - open: access 2.897 ns at ss_cold and 105 C (2.778 ns before the header) and the margin-mode differential 82.2 mV in the whole run of 9cbaa2c, but the pattern and the shortest-cycle deck stopped in ngspice far more often with the gated rail (design notes, stops with the gated rail); in the whole run of db7b365 the pattern and the shortest cycle were met at every corner (the pattern at ff_hot by the 0.05 ns retry), access 2.891 ns at ss_cold and 105 C and the differential 81.96 mV, but ngspice stopped the access run at ff_hot and -40 C, which now runs through the stepped bench (03d85e5; 1.152 ns at the retry in signoff sim), with no whole run since
   * - H4
     - medium
     - VDDP collapses in microseconds at ff_hot and far slower elsewhere, so short sleep benches would neither test the real wake nor read the settled deep standby.
     - Wake benches start from explicit collapsed and half-collapsed states; deep standby from a 6 us run at ff_hot; elsewhere a bound with VDDP held at 0 V; each bench costed.
     - deep_standby (rows deep_standby, deep_standby_settled), deep_standby_bound at every corner; the CPU of each bench in the design notes
     - open until a whole run measures the bound at ss_cold: deep standby 0.958 uA at ff_hot after 6 us, drift 0.11% over the last microsecond (signoff sim on a204269, and the whole run of db7b365); bound 0.975 uA at ff_hot and at most 0.205 uA elsewhere (run of 9cbaa2c); the five sleep and wake benches took 1,215 s and the bound 476 s of analysis over all corners. In the whole run of db7b365 the bound's operating point failed at ss_cold; with nodesets at 0 V on the unpowered periphery (130cf98) it met every row at every corner in signoff sim, with no whole run since
   * - H5
     - medium
     - In the order BL0 BLB0 BL1 BLB1, BLB0 runs beside BL1, and the unselected column's bitline falls within the sense delay, so each fF of bitline-to-bitline coupling takes about 17 mV of the margin-mode signal; 32 um of minimum-spaced Metal2 would give about 2.6 fF.
     - A VSS track on every column edge of the array, beside the supply trunks between the pair's columns, and bitlines 1.7 um apart within a column.
     - extracted coupling of each bitline to the neighbouring columns' bitlines over array and pair (make parasitics); bl_diff with the neighbour holding the opposite value on the extracted array
     - met: worst 0.471 fF (0.254 fF in the array, 0.216 fF in the pair) against 1 fF on commit 01fcc0d; bl_diff on the extracted array, with the neighbour holding the opposite value, 82.5 mV in margin mode at ss_cold in the run of 33096fb
   * - K1
     - major
     - CI took 6,314 s of the 120 minutes that a landing allows. An access run at ss_cold and 105 C spent 28% of its analysis time before the first time point and 25% in matrix factorisation with Sparse; sa_offset cost 178 CPU-minutes, and the pattern run at ss_cold alone 3,770 s.
     - KLU in both configurations; macro decks start from recorded operating points as nodesets, with initial conditions on the output latches' keepers, and print start_wrong, the state nodes off their intended level at the first time point; sa_offset and sa_known take a 7-step bisection with the last interval interpolated and capacitors for the idle columns' cells; bl_diff_mismatch ends 3 ns after its last clock edge; the pattern runs in four segments side by side; the two configurations run side by side (design notes, shorter offset bisection, shorter mismatch run of the bitline differential, pattern split into segments, CPU time of the benches).
     - the CPU table of the whole run before and after; each changed bench at one corner before and after; CI wall time
     - partly met: the whole run of commit 2320a4f (.ci/run on a clean clone, 8 cores) took 2,890 s of wall time against 6,314 s, and its longest ngspice process, pattern segment 4 at ss_cold, 619 s of CPU against 3,770 s for the whole pattern run; the processes of both configurations used 20,920 s of CPU in all, against about 32,000 s of ngspice analysis time at d7b050d, so the aim of 18,000 s is missed, with the pattern's 20 segments at 11,726 s (design notes, CPU time of the benches)
   * - K2
     - medium
     - In the access run at ss_cold and 105 C the wordline is at 1.01 V while the precharge gate is still at 0.52 V, so the row's cells fight the precharge.
     - PCHB's driver is skewed towards the release and drives harder, so the precharge has let go before the wordline crosses mid-swing. Gating the wordline by PCHB was tried and dropped, since it delayed the wordline and took the margin-mode differential (design notes, read retimed on the extracted pair).
     - access segments (CLK to PCHB, PCHB to WL, WL to SAE, SAE to SO, SO to Q) and PCHB's level when the wordline crosses mid-swing; active current
     - met: PCHB at 1.023 V of 1.08 V when the wordline crosses at ss_cold and 105 C, and at 0.93 of the supply or more at every corner, in the README's run
   * - K3
     - medium
     - The unselected column's bitline falls to 0.12 V and the selected one by 0.60 V before sense enable, which costs precharge current and access time.
     - One timer stage before the margin tap and shorter nominal stages with a nand2 tap gate, so the nominal tap comes about 0.2 ns earlier at a 0.70 ratio; the wordline is cut by the tap and SAE ended by the end-of-pulse chain (design notes, read retimed on the extracted pair).
     - bl_diff in both modes; access; active
     - partly met on the extracted array and pair: margin-mode differential 82.5 (-40 C) and 83.4 (105 C) mV at ss_cold (aim about 100 mV, floor 80 mV), normal mode 206.6 and 201.1 mV, margin ratio 0.696 and 0.709 at ss_cold, 0.688 to 0.711 over the corners; access 2.778 ns at ss_cold and 105 C against the aim of 2.6 ns, missed; active current 183.3 uA at tt against the aim of 170 uA, missed
   * - K4
     - medium
     - sa_history_shift, met on the schematic slice (4.31 mV), missed on the extracted pair at ss_cold (8.58 mV against 6 mV) and was listed as pending. The mirror gates da and db were reset only through the equalizers, which are barely on at about 0.7 V, and at the next decision's enable they were still 39 to 44 mV apart at ss_cold.
     - Two PMOS devices of 0.6 um pull da and db to VDD while SAE is low (design notes, history shift of the redrawn pair); the row leaves the pending list.
     - sa_history at every corner; sa_offset and pair_offset compared by their sigma at every corner; access
     - met: sa_history_shift 0.471 mV at ss_cold and 0.043 to 0.354 mV at the other corners, no first read short (run of 2320a4f); offset sigma compared in L3; access at ss_cold and 105 C 2.975 ns against 2.957 ns, from the four added gates on SAE
   * - K5
     - medium
     - ``make pattern`` and ``make model`` depended on the netlists but not on the layout, so they failed on a fresh clone for want of the pair's GDS.
     - Both targets depend on the layout.
     - ``make pattern`` and ``make model`` in a fresh clone with an empty HOME
     - met: in a fresh clone of commit e28fbc7 with an empty HOME, ``make pattern`` drew the layout and printed 0 bits wrong in both modes at tt in 10 min 29 s of wall time (four segments, each at its 1 ns step, 541 to 545 s of CPU), and ``make model`` printed the model's figures at every corner in 3 min 51 s
   * - K6
     - tool
     - Sample 14 of bl_diff_mismatch at ss_cold stopped at 13.33 ns with "timestep too small", and no stand-in had run on the landed commit.
     - ``make standin`` runs the stopped deck with a 0.1 ns maximum step through ``signoff sim``, on the commit that lands (doc/standin.rst).
     - ``make standin``
     - met on commit ee8bdac: sample 14 at a 0.1 ns step gave 274.1 mV against 60 mV, and all 14 samples that the rule runs completed (242.3 to 276.1 mV); in the whole run of 2320a4f sample 14 completed at the deck's own 0.2 ns step with 277.8 mV, and the row left the pending list
   * - K7
     - low
     - The README gave the pair as 88.75 um tall and 6.0 um wide; its GDS is 12.0 by 91.54 um (1098.5 um2), since the kick devices were lengthened after the height was recorded.
     - The dimensions are read from the GDS, and the miss of the 90 um aim by 1.54 um is written down.
     - the README against the bounding box of ``make layout``
     - met: 12.0 by 91.54 um from build/igurin_column_pair.gds on commit ee8bdac
   * - L1
     - major
     - A pattern segment that ngspice stops would fail a met row that no pending row may hold, and a stop depends on the step sequence, which KLU, the new start and the split all change.
     - The pattern bench runs a stopped segment again at a 0.5 ns and then a 0.25 ns maximum step, at ngspice's default tolerances, prints the step that gave each segment's figures, and fails only when every step stops (design notes, pattern split into segments).
     - the segment bench at every corner, with each segment's step printed
     - met: in the run of 2320a4f segment 4 at ss_cold stopped at 253.4 ns at the 1 ns step and gave its figures at 0.5 ns, every other segment at every corner completed at 1 ns, and every corner read 0 bits wrong in both modes
   * - L2
     - major
     - The planted fault that moves the model's read current lengthened the access devices in the cell's schematic only, which the extracted cell and array no longer follow once drawn.
     - The patch lengthens the access devices in the cell's schematic and in its layout script together, and the fault's build draws the cell and array, so LVS still matches and every bench simulates the long devices.
     - the fault run with the drawn array; the model bench on a patched copy
     - met: on a patched copy of commit 01fcc0d the margin-mode differential fell to 14.7 mV at ss_cold and 105 C (102.8 mV unpatched) and the model's read current from 32.8 to 14.6 uA; the fault was caught in the run of 33096fb
   * - L3
     - medium
     - The history repair edits the pair that every offset sample simulates, and the kit draws mismatch per device in netlist order, so sample-by-sample agreement of the shortened sa_offset cannot be shown after the repair; sa_known ran its own copy of the bisection.
     - The first ten samples at tt and ss_cold were compared before the repair, on the same netlists; the repair is compared by the sigma at every corner; sa_known is generated from the same bisection as sa_offset (design notes, shorter offset bisection).
     - the ten-sample table; sa_known; sa_offset and pair_offset sigma at every corner before and after
     - met: the first ten samples at tt and ss_cold agree within 0.05 mV before the repair, and sa_known's errors are 0.074 and 0.073 mV on the shared bisection; after the repair (run of 2320a4f against d7b050d) the sa_offset sigma of 50 samples is 3.83 (4.23) mV at tt, 3.73 (3.98) at ss_cold, 4.16 (4.92) at ff_hot, 3.80 (4.08) at sf_cold and 3.86 (4.37) at fs_hot, and the pair_offset sigma of 30 samples 4.50 (5.21) mV at tt: lower at every corner, by 6 to 15%, about one to two standard errors of a 50-sample sigma
   * - L4
     - major
     - The plan gave the array its own unlocked limits file, which signoff's lock check refuses, since each configuration must include the locked file of its own name.
     - The locked limits file of the array holds kind, kit and three corners only, and the array's own row (its bitline load against its share of the read budget) lives in signoff/igurin_array.toml.
     - SIGNOFF PASS of the array's configuration
     - met: SIGNOFF PASS of signoff/igurin_array.toml in the run of 33096fb
   * - L5
     - medium
     - The deep-standby budget left nothing for the always-on gates, of which the Q isolation drivers at pin strength alone would leak 0.14 to 0.29 uA.
     - The always-on gates were budgeted first. Q is held by the cleared output latches and 0.5 um pull-downs, so no PMOS at pin strength sits between VDD and a low Q; the domain leaks 96 nA at ff_hot, 15% of what the array leaves.
     - deep_standby at ff_hot split by block
     - met: 0.958 uA at ff_hot, of which the always-on domain and header 96 nA (design notes, leakage of the always-on domain)
   * - D1
     - medium
     - The datasheet gave CE 0 ns setup from a testbench that holds CE high; CE rising at the CLK edge lost the access.
     - CE's setup is the least lead run: 3 ns rising, 10 ns falling.
     - cycle_6ns; pattern
     - met

One finding was refuted. A reviewer held that the offset bisection draws a new mismatch sample at every reset. An operating-point run of one sg13_lv_nmos under the kit's mismatch section, with alterparam and reset between three steps, gave the same current three times for each seed, so a run keeps its sample. The known-answer bench that the reviewer proposed is kept: sa_known plants an offset of 15 mV in each sign and must recover it within 0.5 mV (rows sa_known_positive and sa_known_negative).
