PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 6
TYPICAL_BENCHES := sparam function pout idle dciv drain_z
VDD_tt := 1.9
VDD_slow := 1.8
VDD_fast := 2.0

.PHONY: setup typical test pytest signoff loadpull crossings layout

setup:
	$(PYTHON) -m pip install --quiet numpy scipy scikit-rf matplotlib pytest
	$(PYTHON) -m pip install --quiet --no-deps -e .

# every bench at one corner, at 27 c and the corner's own supply, side by side, so rows held at other
# temperatures or supplies run once; a missed row is reported and the run goes on, but a bench that gives
# no figure stops it
typical: setup layout
	@mkdir -p build
	@signoff sim signoff/saupa.toml $(TYPICAL_BENCHES) --corner $(CORNER) --at temp=27 --at vdd=$(VDD_$(CORNER)) --samples 0 \
		--out build/typical -j $(JOBS) 2>&1 | tee build/typical.log; \
	if grep -q "not measured" build/typical.log; then echo "make typical: a bench gave no figure"; exit 1; fi

pytest: setup
	$(PYTHON) -m pytest -q

signoff: setup layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff
	@echo "signoff pending list:"; cat signoff/pending

loadpull: setup layout
	signoff sim signoff/saupa.toml loadpull --corner $(CORNER) -D loadpull_grid=full --out build/loadpull -j 1

# the crossings of the specification's ranges, outside ci; writes the table of doc/corners.rst
crossings: setup layout
	$(PYTHON) benches/crossings.py --jobs 4

# the drawn core, its wire loads and picture, and the netlist that benches simulate; a layout that does
# not match its schematic leaves no netlist, so signoff run reports the mismatch rather than the build
layout:
	rm -f build/layout/pa_core.spice build/layout/magic/pa_core.spice
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pa_core.py
	-signoff extract signoff/pa_core.toml pa_core -D extracted= --to build/layout/magic --out build/layout/extract -j 1
	if [ -f build/layout/magic/pa_core.spice ]; then \
		$(PYTHON) layout/merge_fingers.py build/layout/magic/pa_core.spice build/layout/pa_core.spice \
			--probe xcell.x1.mid xcell.x10.mid xcell.x20.mid; fi
