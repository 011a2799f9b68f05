# Flovra make targets
CORNER ?= tt_3v3_27
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy pytest gdstk

# benches' post-processing calls python3, so the venv comes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/flovra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(shell python3 -c "import tomllib; print(*(b['name'] for b in tomllib.load(open('$(CONFIG)', 'rb'))['bench']))")

.PHONY: all venv tables rnet core sim crossings spread pytest signoff test clean

all: test

# the project's Python packages, made on first use
venv: $(VENV)/.done
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

tables: venv
	$(PYTHON) scripts/gm_id_tables.py

rnet: venv
	$(PYTHON) scripts/gen_rnet.py

core: venv
	$(PYTHON) scripts/gen_fres_core.py

# every bench at one corner, as signoff would run it
sim: venv
	@status=0; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || status=1; \
	done; exit $$status

# the shortest benches at the range crossings outside the sign-off corners (not in CI)
CROSSINGS := ss_3v0_m40_rlow ff_3v0_105 ff_3v6_m40_rhigh
crossings: venv
	@status=0; for corner in $(CROSSINGS); do for bench in gain lin func; do \
		signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	done; done; exit $$status

# gain over 100 mismatch samples at the worst corner (not in CI, about 25 min on two cores)
JOBS ?= 4
spread: venv
	signoff sim $(CONFIG) gain --corner ss_3v0_m40 --at vcm=1.4 --samples 100 -j $(JOBS) --out build/spread

pytest: venv
	$(PYTHON) -m pytest -q tests

# the whole sign-off run on every configuration, timed
signoff: venv
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

test: pytest signoff

clean:
	rm -rf build
