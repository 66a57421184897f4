# pairloom: every view into build/, then tests and sign-off

PYTHON ?= python3
PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV := .venv
BIN := $(VENV)/bin
PAIRLOOM := $(BIN)/python -m pairloom
export PDK_ROOT ?= /opt/pdk

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SOURCES := $(wildcard pairloom/*.py) pyproject.toml

.PHONY: all views extracted test unit signoff doc clean commit-views check-layout kit-lvs

all: views

$(BIN)/pairloom: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

build/.views: $(BIN)/pairloom $(SOURCES)
	$(PAIRLOOM) build --build build
	touch $@

views: build/.views

# KLayout-PEX needs Python 3.12, so it lives in a virtual environment of its own
.venv-pex/bin/kpex:
	$(PYTHON312) -m venv .venv-pex
	.venv-pex/bin/pip install --quiet --upgrade pip
	.venv-pex/bin/pip install --quiet klayout-pex==0.11.1
	touch $@

build/.extracted: build/.views .venv-pex/bin/kpex
	$(PAIRLOOM) extract --build build
	touch $@

extracted: build/.extracted

unit: $(BIN)/pairloom .venv-pex/bin/kpex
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

test: unit check-layout kit-lvs signoff

doc: views
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/render_layout.py \
	  -rd gds=build/gds/gm_cell.gds -rd png=doc/img/gm_cell.png

clean:
	rm -rf build

# committed copies of the small views, compared by signoff's rebuilt check
commit-views: views
	cp build/lef/*.lef views/lef/
