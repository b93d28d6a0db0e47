igurin datasheet
================

igurin is a 32-byte single-port SRAM macro for the always-on domain of a battery-backed microcontroller on IHP SG13G2. It stores 32 words of 8 bits in a 16 by 16 array of full-CMOS 6T cells on the kit's thin-oxide sg13_lv devices, with 2:1 column muxing, and runs from one supply of 1.08 to 1.32 V between -40 and 105 C. Each bit is read by a cascaded sense amplifier, a current-mirror first stage that takes the data lines and drives a PMOS cross-coupled second stage. Sense enable is timed by an inverter chain in the control, and the MARGIN pin moves it forward to 70% of its nominal delay so that a production tester can reject columns whose offset has little slack. The eight column slices are drawn as four mirrored column pairs.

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

The figures in the last column are from the sign-off run of commit 2320a4f over the five corners of the table in Results.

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
     - 1.20 to 2.98 ns, worst at ss_cold and 105 C (extracted pair)
   * - Cycle time
     - 6 ns
     -
     - 0 bits wrong with writes and reads back to back at 6 ns, at every corner (extracted pair)
   * - CLK high time
     - 1 ns
     -
     - every edge of a 6 ns cycle with 1 ns clock phases gave a full access pulse, at every corner (schematic)
   * - CLK low time
     - 1 ns
     -
     - as for CLK high
   * - Setup of CE, WE, A, D before CLK rising
     - 0 ns
     -
     - an input that changed up to 0.07 ns after the edge was still captured, at every corner (schematic)
   * - Hold of CE, WE, A, D after CLK rising
     - 0.3 ns
     -
     - the latches need 0.075 to 0.195 ns, worst at ss_cold (schematic)

The hold row of the specification limits the latches' own hold time to 0.3 ns, which is the figure given to the user. The specification sets no setup row, and the 0 ns above is taken from the setup figure that the hold testbench prints. The patterns of the specification are run at 50 MHz.

Results
-------

The figures below come from the sign-off run of commit 2320a4f, the CI run of a clean clone on 2026-12-25, with the redrawn column pair and its mirror gates pulled up between reads. In that run the column pairs were simulated from their extracted layout and every other block from its schematic. The Source column gives, for each row, whether the testbench used the extracted pair, the schematic or the model. The corners are tt (tt, 1.20 V, 25 C), ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 105 C), sf_cold (sf, 1.08 V, -40 C) and fs_hot (fs, 1.08 V, 105 C). Access time is run at -40, 25 and 105 C at each corner, and the worst of the three is given. A blank cell marks a corner at which the specification does not set the row.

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
     - 1.95
     - 2.98
     - 1.39
     - 2.33
     - 2.41
     - extracted pair
   * - Pattern errors, normal mode (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted pair
   * - Pattern errors, margin mode (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted pair
   * - Whole macro at typical, pattern errors (bits)
     - 0
     - 0
     -
     -
     -
     -
     - extracted pair
   * - Offset sigma, 50 samples (mV)
     - at most 12
     - 3.83
     - 3.73
     - 4.16
     - 3.80
     - 3.86
     - extracted pair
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
     - 146.3 and 130.7
     -
     -
     -
     - extracted pair
   * - Bitline differential, worst of 20 mismatch samples (mV)
     - at least 60
     -
     - 235.0
     -
     -
     -
     - extracted pair
   * - Read SNM, worst of 50 samples at 1.08 V and 105 C (mV)
     - at least 100
     - 171.9
     - 190.9
     - 154.3
     - 197.8
     - 146.4
     - schematic
   * - Standby current (uA)
     - at most 10
     -
     -
     - 3.18
     -
     -
     - extracted pair
   * - Active current at 50 MHz (uA)
     - at most 200
     - 177.6
     -
     -
     -
     -
     - extracted pair
   * - Model access error (%)
     - at most 15
     - 1.95
     - 0.73
     - 2.07
     - 1.87
     - 1.73
     - model against extracted pair, model bench run
   * - Access time at typical, 25 C, stretch (ns)
     - at most 2.5
     - 1.84
     -
     -
     -
     -
     - extracted pair
   * - Retention at 0.8 V, stretch (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted pair

Every pattern segment completed in the run of 2320a4f, at every corner, one of them (segment 4 at ss_cold) at the bench's second maximum step of 0.5 ns, and all 20 samples of the mismatch run of the bitline differential completed; in the run of d7b050d, sample 14 of that run stopped with "timestep too small" at 13.3 ns. The cause lies in ngspice and the kit's compiled PSP103 model and is traced in the Design notes, section Cause of the time step collapse. The bitline differential row takes the smaller of the normal and margin mode differentials, which is the margin one (283.3 and 280.6 mV in normal mode at -40 and 105 C). The mismatch row is run in normal mode. The standby current splits into 0.97 uA for the array and 2.25 uA for the periphery blocks in the same run (standby_split at ff_hot). The model row and the rows of the march C- self-test logic are from the same run: the self-test's testbench gave 0 failures, its reset test in Icarus 0 unknown outputs, and the routed block 0 violations with setup slack of 5.16 and 5.65 ns and hold slack of 0.379 and 0.160 ns at the slow and fast corners with a 5% derate. The plots and the Model section below are from the runs named in their captions, before the pair was redrawn, and were not drawn again.

Plots
-----

The PNG files below are drawn by the plot script of the datasheet from small tables kept next to them, which hold the figures of the runs named in each caption.

.. figure:: plots/access_temperature.png

   Read access time against temperature at each process and supply of the corners, with the 4.0 ns limit. Each corner keeps its process, supply and passives while the temperature is swept. Run of commit 42a0fba, extracted pair.

The slow corner at 1.08 V sets the access time at every temperature, and the access time rises with temperature at every corner, by 0.16 ns at ss_cold from -40 to 105 C.

.. figure:: plots/line_differential.png

   Data line differential against time after ACT at each corner, from the model's line with the cell current, line capacitance and saturation of each corner. Circles mark the nominal SAE tap and triangles the margin tap. The horizontal line is the 60 mV limit of the bitline differential row. Model bench run of 2026-12-24, model.

In the model the margin tap leaves at least 159 mV at every corner. The limit row is judged on the transistors, which give less. At ss_cold and -40 C the bitline differential testbench gives 189.7 mV at the nominal tap and 118.4 mV at the margin tap, against 221 and 163 mV in the model.

.. figure:: plots/error_rate.png

   Read error rate against sense delay after ACT, the chance that an offset of the corner's sigma exceeds and opposes the data line differential at sense enable. The rate is plotted on a log scale and clipped at 1e-30. Solid vertical lines mark the nominal SAE tap and dotted lines the margin tap. Model bench run of 2026-12-24, model.

In the model both taps lie well past the point where the rate falls below 1e-30 at every corner, the margin tap by at least 0.15 ns (ff_hot). The model's margin-tap differential and its offset sigma are optimistic (see Model), so this slack is an upper bound.

.. figure:: plots/standby_temperature.png

   Standby current against temperature at tt and ff_hot, with the 10 uA limit. Runs of ``signoff sim signoff/igurin.toml standby --corner tt --at temp=-40,25,105`` and the same with ``--corner ff_hot``, each with ``-j 2`` and its own output folder, on 2026-12-24, in the working tree of commit 1749403, whose circuits and testbenches are those of 42a0fba. Extracted pair.

The standby current grows about 45 times from -40 to 105 C at ff_hot and stays below 10 uA. The ff_hot figure at 105 C (2.63 uA) repeats that of the sign-off run.

.. figure:: igurin_column_pair.png

   The drawn column pair, two mirrored column slices with their sense amplifiers, precharge, mux and write drivers.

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
