PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup typical test pytest signoff loadpull

setup:
	$(PYTHON) -m pip install --quiet numpy scipy scikit-rf matplotlib pytest
	$(PYTHON) -m pip install --quiet --no-deps -e .

typical: setup
	@for bench in sparam function pout idle; do \
		signoff sim signoff/saupa.toml $$bench --corner $(CORNER) --out build/typical/$$bench -j 1 || exit 1; \
	done

pytest: setup
	$(PYTHON) -m pytest -q

signoff: setup
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff
	@echo "signoff pending list:"; cat signoff/pending

loadpull: setup
	signoff sim signoff/saupa.toml loadpull --corner $(CORNER) -D loadpull_grid=full --out build/loadpull -j 1
