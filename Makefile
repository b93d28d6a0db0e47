PYTHON ?= python3
CONFIG := signoff/igurin.toml

GENERATED := circuit/igurin_array.sp benches/pattern.sp benches/access.sp benches/bl_diff.sp \
	benches/active.sp benches/standby.sp benches/retention.sp benches/standby_split.sp benches/cycle_6ns.sp \
	tests/cases/pattern_inverted.sp

.PHONY: all netlists pattern test pytest signoff pending clean

all: netlists

netlists: $(GENERATED)

circuit/igurin_array.sp: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py $@

$(filter-out circuit/igurin_array.sp,$(GENERATED)) &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py

pattern: netlists
	signoff sim $(CONFIG) pattern --corner tt

test: netlists pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
