# igurin

igurin is a 32-byte single-port SRAM macro for the always-on domain of a battery-backed microcontroller on IHP SG13G2. It holds 32 words of 8 bits in a 16 by 16 array of full-CMOS 6T cells with 2:1 column muxing, runs from one supply of 1.08 to 1.32 V between -40 and 105 C, and returns latched read data within 4.0 ns of the rising clock edge. Its sense amplifier is a cascade of a current-mirror first stage and a PMOS cross-coupled second stage. A MARGIN pin brings sense enable forward to 70% of the nominal sense delay, so a production tester can reject columns whose offset has little slack. Every circuit is hand-written SPICE on the kit's thin-oxide sg13_lv devices. The eight column slices are drawn as four mirrored pairs by a klayout.db script, and the macro is simulated with the extracted pairs.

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
            |  |  |             | 16 x 16 6T array      |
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
```

## Results

The transistor, model and self-test figures below come from the `signoff run` of commit 2320a4f (the .ci/run of a clean clone, 2026-12-25), with the column pairs simulated from their extracted layout and every other block from its schematic. That run ended SIGNOFF OPEN for the macro, with only the row of signoff/pending failing, and SIGNOFF PASS for the drawn pair. Corners are those of the specification (tt, ss_cold, ff_hot, sf_cold, fs_hot). The datasheet, doc/datasheet.rst, gives pins, timing, the results at each corner and the main curves.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| Read access time | at most 4.0 ns | 2.975 ns, worst of 15 runs (1.205 to 2.975 ns) | ss_cold, 105 C | extracted pair |
| Patterns, normal mode | 0 bits | 0 bits at every corner | | extracted pair |
| Patterns, margin mode | 0 bits | 0 bits at every corner | | extracted pair |
| Whole macro at typical (function_typical) | 0 bits | 0 bits, met | tt | extracted pair |
| Offset sigma, 50 samples | at most 12 mV | 4.16 mV (3.73 to 4.16) | ff_hot | extracted pair |
| Offset sigma of the drawn pair, 30 samples | at most 12 mV | 4.50 mV | tt | extracted pair |
| Bitline differential at SAE | at least 60 mV | 130.7 mV (margin mode; 280.6 mV in normal mode) | ss_cold, 105 C | extracted pair |
| Bitline differential, 20 mismatch samples | at least 60 mV | 235.0 mV, worst of 20 samples | ss_cold | extracted pair |
| Read SNM, worst of 50 samples | at least 100 mV | 146.4 mV | fs_hot, 105 C, 1.08 V | schematic |
| Standby current | at most 10 uA | 3.18 uA | ff_hot | extracted pair |
| Active current, 50 MHz | at most 200 uA | 177.6 uA | tt | extracted pair |
| Model access error | at most 15% | 2.07% (0.73 to 2.07) | ff_hot | model against the macro's access deck with the extracted pairs |
| Self-test testbench, three cases | 0 failures | 0 | | RTL in Icarus |
| Self-test outputs unknown after reset | 0 | 0 | | RTL in Icarus |
| Self-test routed in the kit's OpenROAD flow | 0 violations, slack at least 0 | 0 violations, setup 5.16 / 5.65 ns, hold 0.379 / 0.160 ns (slow / fast, 5% derate) | | routed netlist with its parasitics |
| Access time at typical (stretch) | at most 2.5 ns | 1.837 ns | tt, 25 C | extracted pair |
| Retention at 0.8 V (stretch) | 0 bits | 0 bits at every corner | | extracted pair |

A run "stopped" where ngspice ended it with "timestep too small". The cause is traced in doc/design_notes.rst (cause of the time step collapse): a Newton step across the fold of a latch reaches megavolt iterates, where the kit's compiled PSP103 returns NaN, and ngspice retries every rejected step from that iterate. A stopped run gives no figure, so a row that it voids fails the run unless signoff/pending lists it with a reason that starts with 'tool:'; no such row is listed now. In the run of 2320a4f no row was voided by a stop: the pattern bench ran segment 4 at ss_cold again at a 0.5 ns maximum step after it stopped at 253.4 ns at 1 ns, and every other pattern segment and every mismatch sample completed with its deck's own step. In the run of d7b050d sample 14 of the mismatch run stopped at 13.3 ns.

The stopped mismatch sample is repeated outside CI by `make standin`, the same deck at a 0.1 ns maximum step through `signoff sim`, and doc/standin.rst lists every attempt with its commit, including those of earlier commits, which also tried a tighter reltol and first-order integration. On commit 82ebfde, before the redraw, the pattern runs at ss_cold and fs_hot completed at a 0.5 ns maximum step with 0 bits wrong in normal and margin mode (4,720 s and 3,010 s of CPU), the bl_diff run at fs_hot at 0.1 ns with a margin ratio of 0.743, and mismatch sample 7 at ss_cold at 0.1 ns with 170.3 mV. On 09fba37, a commit of the redraw with the latched input nets renamed, a 0.5 ns step stopped both pattern runs (at 213.3 ns, with the pulse latch switching, and at 2.173 us), while bl_diff at fs_hot and mismatch sample 7 completed with the deck's own settings. The stand-ins of d7b050d (pattern at ss_cold and fs_hot at 0.3 ns, mismatch sample 14 at 0.1 ns) have no figure: they were started beside that commit's CI run in the same working session and were still running when the session ended, which ended them. On commit ee8bdac, whose circuits and decks are those of this commit, `make standin` gave 274.1 mV for sample 14 at ss_cold against 60 mV, and every one of the 14 samples that it runs completed at the 0.1 ns step (242.3 to 276.1 mV). The pattern needs no stand-in any more: its bench runs a stopped segment again at a smaller step by itself.

The review rows of signoff/igurin.toml are met at every corner, except the input pair's saturation margin at the precharge level (-40.2 mV at ss_cold and -109.0 mV at fs_hot against +50 mV), which stays open in signoff/pending and is recorded as out of reach with its three attempts (doc/attempts/). The history shift is 0.471 mV at ss_cold against 6 mV, since the sense amplifier's mirror gates are pulled to VDD between reads (design notes, history shift of the redrawn pair). The margin ratio in the macro is 0.692 to 0.712 against 0.65 to 0.75 (bl_diff at every corner).

The redrawn column pair is 12.0 um wide and 91.54 um tall, the bounding box of the GDS that `make layout` drew on commit b7a4eda, whose layout script is this commit's, for four array columns at the 3.0 um cell pitch, with 1098.5 um2 of drawn area. It misses the aim of a pair under 90 um tall by 1.54 um, since the kick devices were lengthened after its height was first recorded. It passes DRC, LVS and the project's own LU.b and wide-metal checks (SIGNOFF PASS of signoff/igurin_column_pair.toml in the run of 2320a4f). `make parasitics` on its extraction (commit b7a4eda, extracted layout) gives at most 0.127 fF from a data line to a bitline that it does not select and at most 0.216 fF between the two columns' bitlines (targets at most 1 fF), and every true and complement pair within 2.2% (target 3%). The aims set for the redraw stand as follows, with the mirror gates' pull-up: access at ss_cold and 105 C 2.975 ns against 3.0 ns; SAE to SO 0.766 ns in the sense_timing bench at ss_cold against 0.8 ns (signoff sim on commit 2320a4f), and 0.935 ns in the macro's access run at ss_cold and 105 C, where the control drives SAE with all four pairs on it; margin ratio 0.692 to 0.712 against 0.68 to 0.72; active current at tt 177.6 uA against 160 uA, missed, with the attempts in the design notes (sense timing of the drawn pair, active current aim).

![Column pair](doc/igurin_column_pair.png)

## Running

The main job simulates the typical pattern run (every word written and read with the checkerboard and its inverse, in normal and margin mode):

    make pattern

The pattern bench is a command bench, benches/pattern.py. It runs four segment decks (benches/pattern_1.sp to pattern_4.sp) side by side, one single-threaded ngspice process each, and prints the bit errors summed over the segments. Each segment starts from initial conditions on every cell and latch and writes and reads back eight words. A segment that ngspice stops is run again at a maximum step of 0.5 ns and then 0.25 ns, in place of the deck's 1 ns, and the bench prints the step that gave each segment's figures. It fails when a segment stops at all three steps.

The tests regenerate the netlists, draw the column pair into build/, run the project's own tests, run `signoff run` on each configuration in signoff/ (signoff/igurin.toml for the macro, signoff/igurin_column_pair.toml for the drawn pair) and print the list of open items:

    make test

The model of the read path is run at every corner by `make model`, which prints its parameters, its access time and the transistors' beside it. The march C- self-test logic is simulated by `make bist` (the self-checking testbench and the reset test in Icarus) and taken through the kit's OpenROAD flow by `make bist-flow`, which times the routed block at the slow and fast Liberty corners and works in build/bist/flow/. The datasheet's plots are redrawn from the tables in doc/plots/ by `make datasheet`. The macro decks start from operating points recorded at tt in benches/start/; after a change to a circuit, `make start` records them again and regenerates the decks, and each deck prints start_wrong, the count of state nodes that its operating point left off their intended level (design notes, solver and start of the macro decks).

The pair alone is drawn by `make layout`, and its picture (doc/igurin_column_pair.png) by `make doc/igurin_column_pair.png`. `make parasitics` extracts the pair and prints the couplings of each data line to the bitlines that it does not select and of each bitline to the other column's bitlines, and the capacitance of the true and complement net of every differential pair, against their targets (at most 1 fF, within 3%). The crossings of the corner ranges, which are run outside CI, are repeated by `make crossings`, which rewrites doc/crossings.rst. Sample 14 of the mismatch run of the bitline differential, which ngspice stops in CI, is repeated outside CI at a 0.1 ns maximum step by `make standin`, which writes the sample's dv_mv to build/standin/dv_mv.txt. The attempts are listed in doc/standin.rst.

`signoff` is a required tool. It judges every row of the specification over the corners, and only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

In the run of commit 2320a4f, `.ci/run` on a clean clone took 2,890 s (48.2 minutes) on 8 cores, against 6,314 s at d7b050d: the two configurations run side by side, the macro's `signoff run` for 2,732 s and the pair's for 172 s. The two runs used 20,920 s of CPU in all their processes (user and system time, read from /proc), against about 32,000 s of ngspice analysis time at d7b050d, so the aim of 18,000 s is missed. The pattern's 20 segments took 11,726 s of it (539 to 619 s each; at each corner 4 to 30% less than the single deck's analysis time at d7b050d), and the longest single ngspice process, segment 4 at ss_cold, took 619 s against 3,770 s for the whole pattern run at ss_cold at d7b050d. KLU, the recorded start states, the shorter mismatch deck and the shorter offset bisection cut each of the other changed benches by 21 to 85% of its time at one corner (design notes, solver and start of the macro decks, shorter offset bisection, CPU time of the benches). The specification aims at 30 minutes for CI. That aim is not met, because the pattern's 200 cycles at five corners, on about 2,700 PSP transistors, take about 25 minutes of all 8 cores, at about 6 Newton iterations a nanosecond of simulated time.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block; igurin_array.sp is generated by scripts/gen_array.py |
| benches/ | ngspice testbenches and the pattern bench's runner; the macro benches are generated by scripts/gen_benches.py, and the two offset benches by scripts/gen_offset.py |
| scripts/ | netlist and bench generators, the steps shared by the command benches, the crossings runner, the parasitics report of the drawn pair and the own measurement of two kit layout rules |
| layout/ | the klayout.db script of the column pair and the script of its picture |
| signoff/ | the configurations, the locked limits and the list of open items |
| crossings/ | the configuration of the crossing corners, run by `make crossings` |
| doc/ | datasheet, design notes, the design review, the crossings, the stand-in runs and the layout picture |
| model/ | the Python model of the read path, its command bench and its block decks in model/decks/ |
| rtl/ | the march C- self-test logic, its testbenches and macro model in rtl/tb/, and their runner |
| flow/ | the OpenROAD flow configuration, constraints and runner of the self-test logic |
| tests/ | the project's own tests, with test decks in tests/cases/ and planted faults in tests/faults/ |

## Packages

python3 with numpy, scipy, matplotlib, pytest and the klayout module, KLayout, ngspice, Icarus Verilog, Yosys, OpenROAD-flow-scripts under $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT and signoff. `.ci/run` installs the Python packages with pip and GNU make and rsync with apt. The simulators, the flow and signoff come with the machine, and `.ci/run` stops if one is missing.
