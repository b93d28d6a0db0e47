PYTHON ?= python3
CONFIG := signoff/igurin.toml
CONFIGS := $(wildcard signoff/*.toml)
JOBS ?= 2

SLEEP_DECKS := benches/sleep_entry.sp benches/wake_0v_clk_high.sp benches/wake_0v_clk_low.sp \
	benches/wake_0v5_clk_high.sp benches/wake_0v5_clk_low.sp

DEEP_DECKS := benches/deep_standby.sp benches/deep_standby_bound.sp

GENERATED := circuit/igurin_array.sp benches/pattern_1.sp benches/pattern_2.sp benches/pattern_3.sp \
	benches/pattern_4.sp benches/access.sp benches/bl_diff.sp benches/active.sp benches/standby.sp \
	benches/retention.sp benches/standby_split.sp benches/cycle_6ns.sp benches/bl_diff_mismatch.sp \
	tests/cases/pattern_inverted.sp benches/sa_offset.sp benches/sa_known.sp $(SLEEP_DECKS) $(DEEP_DECKS)

.PHONY: all netlists start pattern crossings layout parasitics model bist bist-flow datasheet test pytest signoff pending standin clean

all: netlists

netlists: $(GENERATED)

circuit/igurin_array.sp: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py $@

$(filter-out circuit/igurin_array.sp benches/sa_offset.sp benches/sa_known.sp $(SLEEP_DECKS) $(DEEP_DECKS),$(GENERATED)) &: \
		scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py

benches/sa_offset.sp benches/sa_known.sp &: scripts/gen_offset.py
	$(PYTHON) scripts/gen_offset.py

# the retention-mode decks use the macro decks' helpers, so they follow both scripts
$(SLEEP_DECKS) &: scripts/gen_sleep_benches.py scripts/gen_benches.py
	$(PYTHON) scripts/gen_sleep_benches.py

$(DEEP_DECKS) &: scripts/gen_deep_standby.py scripts/gen_benches.py \
		circuit/igurin_sram32x8.sp benches/start/standby.txt benches/start/deep_standby_bound.txt
	$(PYTHON) scripts/gen_deep_standby.py

# start states of the macro decks, recorded from their operating points at tt, outside CI
START_DECKS := pattern_1 pattern_2 pattern_3 pattern_4 access bl_diff bl_diff_mismatch active standby retention cycle_6ns \
	sleep_entry wake_0v_clk_high wake_0v_clk_low wake_0v5_clk_high wake_0v5_clk_low deep_standby_bound

start: netlists layout
	$(PYTHON) scripts/record_start.py $(START_DECKS)
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/gen_sleep_benches.py
	$(PYTHON) scripts/gen_deep_standby.py

pattern: netlists layout
	signoff sim $(CONFIG) pattern --corner tt

crossings: netlists
	$(PYTHON) scripts/crossings.py

# the script takes a fraction of a second, so it always runs and a patched copy is never stale
layout:
	mkdir -p build
	klayout -zz -r layout/igurin_column_pair.py -rd output=build/igurin_column_pair.gds
	klayout -zz -r layout/igurin_bitcell.py -rd output=build/igurin_bitcell.gds
	klayout -zz -r layout/igurin_array.py -rd output=build/igurin_array.gds

# coupling and true-to-complement match of the extracted pair, and the array's bitline and wordline
# loads, from the netlists that the extractions write
parasitics: layout
	signoff run signoff/igurin_column_pair.toml --only pex
	$(PYTHON) scripts/pair_parasitics.py build/signoff/igurin_column_pair/netlists/igurin_column_pair.spice
	signoff run signoff/igurin_array.toml --only pex
	$(PYTHON) scripts/array_parasitics.py build/signoff/igurin_array/netlists/igurin_array.spice \
		--pair build/signoff/igurin_column_pair/netlists/igurin_column_pair.spice

doc/igurin_column_pair.png: layout layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=build/igurin_column_pair.gds -rd png=$@

doc/igurin_bitcell.png: layout layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=build/igurin_bitcell.gds -rd png=$@

doc/igurin_array.png: layout layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=build/igurin_array.gds -rd png=$@ -rd width=320

model: netlists layout
	signoff sim $(CONFIG) model

bist:
	$(PYTHON) rtl/bist.py bench
	$(PYTHON) rtl/bist.py reset

bist-flow:
	$(PYTHON) flow/bist_flow.py

datasheet:
	$(PYTHON) scripts/datasheet_plots.py

test: netlists layout pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each printed whole when it ends
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(filter-out %.limits.toml,$(CONFIGS)))

signoff:
	$(MAKE) --no-print-directory --output-sync=target -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)

signoff-%:
	@start=$$(date +%s); signoff run signoff/$*.toml; status=$$?; \
	echo "signoff run signoff/$*.toml: $$(( $$(date +%s) - start )) s of wall time"; exit $$status

# mismatch sample 14 at ss_cold, which ngspice stops in CI, repeated outside CI at a 0.1 ns maximum step
# --seed starts another draw, so sample 14 is reached by running samples 1 to 14
standin: netlists layout
	mkdir -p build/standin
	sed 's/^\(\.tran [^ ]* [^ ]* 0\) .*/\1 0.1n/' benches/bl_diff_mismatch.sp > build/standin/bl_diff_mismatch.sp
	grep -q '^\.tran .* 0 0\.1n$$' build/standin/bl_diff_mismatch.sp
	-signoff sim $(CONFIG) bl_diff_mismatch --corner ss_cold --samples 14 -j $(JOBS) \
		-D mismatch_deck=build/standin/bl_diff_mismatch.sp --out build/standin/sim
	grep -h '^dv_mv = ' build/standin/sim/spec/bl_diff_mismatch/ss_cold_sample_14/run.log > build/standin/dv_mv.txt
	cat build/standin/dv_mv.txt

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
