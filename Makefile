# ITASC: build every view with `make`, then run the tests and sign-off with `make test`

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all views lef test pytest signoff clean

all: views

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# GDS and LEF into build/
views: $(VENV)/installed
	$(PY) -m itasc.build

# refresh the committed LEF from build/
lef: views
	cp build/lef/*.lef lef/

test: pytest signoff

pytest: views
	$(PY) -m pytest -q tests

signoff: views
	signoff run signoff/itasc.toml

clean:
	rm -rf build
