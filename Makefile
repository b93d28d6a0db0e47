PYTHON ?= python3
CONFIG := signoff/igurin.toml
CONFIGS := $(wildcard signoff/*.toml)

GENERATED := circuit/igurin_array.sp benches/pattern_1.sp benches/pattern_2.sp benches/pattern_3.sp \
	benches/pattern_4.sp benches/access.sp benches/bl_diff.sp benches/active.sp benches/standby.sp \
	benches/retention.sp benches/standby_split.sp benches/cycle_6ns.sp benches/bl_diff_mismatch.sp \
	tests/cases/pattern_inverted.sp

.PHONY: all netlists pattern crossings layout parasitics model bist bist-flow datasheet test pytest signoff pending standin clean

all: netlists

netlists: $(GENERATED)

circuit/igurin_array.sp: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py $@

$(filter-out circuit/igurin_array.sp,$(GENERATED)) &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py

pattern: netlists
	signoff sim $(CONFIG) pattern --corner tt

crossings: netlists
	$(PYTHON) scripts/crossings.py

# the script takes a fraction of a second, so it always runs and a patched copy is never stale
layout:
	mkdir -p build
	klayout -zz -r layout/igurin_column_pair.py -rd output=build/igurin_column_pair.gds

# coupling and true-to-complement match of the extracted pair, from the netlist that the extraction writes
parasitics: layout
	signoff run signoff/igurin_column_pair.toml --only pex
	$(PYTHON) scripts/pair_parasitics.py build/signoff/igurin_column_pair/netlists/igurin_column_pair.spice

doc/igurin_column_pair.png: layout layout/igurin_column_pair_png.py
	klayout -zz -r layout/igurin_column_pair_png.py -rd gds=build/igurin_column_pair.gds -rd png=$@

model: netlists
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

signoff:
	set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config; done

# stopped macro runs repeated with other solver settings, outside CI
# RUNS and SETTINGS pick a subset by name, and EVERY=1 runs every setting after one has completed
standin: netlists layout
	$(PYTHON) scripts/standin.py $(if $(RUNS),--run $(RUNS)) $(if $(SETTINGS),--setting $(SETTINGS)) $(if $(EVERY),--every)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
