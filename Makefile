# pairloom: every view into build/, then tests and sign-off

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export PDK_ROOT ?= /opt/pdk

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SOURCES := $(wildcard pairloom/*.py) pyproject.toml

.PHONY: all views test unit signoff doc clean commit-views

all: views

$(BIN)/pairloom: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

build/.views: $(BIN)/pairloom $(SOURCES)
	$(BIN)/pairloom build --build build
	touch $@

views: build/.views

unit: $(BIN)/pairloom
	$(BIN)/python -m pytest -q

signoff: views
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

doc: views
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/render_layout.py \
	  -rd gds=build/gds/gm_cell.gds -rd png=doc/img/gm_cell.png

clean:
	rm -rf build

# committed copies of the small views, compared by signoff's rebuilt check
commit-views: views
	cp build/lef/gm_cell.lef build/lef/gm_twin.lef views/lef/
