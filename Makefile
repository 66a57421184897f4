# pairloom: every view into build/, then tests and sign-off

# The first interpreter of a Python version that runs, from PATH and then from pyenv. A pyenv shim is on PATH
# for every installed version but fails unless that version is selected, so each candidate is run.
find_python = $(shell for candidate in python$(1) \
    $$(pyenv prefix $(1) 2>/dev/null | sed 's|$$|/bin/python$(1)|') \
    $$(ls -d $${PYENV_ROOT:-$$HOME/.pyenv}/versions/$(1).*/bin/python$(1) 2>/dev/null | sort -rV); do \
  found=$$("$$candidate" -c 'import sys; print(sys.executable) if "%d.%d" % sys.version_info[:2] == "$(1)" else sys.exit(1)' 2>/dev/null) \
    && { echo "$$found"; break; }; done)

PYTHON ?= $(call find_python,3.11)
PYTHON312 ?= $(call find_python,3.12)
VENV := .venv
BIN := $(VENV)/bin
PAIRLOOM := $(BIN)/python -m pairloom
export PDK_ROOT ?= /opt/pdk
# The spiral model's crowding solution is many small matrix solves, which BLAS threads only slow down.
export OMP_NUM_THREADS ?= 1
export OPENBLAS_NUM_THREADS ?= 1
# NumPy's and OpenBLAS's kernels at the AVX2 level on every CPU, the level at which the sizing gives the committed
# description. The sizing's search carries their last-bit rounding into its result: their AVX-512 paths move Ld by
# up to 30 nm and C2 by 0.2 percent (runs of the sizing of 2026-12-25 on an AVX-512 CPU). The feature names are
# NumPy 2.4's.
export NPY_DISABLE_CPU_FEATURES ?= X86_V4 AVX512_ICL AVX512_SPR
export OPENBLAS_CORETYPE ?= Haswell

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SOURCES := $(wildcard pairloom/*.py pairloom/*/*.py) pyproject.toml lna/description.toml

.PHONY: all views extracted sizing sensitivity test unit signoff doc clean commit-views check-layout kit-lvs mim-hand \
  skrf-check

all: views extracted sizing sensitivity

# every package, and setuptools for the editable build, pinned in constraints.txt
$(BIN)/pairloom: pyproject.toml constraints.txt
	@"$(PYTHON)" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null || \
	  { echo "pairloom needs Python 3.11; none found (looked for python3.11 on PATH and 3.11 in pyenv," \
	    "PYTHON is '$(PYTHON)'). Install one, or name it with make PYTHON=/path/to/python3.11" >&2; exit 1; }
	"$(PYTHON)" -m venv $(VENV)
	$(BIN)/pip install --quiet -c constraints.txt --upgrade pip setuptools
	$(BIN)/pip install --quiet -c constraints.txt --build-constraint constraints.txt -e .
	touch $@

build/.views: $(BIN)/pairloom $(SOURCES)
	$(PAIRLOOM) build --build build
	touch $@

views: build/.views

# KLayout-PEX needs Python 3.12, so it lives in a virtual environment of its own
.venv-pex/bin/kpex: constraints.txt
	@"$(PYTHON312)" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null || \
	  { echo "KLayout-PEX needs Python 3.12; none found (looked for python3.12 on PATH and 3.12 in pyenv," \
	    "PYTHON312 is '$(PYTHON312)'). Install one, or name it with make PYTHON312=/path/to/python3.12" >&2; exit 1; }
	"$(PYTHON312)" -m venv .venv-pex
	.venv-pex/bin/pip install --quiet -c constraints.txt --upgrade pip
	.venv-pex/bin/pip install --quiet -c constraints.txt klayout-pex==0.11.1
	touch $@

build/.extracted: build/.views .venv-pex/bin/kpex
	$(PAIRLOOM) extract --build build
	touch $@

extracted: build/.extracted

# the LNA sized for its worst corner, and its sensitivity table, from the committed device data and bias laws
LNA_SOURCES := $(wildcard lna/*.py) tests/cases/device_data/sg13_lv_nmos.csv tests/cases/bias/bias.csv \
  signoff/lna.limits.toml

build/sizing/description.toml: $(BIN)/pairloom $(LNA_SOURCES) pairloom/primitives/spiral_model.py
	@grep -qw avx2 /proc/cpuinfo && grep -qw fma /proc/cpuinfo || { echo "the sizing needs a CPU with AVX2" \
	  "and FMA: the committed description is the one that NumPy's and OpenBLAS's AVX2 kernels give" >&2; exit 1; }
	@mkdir -p build/sizing
	$(BIN)/python -m lna.sizing --description $@ --tables build/sizing/sizing_tables.inc

sizing: build/sizing/description.toml

build/sensitivity/sensitivity.rst: $(BIN)/pairloom $(LNA_SOURCES) lna/description.toml
	@mkdir -p build/sensitivity
	$(BIN)/python -m lna.sensitivity --out $@ --work build/sensitivity

sensitivity: build/sensitivity/sensitivity.rst

unit: $(BIN)/pairloom .venv-pex/bin/kpex views sizing sensitivity
	$(BIN)/python -m pytest -q

signoff: extracted
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check-layout: views
	@status=0; for cell in $$($(PAIRLOOM) cells); do \
	  $(PAIRLOOM) check-layout build/gds/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

# stands in for signoff's lvs on cells with an isolbox (see signoff/pending)
kit-lvs: views
	$(PAIRLOOM) kit-lvs --build build

# One VDD decoupling array by hand, six units of 23.42 um, against the bench's figure at tt in signoff's last run
mim-hand:
	$(BIN)/python -m pairloom.checks.mim_hand --report build/signoff/primitives/report.json \
	  --figure spec.decap_cell_cdec_typ --units 6 --side 23.42

# S21 and S11 of the lna at tt again, from raw .ac port voltages and currents through scikit-rf, against the sp
# bench's figures in signoff's last run
skrf-check: views
	$(BIN)/python -m lna.skrf_check --values build/signoff/lna/spec/values.csv

test: unit check-layout kit-lvs signoff mim-hand skrf-check

doc: views
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/render_layout.py \
	  -rd gds=build/gds/gm_cell.gds -rd png=doc/img/gm_cell.png
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/render_layout.py \
	  -rd gds=build/gds/bias_cell.gds -rd png=doc/img/bias_cell.png -rd size=800x1300
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/render_layout.py \
	  -rd gds=build/gds/cout_cell.gds -rd png=doc/img/cout_cell.png -rd size=1400x700
	$(BIN)/python doc/draw_lna.py --netlist build/spice/lna.spice --bench benches/lna_sp.sp --png doc/img/lna.png

clean:
	rm -rf build

# committed copies of the small views, compared by signoff's rebuilt check, the spiral model for the
# library's spirals, compared by tests/test_spiral_model.py, the sizing's description and tables, and the
# bias cell's copy-current window (its rows in signoff/primitives.toml and its table), and RFIN's load in the
# start-up bench and the board's parts in the lna's benches, compared by tests
commit-views: views sizing sensitivity
	cp build/lef/*.lef views/lef/
	$(PAIRLOOM) spiral-model models/spiral.lib
	cp build/sizing/description.toml lna/description.toml
	cp build/sizing/sizing_tables.inc doc/sizing_tables.inc
	cp build/sensitivity/sensitivity.rst doc/sensitivity.rst
	$(BIN)/python -m lna.window --rows --table doc/bias_window.inc
	$(BIN)/python -m pairloom.mim_bench --deck benches/mim_ac.sp --rows
	$(BIN)/python -m lna.rfin_load --bench benches/bias_startup.sp
	$(BIN)/python -m lna.board --bench benches/lna_sp.sp --bench benches/lna_noise.sp
