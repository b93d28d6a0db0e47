Crossings
=========

The corners ss_cold and ff_hot pair slow transistors with the cold end, the low supply and worst-case passives, and fast transistors with the hot end, the high supply and best-case passives. The crossings below break those pairings. Each block's shortest bench is run once at each of them, without mismatch, and every figure that a row of the configuration bounds is judged against that row, also where the row itself names fewer corners. A run that ngspice stops, or that prints no figure, counts as stopped. The slow, cold, 1.08 V crossing is the locked corner ss_cold and is run in CI. The macro's bench is its shortest run that both writes and reads, and the control has two benches of about the same cost, which are both run.

The circuits contain no kit resistor, capacitor or bipolar device. Their wire loads are plain capacitors, and the extracted wiring of a drawn cell has one value at every corner. The crossings of passives against transistors therefore change nothing in these netlists.

The runs below were made on 2026-12-24 at commit 9eb18dc, on the schematics, with igurin_column_pair from its extracted layout. ``make crossings`` repeats them and rewrites this page.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives (res, cap, hbt)
   * - ff_hot_low
     - ff
     - 1.08
     - 105
     - bcs, bcs, bcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs, bcs, bcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 105
     - wcs, wcs, wcs

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - What it runs
   * - bitcell
     - snm
     - read noise margin of one cell
   * - precharge, column mux and write driver
     - write_margin
     - one bit written through the mux into a loaded column
   * - sense amplifier
     - sa_op
     - operating point and gain of the cascade
   * - row decoder
     - decoder
     - all 16 addresses with wordline loads
   * - input latch
     - hold
     - hold time after the rising clock edge
   * - output latch
     - standby_split
     - standby current of each block with the output latches holding (their reads are in cycle_6ns)
   * - sense timer and control
     - control
     - access pulse, sense delay and margin ratio
   * - sense timer and control
     - short_cycle
     - pulses at the 6 ns cycle
   * - macro
     - cycle_6ns
     - writes and reads back to back at the 6 ns cycle

Results
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Crossing
     - Row
     - Figure
     - Limit
     - Result
   * - bitcell
     - snm
     - ff_hot_low
     - read_snm
     - 194.8 mV
     - at least 100 mV
     - met
   * - bitcell
     - snm
     - ss_cold_bcs
     - read_snm
     - 257.1 mV
     - at least 100 mV
     - met
   * - bitcell
     - snm
     - ff_hot_wcs
     - read_snm
     - 216.8 mV
     - at least 100 mV
     - met
   * - precharge, column mux and write driver
     - write_margin
     - ff_hot_low
     - write_time
     - 0.06265 ns
     - at most 0.75 ns
     - met
   * - precharge, column mux and write driver
     - write_margin
     - ss_cold_bcs
     - write_time
     - 0.09751 ns
     - at most 0.75 ns
     - met
   * - precharge, column mux and write driver
     - write_margin
     - ff_hot_wcs
     - write_time
     - 0.04506 ns
     - at most 0.75 ns
     - met
   * - sense amplifier
     - sa_op
     - ff_hot_low
     - sa_op_saturation
     - -116.2 mV
     - at least 50 mV
     - missed
   * - sense amplifier
     - sa_op
     - ff_hot_low
     - sa_op_saturation_low
     - 83.68 mV
     - at least 50 mV
     - met
   * - sense amplifier
     - sa_op
     - ff_hot_low
     - sa_op_gain
     - 3.621
     - at least 3
     - met
   * - sense amplifier
     - sa_op
     - ff_hot_low
     - sa_op_gain_low
     - 3.266
     - at least 3
     - met
   * - sense amplifier
     - sa_op
     - ff_hot_low
     - sa_op_s1_headroom
     - 529.4 mV
     - at least 100 mV
     - met
   * - sense amplifier
     - sa_op
     - ff_hot_low
     - sa_op_s1_headroom_low
     - 537.6 mV
     - at least 100 mV
     - met
   * - sense amplifier
     - sa_op
     - ss_cold_bcs
     - sa_op_saturation
     - -81.44 mV
     - at least 50 mV
     - missed
   * - sense amplifier
     - sa_op
     - ss_cold_bcs
     - sa_op_saturation_low
     - 131.4 mV
     - at least 50 mV
     - met
   * - sense amplifier
     - sa_op
     - ss_cold_bcs
     - sa_op_gain
     - 2.332
     - at least 3
     - missed
   * - sense amplifier
     - sa_op
     - ss_cold_bcs
     - sa_op_gain_low
     - 0.6305
     - at least 3
     - missed
   * - sense amplifier
     - sa_op
     - ss_cold_bcs
     - sa_op_s1_headroom
     - 142.7 mV
     - at least 100 mV
     - met
   * - sense amplifier
     - sa_op
     - ss_cold_bcs
     - sa_op_s1_headroom_low
     - 149.1 mV
     - at least 100 mV
     - met
   * - sense amplifier
     - sa_op
     - ff_hot_wcs
     - sa_op_saturation
     - -112.8 mV
     - at least 50 mV
     - missed
   * - sense amplifier
     - sa_op
     - ff_hot_wcs
     - sa_op_saturation_low
     - 90.01 mV
     - at least 50 mV
     - met
   * - sense amplifier
     - sa_op
     - ff_hot_wcs
     - sa_op_gain
     - 3.91
     - at least 3
     - met
   * - sense amplifier
     - sa_op
     - ff_hot_wcs
     - sa_op_gain_low
     - 4.075
     - at least 3
     - met
   * - sense amplifier
     - sa_op
     - ff_hot_wcs
     - sa_op_s1_headroom
     - 739 mV
     - at least 100 mV
     - met
   * - sense amplifier
     - sa_op
     - ff_hot_wcs
     - sa_op_s1_headroom_low
     - 745.3 mV
     - at least 100 mV
     - met
   * - row decoder
     - decoder
     - ff_hot_low
     - decoder_addresses
     - 0 addresses
     - at most 0 addresses
     - met
   * - row decoder
     - decoder
     - ss_cold_bcs
     - decoder_addresses
     - 0 addresses
     - at most 0 addresses
     - met
   * - row decoder
     - decoder
     - ff_hot_wcs
     - decoder_addresses
     - 0 addresses
     - at most 0 addresses
     - met
   * - input latch
     - hold
     - ff_hot_low
     - input_hold
     - 0.1136 ns
     - at most 0.3 ns
     - met
   * - input latch
     - hold
     - ss_cold_bcs
     - input_hold
     - 0.1947 ns
     - at most 0.3 ns
     - met
   * - input latch
     - hold
     - ff_hot_wcs
     - input_hold
     - 0.07508 ns
     - at most 0.3 ns
     - met
   * - output latch
     - standby_split
     - ff_hot_low
     - standby_array
     - 0.8335 uA
     - at most 4 uA
     - met
   * - output latch
     - standby_split
     - ff_hot_low
     - standby_periphery
     - 1.409 uA
     - at most 4 uA
     - met
   * - output latch
     - standby_split
     - ss_cold_bcs
     - standby_array
     - 0.0002394 uA
     - at most 4 uA
     - met
   * - output latch
     - standby_split
     - ss_cold_bcs
     - standby_periphery
     - 0.001118 uA
     - at most 4 uA
     - met
   * - output latch
     - standby_split
     - ff_hot_wcs
     - standby_array
     - 0.9735 uA
     - at most 4 uA
     - met
   * - output latch
     - standby_split
     - ff_hot_wcs
     - standby_periphery
     - 1.705 uA
     - at most 4 uA
     - met
   * - sense timer and control
     - control
     - ff_hot_low
     - control_act_width_max
     - 2.23 ns
     - at most 4 ns
     - met
   * - sense timer and control
     - control
     - ff_hot_low
     - control_act_width_min
     - 2.23 ns
     - at least 1.5 ns
     - met
   * - sense timer and control
     - control
     - ff_hot_low
     - control_sae_high
     - 1.635 ns
     - at least 0.6 ns
     - met
   * - sense timer and control
     - control
     - ff_hot_low
     - control_sae_high_margin
     - 1.934 ns
     - at least 0.6 ns
     - met
   * - sense timer and control
     - control
     - ff_hot_low
     - control_margin_ratio_min
     - 0.7177
     - at least 0.65
     - met
   * - sense timer and control
     - control
     - ff_hot_low
     - control_margin_ratio_max
     - 0.7177
     - at most 0.75
     - met
   * - sense timer and control
     - control
     - ss_cold_bcs
     - control_act_width_max
     - 3.457 ns
     - at most 4 ns
     - met
   * - sense timer and control
     - control
     - ss_cold_bcs
     - control_act_width_min
     - 3.457 ns
     - at least 1.5 ns
     - met
   * - sense timer and control
     - control
     - ss_cold_bcs
     - control_sae_high
     - 2.533 ns
     - at least 0.6 ns
     - met
   * - sense timer and control
     - control
     - ss_cold_bcs
     - control_sae_high_margin
     - 2.971 ns
     - at least 0.6 ns
     - met
   * - sense timer and control
     - control
     - ss_cold_bcs
     - control_margin_ratio_min
     - 0.7234
     - at least 0.65
     - met
   * - sense timer and control
     - control
     - ss_cold_bcs
     - control_margin_ratio_max
     - 0.7234
     - at most 0.75
     - met
   * - sense timer and control
     - control
     - ff_hot_wcs
     - control_act_width_max
     - 1.62 ns
     - at most 4 ns
     - met
   * - sense timer and control
     - control
     - ff_hot_wcs
     - control_act_width_min
     - 1.62 ns
     - at least 1.5 ns
     - met
   * - sense timer and control
     - control
     - ff_hot_wcs
     - control_sae_high
     - 1.187 ns
     - at least 0.6 ns
     - met
   * - sense timer and control
     - control
     - ff_hot_wcs
     - control_sae_high_margin
     - 1.402 ns
     - at least 0.6 ns
     - met
   * - sense timer and control
     - control
     - ff_hot_wcs
     - control_margin_ratio_min
     - 0.7148
     - at least 0.65
     - met
   * - sense timer and control
     - control
     - ff_hot_wcs
     - control_margin_ratio_max
     - 0.7148
     - at most 0.75
     - met
   * - sense timer and control
     - short_cycle
     - ff_hot_low
     - short_cycle
     - 0 edges
     - at most 0 edges
     - met
   * - sense timer and control
     - short_cycle
     - ss_cold_bcs
     - short_cycle
     - 0 edges
     - at most 0 edges
     - met
   * - sense timer and control
     - short_cycle
     - ff_hot_wcs
     - short_cycle
     - 0 edges
     - at most 0 edges
     - met
   * - macro
     - cycle_6ns
     - ff_hot_low
     - short_cycle_macro
     - 0 bits
     - at most 0 bits
     - met
   * - macro
     - cycle_6ns
     - ss_cold_bcs
     - short_cycle_macro
     - 0 bits
     - at most 0 bits
     - met
   * - macro
     - cycle_6ns
     - ff_hot_wcs
     - short_cycle_macro
     - 0 bits
     - at most 0 bits
     - met

CPU time
--------

Total analysis time that ngspice reports for each run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - CPU (s)
   * - snm
     - ff_hot_low
     - 0
   * - snm
     - ss_cold_bcs
     - 0
   * - snm
     - ff_hot_wcs
     - 0
   * - write_margin
     - ff_hot_low
     - 13
   * - write_margin
     - ss_cold_bcs
     - 14
   * - write_margin
     - ff_hot_wcs
     - 14
   * - sa_op
     - ff_hot_low
     - 4
   * - sa_op
     - ss_cold_bcs
     - 5
   * - sa_op
     - ff_hot_wcs
     - 4
   * - decoder
     - ff_hot_low
     - 102
   * - decoder
     - ss_cold_bcs
     - 139
   * - decoder
     - ff_hot_wcs
     - 95
   * - hold
     - ff_hot_low
     - 49
   * - hold
     - ss_cold_bcs
     - 107
   * - hold
     - ff_hot_wcs
     - 59
   * - standby_split
     - ff_hot_low
     - 46
   * - standby_split
     - ss_cold_bcs
     - 68
   * - standby_split
     - ff_hot_wcs
     - 49
   * - control
     - ff_hot_low
     - 8
   * - control
     - ss_cold_bcs
     - 7
   * - control
     - ff_hot_wcs
     - 7
   * - short_cycle
     - ff_hot_low
     - 7
   * - short_cycle
     - ss_cold_bcs
     - 7
   * - short_cycle
     - ff_hot_wcs
     - 7
   * - cycle_6ns
     - ff_hot_low
     - 206
   * - cycle_6ns
     - ss_cold_bcs
     - 279
   * - cycle_6ns
     - ff_hot_wcs
     - 194
