# Flovra make targets
CORNER ?= tt_3v3_27
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy pytest gdstk matplotlib

# benches' post-processing calls python3, so the venv comes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/flovra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(shell python3 -c "import tomllib; print(*(b['name'] for b in tomllib.load(open('$(CONFIG)', 'rb'))['bench']))")

.PHONY: all help venv tables rnet core start gds layout sim bench model crossings offset100 spread datasheet pytest signoff test clean

all: test

help:
	@echo "make test                      pytest, then signoff run on every configuration in signoff/ (CI)"
	@echo "make bench BENCH=wake CORNER=ss_3v0_m40   one bench at one corner, into build/bench/"
	@echo "make sim CORNER=...            every bench of $(CONFIG) at one corner"
	@echo "make model CORNER=...          the behavioural model's bench, its parameters and figures beside the transistors'"
	@echo "make datasheet                 doc/datasheet.md and its plots from the last signoff run"
	@echo "make gds | layout              the drawn core; layout adds kit DRC, kit LVS, extraction and the PNG"
	@echo "make crossings | offset100 | spread    records too long for CI"
	@echo "make tables | rnet | core      gm/Id tables and the generated netlists"
	@echo "make start                     the DC start table benches/start.inc, after a change to the cells"
	@echo "benches: $(BENCHES); corners as in signoff/flovra.limits.toml"

# the project's Python packages, made on first use
venv: $(VENV)/.done
$(VENV)/.done: Makefile
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

tables: venv
	$(PYTHON) scripts/gm_id_tables.py

rnet: venv
	$(PYTHON) scripts/gen_rnet.py

core: venv
	$(PYTHON) scripts/gen_fres_core.py

# the DC start table, benches/start.inc, from the settled operating point at each sign-off corner;
# run after a change to the cells (a stale table only makes the DC benches slower)
start: gds
	$(PYTHON) scripts/gen_start.py

# the drawn core
GDS := build/gds/fres_core.gds
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

gds: venv
	$(PYTHON) scripts/gen_fres_core.py
	$(PYTHON) scripts/draw_fres_core.py

# The kit's LVS reader wants MOS as M lines and no inline comments, so it gets a copy of the schematic.
# run_lvs.py exits 0 on a mismatch, so its log is read; the DRC report is counted as well.
layout: gds
	rm -rf build/drc build/lvs
	mkdir -p build/drc build/lvs
	$(KLAYOUT_PYTHON) $(KIT)/drc/run_drc.py --path=$(GDS) --topcell=fres_core --run_dir=build/drc \
		--mp=1 --run_mode=flat --no_density > build/drc/run.log 2>&1 || { tail -5 build/drc/run.log; exit 1; }
	@grep -q "completed" build/drc/run.log && ls build/drc/*.lyrdb > /dev/null
	@found=$$(cat build/drc/*.lyrdb | grep -c "<item>"); echo "kit DRC: $$found violations"; test "$$found" -eq 0
	sed -e 's/ *\$$ .*//' -e 's/^X\(\S* .* sg13_hv_[np]mos \)/M\1/' cells/fres_core.spice > build/lvs/fres_core.cir
	$(KLAYOUT_PYTHON) $(KIT)/lvs/run_lvs.py --layout=$(GDS) --netlist=build/lvs/fres_core.cir --topcell=fres_core \
		--run_dir=build/lvs --run_mode=flat > build/lvs/run.log 2>&1 || { tail -5 build/lvs/run.log; exit 1; }
	@grep -q "Congratulations! Netlists match" build/lvs/run.log && echo "kit LVS: netlists match" \
		|| { grep -h "Outcome" build/lvs/run.log; exit 1; }
	signoff extract signoff/fres_core.toml
	$(PYTHON) scripts/layout_rules.py $(GDS)
	klayout -zz -r scripts/layout_png.py -rd gds=$(GDS) -rd png=doc/fres_core_layout.png -rd width=300 -rd height=800

# every bench at one corner, as signoff would run it
sim: gds
	@status=0; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || status=1; \
	done; exit $$status

# one bench at one corner
BENCH ?= gain
bench: gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)/$(CORNER)

# the behavioural model at one corner, beside the transistors' figures of the last signoff run
model: gds
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out build/model/$(CORNER)
	$(PYTHON) -m flovra.model_report build/model/$(CORNER)/spec/model/$(CORNER)/model.json \
		build/signoff/flovra/spec/values.csv

# the shortest benches at the range crossings outside the sign-off corners (not in CI);
# gain with 20 samples at both common-mode ends, the others without mismatch
CROSSINGS := ss_3v0_m40_rlow ss_3v0_m40_rclow ss_3v0_105_rlow ff_3v0_105 ff_3v6_m40_rhigh
crossings: gds
	@status=0; for corner in $(CROSSINGS); do \
		signoff sim crossings/crossings.toml gain --corner $$corner --samples 20 -j 4 \
			--out build/crossings/$$corner/gain || status=1; \
		for bench in lin func wake wake_ramp loops; do \
			signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 -j 4 \
				--out build/crossings/$$corner/$$bench || status=1; \
		done; \
	done; exit $$status

# offset over 100 samples at typical (not in CI; result in doc/results.md)
offset100: gds
	signoff sim $(CONFIG) offset --corner tt_3v3_27 --samples 100 -j 4 --out build/offset100

# gain over 100 mismatch samples at the worst corner (not in CI, about 25 min on two cores)
JOBS ?= 4
spread: gds
	signoff sim $(CONFIG) gain --corner ss_3v0_m40 --at vcm=1.4 --samples 100 -j $(JOBS) --out build/spread

# the datasheet from the last signoff run of $(CONFIG), with the layout picture of make layout
SIGNOFF_OUT ?= build/signoff/flovra
DATASHEET_DIR ?= doc
RUN ?= signoff run of commit $(shell git rev-parse --short HEAD)
datasheet: venv
	$(PYTHON) scripts/datasheet.py --signoff $(SIGNOFF_OUT) --out $(DATASHEET_DIR) --run "$(RUN)"

pytest: venv
	$(PYTHON) -m pytest -q tests

# the whole sign-off run on every configuration, each timed (wall, user and system time of signoff
# and its simulations), then all of them together
signoff: gds
	@$(PYTHON) scripts/timed.py "signoff runs, all configurations" -- sh -c '\
		for config in $(CONFIGS); do \
			$(PYTHON) scripts/timed.py "signoff run $$config" -- signoff run $$config || exit 1; \
		done'

test: pytest signoff

clean:
	rm -rf build
