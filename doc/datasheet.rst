igurin datasheet
================

igurin is a 32-byte single-port SRAM macro for the always-on domain of a battery-backed microcontroller on IHP SG13G2. It stores 32 words of 8 bits in a 16 by 16 array of full-CMOS 6T cells on the kit's thin-oxide sg13_lv devices, with 2:1 column muxing, and runs from one supply of 1.08 to 1.32 V between -40 and 105 C. Each bit is read by a cascaded sense amplifier, a current-mirror first stage that takes the data lines and drives a PMOS cross-coupled second stage. Sense enable is timed by an inverter chain in the control, and the MARGIN pin moves it forward to 70% of its nominal delay so that a production tester can reject columns whose offset has little slack. The cell and the 16 by 16 array are drawn, and the eight column slices are drawn as four mirrored column pairs.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Clock. Every access starts at its rising edge.
   * - CE
     - input
     - Chip enable, active high. With CE low a clock edge starts no access.
   * - WE
     - input
     - Write enable, high for a write and low for a read.
   * - A[4:0]
     - input
     - Word address. A[4:1] selects one of 16 rows and A0 the column of the 2:1 mux.
   * - D[7:0]
     - input
     - Write data.
   * - Q[7:0]
     - output
     - Read data from the output latches, held until the next read.
   * - MARGIN
     - input
     - High for margin mode, in which sense enable fires at 70% of the nominal delay. Low in normal operation.
   * - SLEEP
     - input
     - High for retention mode, in which the periphery is powered down and the array keeps its data. Low in normal operation.
   * - VDD
     - supply
     - 1.08 to 1.32 V.
   * - VSS
     - ground
     -

Operation and timing
--------------------

CE, WE, A and D are held by input latches that are transparent while CLK is low and no access is running, and that close shortly after the rising edge of CLK. A rising edge with CE high starts one access pulse. With WE low the addressed word is read, and its data is placed in the output latches and appears on Q within the access time. With WE high the data on D is written into the addressed word and Q keeps the data of the last read. Q changes only on reads.

MARGIN is a static pin. It must be set before the rising edge of the access that uses it and held until that access has ended. Margin mode is meant for screening at test, since it leaves less differential on the data lines at sense enable.

The figures in the last column are from the sign-off run of commit 33096fb over the five corners of the table in Results.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 46

   * - Parameter
     - Min
     - Max
     - Figure of the run
   * - Access time, CLK rising to Q valid
     -
     - 4.0 ns
     - 1.12 to 2.78 ns, worst at ss_cold and 105 C (extracted array and pair)
   * - Cycle time
     - 6 ns
     -
     - 0 bits wrong with writes and reads back to back at 6 ns, at every corner (extracted array and pair)
   * - CLK high time
     - 1 ns
     -
     - every edge of a 6 ns cycle with 1 ns clock phases gave a full access pulse, at every corner (schematic)
   * - CLK low time
     - 1 ns
     -
     - as for CLK high
   * - Setup of WE, A, D before CLK rising
     - 0 ns
     -
     - an input that changed up to 0.07 ns after the edge was still captured, at every corner (schematic)
   * - Setup of CE rising before CLK rising
     - 3 ns
     -
     - CE set 3 ns before the edge, the least lead of any macro testbench (the first write of the 6 ns cycle), was captured at every corner in the whole run of commit db7b365 (extracted array and pair); CE rising at the CLK edge was seen to lose the access
   * - Setup of CE falling before CLK rising
     - 10 ns
     -
     - no macro testbench lets CE fall nearer the edge than 10 ns (the idle cycles of the 50 MHz patterns, 0 bits wrong at every corner in the whole run of commit db7b365, extracted array and pair)
   * - Hold of CE, WE, A, D after CLK rising
     - 0.3 ns
     -
     - the data latches need 0.075 to 0.195 ns, worst at ss_cold (schematic)

The hold row of the specification limits the latches' own hold time to 0.3 ns, which is the figure given to the user. The specification sets no setup row. The hold testbench holds CE high, so the setup and hold figures that it prints cover the data latches (WE, A and D) alone; the 0 ns setup of WE, A and D is taken from its setup figure. CE's hold has not been timed against the 0.3 ns: the macro testbenches keep CE for at least half a cycle after the edge. CE passes through its latch and the always-on blocking gate to the cycle-start gate, whose window closes shortly after the rising edge of CLK, so CE needs a setup time that the data latches do not. The macro testbenches that change CE do so at the falling edge of CLK, half a cycle before the rising one, which sets CE's two setup rows. The patterns of the specification are run at 50 MHz.

Retention mode
--------------

The periphery (input and output latches, control and sense timer, row decoder, precharge, sense amplifiers and write drivers) runs from an internal rail VDDP, which a thick-oxide header feeds from VDD. The array and a small always-on domain stay on VDD. SLEEP high opens the header, so VDDP collapses by leakage and the macro draws little more than the array's own leakage (deep standby). While SLEEP is high, or VDDP has not yet returned, always-on gates block the start of every cycle, hold the wordline and write enables low and keep the bitlines on precharge, and an NMOS clamp on each wordline holds it low. The output latches are cleared from SLEEP rising, and Q is held low by the always-on domain once VDDP has collapsed.

SLEEP may rise only while the macro is idle, with CE low at the last rising edge of CLK and at least 5 ns (the longest access pulse and the precharge) after that edge. While SLEEP is high, CLK, CE, WE, A, D and MARGIN may take any level, and no access starts. When SLEEP falls, a weak part of the header raises VDDP, a detector closes the main header, and the bitlines precharge from their sleep level before the block is released. The first rising edge of CLK with CE high may come t_wake after SLEEP falls. Q is low from SLEEP rising until the first read after wake, and then shows that read's data. The entry and wake sequences hold no matter how long SLEEP stays high, since the wake logic starts from the collapsed state.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 46

   * - Parameter
     - Min
     - Max
     - Figure of the run
   * - SLEEP rising after the last CLK edge with CE high
     - 5 ns
     -
     - the sleep-entry testbench raises SLEEP 6 ns after an idle edge and then runs four write cycles with CE and WE high: no access pulse started, no wordline rose above 2.5 mV and no cell changed, at every corner
   * - t_wake, SLEEP falling to the first CLK edge with CE high
     - 20 ns
     -
     - 9.31 ns worst, from VDDP collapsed to 0 V at ss_cold with CLK high (7.75 ns worst from 0.5 V), with reads of words 31 and 29 at 20 ns and every cell probed correct at every corner
   * - Peak VDD current during wake
     -
     -
     - 3.23 mA worst, at tt from VDDP at 0 V (reported, no limit)
   * - Deep standby current
     -
     - 1.5 uA
     - 0.958 uA at ff_hot, 1.32 V and 105 C, after VDDP has settled

The figures above are from the whole run of commit db7b365, with the array and the column pairs extracted and every other block from its schematic. The wake from 0 V with CLK high at sf_cold gave its figures at the wake bench's 0.05 ns retry, after ngspice stopped it at its 0.1 ns step (design notes, stops with the gated rail). That run did not measure the deep standby bound at ss_cold, whose operating point failed; the bound figures of this paragraph come from ``signoff sim signoff/igurin.toml deep_standby_bound`` at every corner on commit 130cf98, which sets the unpowered periphery's nodes at 0 V, and at the four other corners they equal that run's. The highest wordline voltage during entry, sleep and wake was at most 5.7 mV at every corner, against the 50 mV that the design holds itself to. At ff_hot VDDP collapses within about 3 us, and deep standby was taken from a 6 us run. At the other corners VDDP would take far longer, so the current is bounded from a run with VDDP held at 0 V, where the header leaks with its whole drain voltage. That bound is at most 0.975 uA at the corners' supplies (ff_hot) and at most 0.702 uA with VDD at 0.8 V, and at tt it is 6.8 nA at 1.2 V and 2.8 nA at 0.8 V. The split at ff_hot is given below.

.. list-table::
   :header-rows: 1

   * - Part
     - Deep standby at ff_hot (uA)
   * - Array
     - 0.862
   * - Header and its driver
     - 0.050
   * - Blocking gates, clamps and Q pull-downs
     - 0.042
   * - SLEEP buffer and VDDP detector
     - 0.004
   * - Total
     - 0.958

In normal operation the header drops VDDP by about 30 mV at ss_cold while the sense amplifiers are on, which adds about 0.12 ns to the access time (2.891 ns at ss_cold and 105 C in the run of db7b365, against the 2.778 ns of Results, whose run predates the header).

Results
-------

The figures below come from the sign-off run of commit db7b365, the CI run of a clean clone on 2026-12-26, with the drawn cell, array and column pairs and the periphery on its gated rail VDDP behind the header (retention mode). In that run the array and the column pairs were simulated from their extracted layouts, the read noise margin from the extracted cell, and every other block from its schematic. The Source column gives, for each row, whether the testbench used the extracted blocks, the schematic or the model. The corners are tt (tt, 1.20 V, 25 C), ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 105 C), sf_cold (sf, 1.08 V, -40 C) and fs_hot (fs, 1.08 V, 105 C). Access time is run at -40, 25 and 105 C at each corner, and the worst of the three is given. A blank cell marks a corner at which the specification does not set the row.

.. list-table::
   :header-rows: 1
   :widths: 26 11 9 9 9 9 9 18

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Source
   * - Read access time (ns)
     - at most 4.0
     - 1.88
     - 2.89
     - 1.34 (-40 C stopped; 1.15 at the retry)
     - 2.27
     - 2.35
     - extracted array and pair
   * - Pattern errors, normal mode (bits)
     - 0
     - 0
     - 0
     - 0 (at the 0.05 ns retry)
     - 0
     - 0
     - extracted array and pair
   * - Pattern errors, margin mode (bits)
     - 0
     - 0
     - 0
     - 0 (at the 0.05 ns retry)
     - 0
     - 0
     - extracted array and pair
   * - Whole macro at typical, pattern errors (bits)
     - 0
     - 0
     - 
     - 
     - 
     - 
     - extracted array and pair
   * - Offset sigma, 50 samples (mV)
     - at most 12
     - 3.72
     - 3.59
     - 4.13
     - 3.67
     - 3.80
     - extracted pair and cells
   * - Offset sigma of the drawn pair, 30 samples (mV)
     - at most 12
     - 4.50
     -
     -
     -
     -
     - extracted pair
   * - Bitline differential at SAE, -40 and 105 C (mV)
     - at least 60
     - 
     - 82.0 and 83.0
     - 
     - 
     - 
     - extracted array and pair
   * - Bitline differential, worst of 20 mismatch samples (mV)
     - at least 60
     - 
     - 147.0
     - 
     - 
     - 
     - extracted array and pair
   * - Read SNM, worst of 50 samples at 1.08 V and 105 C (mV)
     - at least 100
     - 174.5
     - 193.7
     - 156.3
     - 200.4
     - 148.6
     - extracted cell
   * - Standby current (uA)
     - at most 10
     - 
     - 
     - 3.40
     - 
     - 
     - extracted array and pair
   * - Active current at 50 MHz (uA)
     - at most 200
     - 180.9
     - 
     - 
     - 
     - 
     - extracted array and pair
   * - Model access error (%)
     - at most 15
     - 4.84
     - 4.55
     - 4.70
     - 5.24
     - 5.19
     - model against extracted array and pair, model bench run
   * - Access time at typical, 25 C, stretch (ns)
     - at most 2.5
     - 1.78
     - 
     - 
     - 
     - 
     - extracted array and pair
   * - Retention at 0.8 V, stretch (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted pair

In that run ngspice stopped some runs with "timestep too small", a fault of the simulator and the kit's compiled PSP103 model traced in the design notes (cause of the time step collapse). The pattern, the access and the wake testbenches repeat a stopped run once at a 0.05 ns maximum step and print the step that gave their figures. All four pattern segments at ff_hot stopped at 0.1 ns at the end of an access pulse and read 0 bits wrong at the retry; the other sixteen completed at 0.1 ns. The access run at ff_hot and -40 C stopped too, when the access deck had no retry yet, so the run gave no access row; run again at 0.05 ns by signoff sim it gave 1.152 ns, and the access deck now runs through the retry. The header adds about 0.11 ns to the worst access time (2.89 against 2.78 ns before the retention mode), and the model's error grew from at most 1.71% to 5.24% because the model's block decks have no header.

Area and energy
---------------

The cell, the array and the column pairs are drawn. The periphery (input and output latches, control and sense timer, row decoder) is not drawn yet, and its area is estimated from its 679 devices at the drawn pair's 9.6 um2 a device.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area (um2)
   * - 6T cell, tile
     - 3.0 by 3.105 um
     - 9.3
   * - Array, 16 by 16 cells
     - 48.7 by 49.945 um
     - 2,432
   * - Column pairs, four
     - 48.0 by 91.54 um
     - 4,394
   * - Periphery, estimate
     -
     - 6,500
   * - Macro, estimate
     -
     - 13,300

The supply energy of one cycle at tt, 1.2 V and 25 C, at 50 MHz, is 5.80 pJ for a read and 3.00 pJ for a write, each the supply voltage times the charge drawn over the 20 ns from the input change before the cycle's clock edge, averaged over four reads and four writes of the active testbench (sign-off run of commit 33096fb). Their mean is the 183.3 uA of the active current row.

Plots
-----

The PNG files below are drawn by the plot script of the datasheet from small tables kept next to them, which hold the figures of the runs named in each caption.

.. figure:: plots/access_temperature.png

   Read access time against temperature at each process and supply of the corners, with the 4.0 ns limit. Each corner keeps its process, supply and passives while the temperature is swept. Run of commit 33096fb, extracted array and pair.

The slow corner at 1.08 V sets the access time at every temperature, and the access time rises with temperature at every corner, by 0.18 ns at ss_cold from -40 to 105 C.

.. figure:: plots/line_differential.png

   Data line differential against time after ACT at each corner, from the model's line with the cell current, line capacitance and saturation of each corner. Circles mark the nominal SAE tap and triangles the margin tap. The horizontal line is the 60 mV limit of the bitline differential row. Model bench of the sign-off run of commit 33096fb, model.

In the model the margin tap leaves at least 103 mV at every corner (sf_cold). The limit row is judged on the transistors, which give less. At ss_cold and -40 C the bitline differential testbench gives 206.6 mV at the nominal tap and 82.5 mV at the margin tap, against 210 and 107 mV in the model, whose column deck places 16 extracted cells on a bitline without the array's wiring.

.. figure:: plots/error_rate.png

   Read error rate against sense delay after ACT, the chance that an offset of the corner's sigma exceeds and opposes the data line differential at sense enable. The rate is plotted on a log scale and clipped at 1e-30. Solid vertical lines mark the nominal SAE tap and dotted lines the margin tap. Model bench of the sign-off run of commit 33096fb, model.

In the model both taps lie past the point where the rate falls below 1e-30 at every corner (at the margin tap the rate is 1e-143 or less). The model's margin-tap differential and its offset sigma are optimistic (see Model), so this slack is an upper bound.

.. figure:: plots/standby_temperature.png

   Standby current against temperature at tt and ff_hot, with the 10 uA limit. Runs of ``signoff sim signoff/igurin.toml standby --corner tt --at temp=-40,25,105`` and the same with ``--corner ff_hot``, each with ``-j 2`` and its own output folder, on 2026-12-25, on commit 33096fb. Extracted array and pair.

The standby current grows about 45 times from -40 to 105 C at ff_hot and stays below 10 uA. The ff_hot figure at 105 C (3.28 uA) repeats that of the sign-off run.

.. figure:: plots/wake.png

   Wake from a collapsed VDDP at ss_cold and -40 C: VDDP rises through the weak header to the detector's threshold, the main header closes, the bitlines follow VDDP on precharge, and the block falls. The first read opens WL15 at 21 ns. A copy of the wake testbench from a collapsed VDDP with the clock low, which writes its waveforms, run by signoff sim at ss_cold on commit 2975d29. Extracted array and pair.

.. figure:: plots/deep_standby_temperature.png

   Deep standby bound with VDDP held at 0 V against temperature, at tt and ff_hot, at each corner's supply (solid) and at 0.8 V (dashed), with the 1.5 uA limit. Runs of ``signoff sim signoff/igurin.toml deep_standby_bound --corner tt --at temp=-40,25,85,105`` and the same with ``--corner ff_hot``, on commit 9cbaa2c. Extracted array and pair.

The bound at ff_hot and 105 C (0.975 uA) lies 17 nA above the settled deep standby of the same corner, and it falls about 60 times from 105 to -40 C.

.. figure:: igurin_column_pair.png

   The drawn column pair, two mirrored column slices with their sense amplifiers, precharge, mux and write drivers.

.. figure:: igurin_array.png

   The drawn 16 by 16 array, rows mirrored about their shared rails, with the metal4 bitline ports at its bottom edge.

Model
-----

The Python model of the read path predicts the access time and the read error rate at each corner from block runs at the same corner. The model bench runs each block in ngspice and fits the model to them:

- the control and row decoder with their loads, for CLK to ACT and ACT to the wordline, to SAE and to LE in normal and margin mode;
- one column of the extracted pair, for the cell read current and the data line capacitance, and a read against time with the cell of the neighbouring column on the same wordline holding the opposite value, for the line's saturation and delay;
- the sense amplifier held at 50, 100, 200 and 400 mV, for SAE to SO, fitted as a logarithm of the differential;
- the first stage at its operating point, for the gm and gds that set the offset sigma from the kit's mismatch coefficients;
- the output latch, for SO to Q and LE to Q.

The access time is CLK to ACT plus the later of two paths, SAE with its sense time and SO to Q, and LE with LE to Q. The read error rate is the chance that the offset, taken as normally distributed with the model's sigma, opposes the data line differential at sense enable and exceeds it. The bench also runs the macro's own read at the corner, with the extracted pairs, and the error of the model is taken against it.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Model access time (ns)
     - 2.125
     - 3.342
     - 1.618
     - 2.625
     - 2.797
   * - Transistor access time (ns)
     - 2.135
     - 3.323
     - 1.644
     - 2.639
     - 2.805
   * - Access error (%)
     - 0.46
     - 0.58
     - 1.57
     - 0.55
     - 0.31
   * - Data line differential at SAE, nominal and margin (mV)
     - 288 and 192
     - 221 and 163
     - 331 and 199
     - 240 and 159
     - 260 and 189
   * - Offset sigma (mV)
     - 3.22
     - 3.26
     - 3.14
     - 2.89
     - 5.30

The figures are from the model bench run of 2026-12-24 (signoff sim of the model bench at every corner). Each corner is run at its own temperature, and the transistor access times equal those of the run of commit 42a0fba at the same corner and temperature. The model meets the 15% row at every corner, with errors of at most 1.57%. Its data line differential at ss_cold is 1.17 times the worst bit of the bitline differential testbench in the macro at the nominal tap and 1.38 times at the margin tap, and its offset sigma is below that of the 50-sample mismatch runs of the schematic slice at every corner but fs_hot (5.30 against 4.51 mV there), so its read error rates are optimistic. At tt its 3.22 mV is close to the 3.12 mV of the drawn pair's own 30 samples.
