# ITASC: build every view with `make`, then run the tests and sign-off with `make test`

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all views lef test pytest signoff margin clean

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

# figures of doc/margin.rst, run on demand: sign-off runs flip, quiescent and skew itself, but not chain,
# which has no row, nor quiescent current at ff, which is not one of its corners
MARGIN := build/margin
DCVS := itasc_dcvs_xor2_1 itasc_dcvs_ao21_1
margin: views
	rm -rf $(MARGIN) && mkdir -p $(MARGIN)
	for corner in sf_125C_1v62 fs_125C_1v62; do \
	  signoff sim signoff/itasc.toml flip --corner $$corner > $(MARGIN)/flip_$$corner.txt || exit 1; \
	  signoff sim signoff/itasc.toml quiescent --corner $$corner > $(MARGIN)/quiescent_$$corner.txt || exit 1; \
	done
	for corner in tt_025C_1v80 ss_100C_1v60; do \
	  signoff sim signoff/itasc.toml skew --corner $$corner > $(MARGIN)/skew_$$corner.txt || exit 1; \
	  signoff sim signoff/itasc.toml skew --corner $$corner --schematic > $(MARGIN)/skew_schematic_$$corner.txt || exit 1; \
	  signoff sim signoff/itasc.toml chain --corner $$corner > $(MARGIN)/chain_$$corner.txt || exit 1; \
	done
	signoff extract signoff/itasc.toml $(DCVS) --to $(MARGIN)/netlists --out $(MARGIN)/extract
	for temp in -40 125; do \
	  $(PY) -m itasc.margin quiescent $(DCVS) --process ff --vdd 1.62 --temp $$temp \
	    --netlists $(MARGIN)/netlists --folder $(MARGIN)/ff_$$temp > $(MARGIN)/quiescent_ff_$$temp.txt || exit 1; \
	done
	head -n 50 $(MARGIN)/*.txt

clean:
	rm -rf build
