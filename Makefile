PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 6
TYPICAL_BENCHES := sparam function pout idle dciv drain_z
VDD_tt := 1.9
VDD_slow := 1.8
VDD_fast := 2.0
TEMP_tt := 27
TEMP_slow := 85
TEMP_fast := -20
CORNERS := tt slow fast

.PHONY: setup typical test pytest signoff loadpull crossings mode_low layout model records curves datasheet touchstone

setup:
	$(PYTHON) -m pip install --quiet numpy scipy scikit-rf matplotlib pillow pytest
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
	$(PYTHON) benches/crossings.py --jobs 7

# the single stage in MODE low at the six points that set its share, outside ci; writes the table of
# doc/corners.rst
mode_low: setup layout
	$(PYTHON) benches/mode_low.py --jobs 6

# the drawn core, its wire loads and picture, and the netlist that benches simulate; a layout that does
# not match its schematic leaves no netlist, so signoff run reports the mismatch rather than the build; the
# kit's pcells write a preprocessed module to the temp folder under a fixed name, so each tree draws with a
# temp folder of its own, because the faults' copies are drawn at the same time
layout:
	rm -f build/layout/pa_core.spice build/layout/magic/pa_core.spice
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pa_core.py
	-signoff extract signoff/pa_core.toml pa_core -D extracted= --to build/layout/magic --out build/layout/extract -j 1
	if [ -f build/layout/magic/pa_core.spice ]; then \
		$(PYTHON) layout/merge_fingers.py build/layout/magic/pa_core.spice build/layout/pa_core.spice \
			--probe xcell.x1.mid xcell.x10.mid xcell.x20.mid; fi

# the model bench at each corner's own temperature and supply, the three side by side
model: setup layout
	rm -rf $(foreach corner,$(CORNERS),build/model/$(corner))
	mkdir -p build/model
	$(foreach corner,$(CORNERS),signoff sim signoff/saupa.toml model --corner $(corner) --at temp=$(TEMP_$(corner)) \
		--at vdd=$(VDD_$(corner)) --samples 0 --out build/model/$(corner) -j 1 > build/model/$(corner).log 2>&1 &) wait
	@cat $(foreach corner,$(CORNERS),build/model/$(corner).log) | grep "^model "
	@if grep -q "not measured" $(foreach corner,$(CORNERS),build/model/$(corner).log); then \
		echo "make model: a run gave no figure"; exit 1; fi

# the two-tone and multitone records and the am-am plot, on the model tables of make model
records:
	$(PYTHON) benches/records.py $(foreach corner,$(CORNERS),build/model/$(corner))

# the datasheet's curves from pout and sparam at each corner's own temperature and supply; benches/curves.py
# refuses a run that gave no figure
curves: setup layout
	rm -rf $(foreach corner,$(CORNERS),build/curves/$(corner))
	mkdir -p build/curves
	$(foreach corner,$(CORNERS),signoff sim signoff/saupa.toml pout sparam --corner $(corner) --at temp=$(TEMP_$(corner)) \
		--at vdd=$(VDD_$(corner)) --samples 0 --out build/curves/$(corner) -j 1 > build/curves/$(corner).log 2>&1 &) wait
	$(PYTHON) benches/curves.py $(foreach corner,$(CORNERS),build/curves/$(corner))

# the tables of doc/datasheet.rst, from the last whole signoff run of saupa (make signoff or make test)
datasheet:
	$(PYTHON) benches/datasheet.py build/signoff/saupa/spec

# s-parameters of the whole amplifier at each corner's own temperature and supply, as touchstone files
touchstone: setup layout
	rm -rf $(foreach corner,$(CORNERS),build/touchstone/$(corner))
	mkdir -p build/touchstone
	$(foreach corner,$(CORNERS),signoff sim signoff/saupa.toml sparam --corner $(corner) --at temp=$(TEMP_$(corner)) \
		--at vdd=$(VDD_$(corner)) --samples 0 --out build/touchstone/$(corner) -j 1 > build/touchstone/$(corner).log 2>&1 &) wait
	$(PYTHON) benches/touchstone.py $(foreach corner,$(CORNERS),build/touchstone/$(corner)) --to build/touchstone
