# igurin

igurin is a 32-byte single-port SRAM macro for the always-on domain of a battery-backed microcontroller on IHP SG13G2. It holds 32 words of 8 bits in a 16 by 16 array of full-CMOS 6T cells with 2:1 column muxing, runs from one supply of 1.08 to 1.32 V between -40 and 105 C, and returns latched read data within 4.0 ns of the rising clock edge. Its sense amplifier is a cascade of a current-mirror first stage and a PMOS cross-coupled second stage. A MARGIN pin brings sense enable forward to 70% of the nominal sense delay, so a production tester can reject columns whose offset has little slack. Every circuit is hand-written SPICE on the kit's thin-oxide sg13_lv devices. The cell, the 16 by 16 array and the eight column slices, as four mirrored pairs, are drawn by klayout.db scripts, and the macro is simulated with the extracted array and pairs.

```
            CLK CE WE MARGIN             A[4:0]          D[7:0]
                 |                          |               |
         +-------v--------+        +--------v-------+       |
         | control and    |        | input latches  |<------+
         | sense timer    |        +---+--------+---+
         +--+--+--+--+----+            |        |
  PCHB WLEN |  |  |  | SAE LE WEN      |A[4:1]  |A0, D
            |  |  |  |           +-----v------+ |
            |  |  |  +---------->| row        | |
            |  |  |   WLEN      | decoder    | |
            |  |  |             +-----+------+ |
            |  |  |              WL[15:0]     |
            |  |  |             +-----v-----------------+
            |  |  |             | 16 x 16 6T array      |  on VDD
            |  |  |             +-----+-----------------+
            |  |  |          BL, BLB [15:0]
            |  |  |   +-------------v-----------------------------+
            |  |  +-->| 8 column slices: precharge, 2:1 mux,      |
            +--+----->| cascaded sense amplifier, write driver    |
                      +-------------+-----------------------------+
                                    | SO, SOB
                            +-------v--------+
                            | output latches |---> Q[7:0]
                            +----------------+
        periphery above (not the array) on VDDP

  SLEEP   +-----------------------------------------------------+
  ------->| always-on, on VDD: SLEEP buffer, thick-oxide header |
          | VDD to VDDP, VDDP detector, blocking of the cycle   |
          | start, WLEN and WEN, wordline clamps, Q pull-downs  |
          +-----------------------------------------------------+
```

## Results

The figures below come from the whole run of commit db7b365 (.ci/run on a clean clone, 2026-12-26, 5,227 s), with the retention mode in the macro (SLEEP pin, periphery on a gated rail VDDP behind a thick-oxide header, always-on blocking, clamps and Q pull-downs; datasheet, retention mode), the cell array and the column pairs simulated from their extracted layouts, and every other block from its schematic. The cell, array and pair ended SIGNOFF PASS and the macro SIGNOFF FAIL, with 70 of 75 spec items met; the four planted faults were caught. The run failed on the access run at ff_hot and -40 C, which ngspice stopped at the end of an access pulse (mended in 03d85e5: the access deck runs through the stepped bench, whose 0.05 ns retry gave 1.152 ns in signoff sim), and on the deep standby bound at ss_cold, whose operating point did not converge (mended in 130cf98: nodesets at 0 V on the unpowered periphery; every bound row met at every corner in signoff sim); sa_op_saturation stays open, as signoff/pending lists it. No whole run has been made since those two mends. Corners are those of the specification; each row's worst corner is given.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| Read access time | at most 4.0 ns | 2.891 ns, worst of the 14 runs that completed (1.237 to 2.891 ns); ff_hot at -40 C stopped, 1.152 ns at the 0.05 ns retry in signoff sim on 03d85e5 | ss_cold, 105 C | extracted array and pair |
| Patterns, normal mode | 0 bits | 0 bits at every corner (ff_hot at the 0.05 ns retry) | | extracted array and pair |
| Patterns, margin mode | 0 bits | 0 bits at every corner (ff_hot at the 0.05 ns retry) | | extracted array and pair |
| Whole macro at typical (function_typical) | 0 bits | 0 bits, met | tt | extracted array and pair |
| Offset sigma, 50 samples | at most 12 mV | 4.13 mV (3.59 to 4.13) | ff_hot | extracted pair and cells |
| Offset sigma of the drawn pair, 30 samples | at most 12 mV | 4.50 mV | tt | extracted pair |
| Bitline differential at SAE | at least 60 mV | 81.96 mV (margin mode; 204.5 mV in normal mode) | ss_cold, -40 C | extracted array and pair |
| Bitline differential, 20 mismatch samples | at least 60 mV | 147.0 mV, worst of 20 samples | ss_cold | extracted array and pair |
| Read SNM, worst of 50 samples | at least 100 mV | 148.6 mV | fs_hot, 105 C, 1.08 V | extracted cell |
| Standby current (SLEEP low) | at most 10 uA | 3.40 uA | ff_hot | extracted array and pair |
| Active current, 50 MHz | at most 200 uA | 180.9 uA | tt | extracted array and pair |
| Deep standby current (SLEEP high, VDDP settled) | at most 1.5 uA | 0.958 uA | ff_hot | extracted array and pair |
| Deep standby bound, VDDP held at 0 V | at most 1.5 uA | 0.975 uA at ff_hot, 6.8 nA at tt; 0.702 uA at ff_hot with VDD at 0.8 V (ss_cold from signoff sim on 130cf98) | ff_hot | extracted array and pair |
| Sleep entry with the clock running | 0 cycles, 0 cells, wordlines at most 50 mV | 0 cycles, 0 cells, 2.5 mV, at every corner | ff_hot | extracted array and pair |
| Wake from VDDP at 0 V and 0.5 V, CLK high and low | 0 bits, wordlines at most 50 mV, t_wake at most 20 ns | 0 bits, 5.7 mV, 9.31 ns (0 V, CLK high; sf_cold at the 0.05 ns retry) | ss_cold | extracted array and pair |
| Bitlines when the block is released (own row) | at least 1.0 V | 1.079 V | ss_cold | extracted array and pair |
| Peak VDD current at wake (reported) | | 3.23 mA | tt | extracted array and pair |
| Model access error | at most 15% | 5.24% (4.55 to 5.24; the model's decks have no header) | sf_cold | model against the macro's access deck with the extracted array and pairs |
| Self-test testbench, three cases | 0 failures | 0 | | RTL in Icarus |
| Self-test outputs unknown after reset | 0 | 0 | | RTL in Icarus |
| Self-test routed in the kit's OpenROAD flow | 0 violations, slack at least 0 | 0 violations, setup 5.16 / 5.65 ns, hold 0.379 / 0.160 ns (slow / fast, 5% derate) | | routed netlist with its parasitics |
| Access time at typical (stretch) | at most 2.5 ns | 1.777 ns | tt, 25 C | extracted array and pair |
| Retention at 0.8 V (stretch) | 0 bits | 0 bits at every corner | | extracted array and pair |

Before the retention mode, in the `signoff run` of commit 33096fb, the access time was 2.778 ns at ss_cold and 105 C, the bitline differential 82.5 mV, the standby current 3.28 uA, the active current 183.3 uA and the model's error 1.71%.

At ss_cold, segments 1, 3 and 4 of the pattern bench stopped with "timestep too small" at all three of the bench's maximum steps (1, 0.5 and 0.25 ns), each 3.1 to 3.5 ns after a clock edge, close to the fall of SAE; segment 2 completed with 0 bits wrong. With the extracted array the pattern rows at ss_cold therefore stood in signoff/pending with a 'tool:' reason, and a stand-in rule repeated the three segments at a 0.1 ns maximum step outside CI, where all three completed with 0 bits wrong in both modes on the decks of 33096fb (doc/standin.rst). The segment decks now step at most 0.1 ns themselves, and those rows have left the list. At sf_cold segment 4 stopped at 1 ns and completed at 0.5 ns.

A run "stopped" where ngspice ended it with "timestep too small". The cause is traced in doc/design_notes.rst (cause of the time step collapse): a Newton step across the fold of a latch reaches megavolt iterates, where the kit's compiled PSP103 returns NaN, and ngspice retries every rejected step from that iterate. A stopped run gives no figure, so a row that it voids fails the run unless signoff/pending lists it with a reason that starts with 'tool:'. The two pattern rows were so listed, for ss_cold, until the segment decks moved to a 0.1 ns step; the pattern, access and wake benches now repeat a stopped run once at 0.05 ns and print the step that gave their figures, and the other macro decks have no retry. Every mismatch sample completed in the run of 33096fb, so `make standin` (sample 14 of the mismatch run, doc/standin.rst) is kept only for a later stop.

The review rows of signoff/igurin.toml are met at every corner, except the input pair's saturation margin at the precharge level (-40.2 mV at ss_cold and -109.0 mV at fs_hot against +50 mV), which stays open in signoff/pending and is recorded as out of reach with its three attempts (doc/attempts/). The history shift is 0.483 mV at ss_cold against 6 mV. The margin ratio in the macro is 0.688 to 0.711 against 0.65 to 0.75 (bl_diff at every corner), and in the control bench with its own light loads 0.655 to 0.671 against 0.65.

The read was retimed on the extracted pair and array (design notes, read retimed on the extracted pair). PCHB is released before the wordline rises (PCHB at 1.023 V of 1.08 V when the wordline crosses mid-swing at ss_cold and 105 C, and at 0.93 of the supply or more at every corner), and the nominal sense tap comes about 0.2 ns earlier at a 0.70 ratio. In the access run at ss_cold and 105 C the read takes 0.510 ns from CLK to the release of PCHB, 0.192 ns to the far wordline, 0.699 ns to SAE, 0.942 ns to SO and 0.436 ns to Q. The margin-mode differential at ss_cold is 82.5 mV (-40 C) and 83.4 mV (105 C), near the floor of 80 mV set for it, and 74.6 mV at sf_cold. The aims of 2.6 ns for the access time and 170 uA for the active current are missed (2.778 ns, 183.3 uA), since the extracted array's bitlines carry about twice the estimate that the timing was first set on.

The cell, the array and the column pair are drawn by klayout.db scripts (`make layout`, commit 33096fb):

| Block | Size | Checks |
|---|---|---|
| 6T cell | 3.0 by 3.105 um tile, 9.3 um2 (bounding box 3.0 by 3.62 um with the shared rails, 10.86 um2) | DRC 0, LVS match, LU.b and wide metal 0, read SNM 148.6 mV worst of 50 samples over five corners |
| 16 by 16 array | 48.7 by 49.945 um, 2,432.3 um2 | DRC 0, LVS of 1,536 devices, LU.b and wide metal 0, bitline load at most 18.5 fF against 23 fF |
| column pair (four columns) | 12.0 by 91.54 um, 1,098.5 um2 | DRC 0, LVS, LU.b and wide metal 0, pair offset sigma 4.50 mV |

Each cell carries a substrate and an n-well tie under its rails, and a VSS track runs on every column edge. The array's bitline ports sit on the pair's metal4 port places, so the four pairs abut below it. From the extractions (`make parasitics` on commit 01fcc0d, whose layout scripts are those of 33096fb): a bitline has 15.2 fF of wiring in the array and 14.5 fF in the pair, and at most 0.471 fF of coupling to the neighbouring columns' bitlines over array and pair together (0.254 fF in the array, target 1 fF). A wordline has 17.3 to 19.6 fF of wiring and 36.7 ohm from its port to the far gate, an RC under 1 ps. A data line couples at most 0.127 fF to a bitline that it does not select, and every true and complement pair of the pair is within 2.2%. The macro's area is about 13,300 um2 (0.0133 mm2) as estimated: array 2,432 um2, four pairs 4,394 um2, and about 6,500 um2 for the periphery, which is not drawn yet (679 devices at the drawn pair's 9.6 um2 a device). The pair misses its aim of 90 um in height by 1.54 um, since the kick devices were lengthened after its height was first recorded.

![Cell](doc/igurin_bitcell.png) ![Array](doc/igurin_array.png)

![Column pair](doc/igurin_column_pair.png)

## Running

The main job simulates the typical pattern run (every word written and read with the checkerboard and its inverse, in normal and margin mode):

    make pattern

The pattern bench is a command bench, benches/pattern.py. It runs four segment decks (benches/pattern_1.sp to pattern_4.sp) side by side, one single-threaded ngspice process each, and prints the bit errors summed over the segments. Each segment starts from initial conditions on every cell and latch and writes and reads back eight words. A segment that ngspice stops is run again at a maximum step of 0.05 ns, in place of the deck's 0.1 ns, and the bench prints the step that gave each segment's figures. It fails when a segment stops at both steps.

The four wake decks run the same way through benches/stepped.py, one deck a bench: a deck that ngspice stops at its 0.1 ns step is run once more at 0.05 ns, and the bench prints the deck's figures with the step that gave them (tmax_ns). The retry itself is in scripts/command_bench.py, which both benches use.

The tests regenerate the netlists, draw the cell, the array and the column pair into build/, run the project's own tests, run `signoff run` on each configuration in signoff/ (signoff/igurin.toml for the macro, and signoff/igurin_bitcell.toml, signoff/igurin_array.toml and signoff/igurin_column_pair.toml for the drawn blocks) and print the list of open items:

    make test

The model of the read path is run at every corner by `make model`, which prints its parameters, its access time and the transistors' beside it. The march C- self-test logic is simulated by `make bist` (the self-checking testbench and the reset test in Icarus) and taken through the kit's OpenROAD flow by `make bist-flow`, which times the routed block at the slow and fast Liberty corners and works in build/bist/flow/. The datasheet's plots are redrawn from the tables in doc/plots/ by `make datasheet`. The macro decks start from operating points recorded at tt in benches/start/; after a change to a circuit, `make start` records them again and regenerates the decks, and each deck prints start_wrong, the count of state nodes that its operating point left off their intended level (design notes, solver and start of the macro decks).

The cell, the array and the pair are drawn by `make layout`, and their pictures by `make doc/igurin_bitcell.png`, `make doc/igurin_array.png` and `make doc/igurin_column_pair.png`. `make parasitics` extracts the pair and the array. For the pair it prints the couplings of each data line to the bitlines that it does not select and of each bitline to the other column's bitlines, and the capacitance of the true and complement net of every differential pair, against their targets (at most 1 fF, within 3%). For the array it prints each bitline's wiring capacitance, its coupling to the neighbouring columns' bitlines over array and pair together (at most 1 fF), and each wordline's capacitance, resistance and RC. The crossings of the corner ranges, which are run outside CI, are repeated by `make crossings`, which rewrites doc/crossings.rst. Sample 14 of the mismatch run of the bitline differential, which ngspice stopped in earlier runs, is repeated outside CI at a 0.1 ns maximum step by `make standin`, which writes the sample's dv_mv to build/standin/dv_mv.txt. The attempts are listed in doc/standin.rst.

`signoff` is a required tool. It judges every row of the specification over the corners, and only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

In the run of commit 33096fb, `.ci/run` on a clean clone took 2,917 s (48.6 minutes) on 8 cores, with the four configurations side by side: the macro's `signoff run` for 2,766 s, the pair's for 210 s, the array's for 137 s and the cell's for 89 s. The whole machine was busy for 22,584 s of CPU over the run (from /proc/stat), of which about 1,500 s went to other runs beside it (a standby sweep, control_start and the first minutes of the pattern stand-in), so the aim of 18,000 s is still missed. Each completed pattern segment took 523 to 588 s of CPU, as with the schematic array (539 to 619 s in the run of 2320a4f), and the stopped segments at ss_cold ran 67 to 1,208 s of analysis time each before they stopped. The specification aims at 30 minutes for CI. That aim is not met, because the pattern's 200 cycles at five corners, on about 2,700 PSP transistors, take about 25 minutes of all 8 cores, at about 6 Newton iterations a nanosecond of simulated time.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block; igurin_array.sp is generated by scripts/gen_array.py |
| benches/ | ngspice testbenches and the pattern bench's runner; the macro benches are generated by scripts/gen_benches.py, and the two offset benches by scripts/gen_offset.py |
| scripts/ | netlist and bench generators, the steps shared by the command benches, the crossings runner, the parasitics reports of the drawn pair and array and the own measurement of two kit layout rules |
| layout/ | the klayout.db scripts of the cell, the array and the column pair, and the script of their pictures |
| signoff/ | the configurations, the locked limits and the list of open items |
| crossings/ | the configuration of the crossing corners, run by `make crossings` |
| doc/ | datasheet, design notes, the design review, the crossings, the stand-in runs and the layout picture |
| model/ | the Python model of the read path, its command bench and its block decks in model/decks/ |
| rtl/ | the march C- self-test logic, its testbenches and macro model in rtl/tb/, and their runner |
| flow/ | the OpenROAD flow configuration, constraints and runner of the self-test logic |
| tests/ | the project's own tests, with test decks in tests/cases/ and planted faults in tests/faults/ |

## Packages

python3 with numpy, scipy, matplotlib, pytest and the klayout module, KLayout, ngspice, Icarus Verilog, Yosys, OpenROAD-flow-scripts under $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT and signoff. `.ci/run` installs the Python packages with pip and GNU make and rsync with apt. The simulators, the flow and signoff come with the machine, and `.ci/run` stops if one is missing.
