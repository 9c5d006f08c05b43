SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
# ngspice runs at once, one thread each; `make run JOBS=2` sets it
JOBS ?= $(shell nproc)
NOM_LIB := murocor_nom_tt_1p20V_25C
CELLS := sg13g2_dfrbp_1
export PDK_ROOT ?= /opt/pdk
export MPLBACKEND := Agg
# the checkout's own sources come first, also in a copy of the project (sign-off's faults)
export PYTHONPATH := $(CURDIR)

.PHONY: all install tools run char sensors sensors-study ring-check fab estimate model paper lib gate bar own-test grid-study \
  check check-steps test signoff pending clean

all: run

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info[:2] == (3, 11), "murocor needs Python 3.11, got " + sys.version'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

install: $(VENV)/.installed tools

# the machine's tools this project runs; a missing one stops here
tools:
	@for t in ngspice yosys sta signoff; do \
	  command -v $$t >/dev/null || { echo "error: $$t is not on PATH; murocor needs it" >&2; exit 1; }; \
	done

# the main job at CI scale
run: install char sensors fab estimate

# CHAR_GROUPS=reset measures RESET_B to Q and Q_N alone (the XP7 fault's build)
CHAR_GROUPS ?= clock,reset,pins,constraints,recovery,pulse
char: install
	$(VENV)/bin/murocor char --die nominal --cells $(subst $(eval) ,$(comma),$(CELLS)) --groups $(CHAR_GROUPS) --jobs $(JOBS) --build $(BUILD)

comma := ,

sensors: install
	$(VENV)/bin/murocor sensors --scale ci --vdd-from-liberty --jobs $(JOBS) --build $(BUILD)

# the main campaign and the estimate bar's global-only campaign
SEED := 11
fab: install sensors
	$(VENV)/bin/murocor fab --scale ci --chips 3 --seed $(SEED) --jobs $(JOBS) --build $(BUILD)
	$(VENV)/bin/murocor fab --scale ci --chips 31 --seed $(SEED) --global-only --jobs $(JOBS) --build $(BUILD)

# the committed model's check on the main campaign's dies, then mle and inverse on every
# die of both campaigns
EST := est
estimate: install sensors fab
	$(VENV)/bin/murocor estimate --check-model --scale ci --jobs $(JOBS) --build $(BUILD)
	$(VENV)/bin/murocor estimate --method mle,inverse --campaign main,global-only --scale ci \
	  --build $(BUILD) --est $(EST)

# outside CI: several core-hours, and models/{key}.json is committed
model: install sensors
	$(VENV)/bin/murocor estimate --train --scale ci --jobs $(JOBS) --build $(BUILD)

# the paper's figures and tables, outside CI; SCALE=paper runs overnight
SCALE ?= ci
SAMPLES_ci := 50
SAMPLES_paper := 500
LOWEST_VDD := 1.08
paper: install
	$(VENV)/bin/murocor fab --scale $(SCALE) --chips 1 --instances $(SAMPLES_$(SCALE)) --seed $(SEED) \
	  --sensors ro1@$(LOWEST_VDD),ro2@$(LOWEST_VDD) --sigma-g-vth 0 --sigma-g-l 0 --jobs $(JOBS) --build $(BUILD)
	$(VENV)/bin/murocor sensors --scale $(SCALE) --vdd-from-liberty --jobs $(JOBS) --build $(BUILD)
	$(VENV)/bin/murocor fab --scale $(SCALE) --chips 3 --seed $(SEED) --sets estimation,eq4-best \
	  --jobs $(JOBS) --build $(BUILD)
	$(VENV)/bin/murocor fab --scale $(SCALE) --chips 31 --seed $(SEED) --global-only \
	  --sets estimation,eq4-best,eq4-worst --jobs $(JOBS) --build $(BUILD)
	for set in eq4-best eq4-worst $(if $(filter paper,$(SCALE)),estimation); do \
	  $(VENV)/bin/murocor estimate --train --scale $(SCALE) --set $$set --jobs $(JOBS) --build $(BUILD); \
	done
	$(VENV)/bin/murocor estimate --method mle,inverse --campaign main,global-only --set eq4-best \
	  --scale $(SCALE) --build $(BUILD) --est $(EST)
	$(VENV)/bin/murocor estimate --method mle,inverse --campaign global-only --set eq4-worst \
	  --scale $(SCALE) --build $(BUILD) --est $(EST)
	$(PY) -m murocor.report_paper --build $(BUILD) --est $(EST)

# outside CI: the sizing sweep, then the screening (both committed)
sensors-study: install
	$(PY) -m murocor.sensors --sweep --jobs $(JOBS) --build $(BUILD)
	$(PY) -m murocor.sensors --screen --jobs $(JOBS) --build $(BUILD)

# outside CI: reports/ring_check.md
ring-check: install
	$(PY) -m murocor.ring_check --jobs $(JOBS) --build $(BUILD)

# outside CI: the delay grid, then the constraint grids (murocor/grid_points.json, committed)
grid-study: install
	$(PY) -m murocor.grid --cell $(CELLS) --jobs $(JOBS) --build $(BUILD)
	$(PY) -m murocor.grid --cell $(CELLS) --constraints --jobs $(JOBS) --build $(BUILD)

gate: install run
	$(PY) -m murocor.char.unseen --jobs $(JOBS) --build $(BUILD)

bar: install
	$(PY) -m murocor.estimate.bar --build $(BUILD) --est $(EST)

lib: install
	$(PY) -m murocor.liberty --build $(BUILD)

# The tests read what `run` wrote to build/ (a rerun is served by the cache) and write only into
# folders of their own, one pytest-xdist worker a job. Idle workers take tests queued on busy
# ones (worksteal), so the few tests of a minute don't end the run on one worker.
test: install run
	$(PY) -m pytest -q -ra -n $(JOBS) --dist worksteal

# One own test, as a planted fault of signoff/murocor.toml runs it in its copy of the project.
own-test: install
	$(PY) -m pytest -q -p no:cacheprovider $(TEST)

signoff: install
	mkdir -p $(BUILD)
	signoff run signoff/murocor.toml 2>&1 | tee $(BUILD)/signoff-murocor.txt

pending:
	@echo "== signoff/pending: the unmet figures and what is not built yet =="
	@cat signoff/pending

# The steps run one after the other, also under `make -j`: sign-off copies build/ for each planted
# fault, so nothing may write there meanwhile. The wrapper runs on the system Python to count the
# venv's creation as well, and then times the reference deck.
check:
	$(PYTHON) -m murocor.corebench --name "make check" --python $(PY) --build $(BUILD) -- \
	  $(MAKE) --no-print-directory check-steps

check-steps:
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory gate
	$(MAKE) --no-print-directory bar
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD) $(EST)
