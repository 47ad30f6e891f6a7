# ITASC: build every view with `make`, then run the tests and sign-off with `make test`

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all views lef test pytest signoff margin sizing clean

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
# which has no row, nor quiescent current at ff, which is not one of its corners. signoff sim exits
# non-zero while the xor3 and maj3 rows have no figure, so each output is checked for its own figures.
MARGIN := build/margin
DCVS := itasc_dcvs_xor2_1 itasc_dcvs_ao21_1
SIM = signoff sim signoff/itasc.toml $(1) --corner $(2) $(3) > $(MARGIN)/$(1)_$(2)$(4).txt; \
	grep -q '$(5)=' $(MARGIN)/$(1)_$(2)$(4).txt || { echo "no $(5) in $(MARGIN)/$(1)_$(2)$(4).txt"; exit 1; }; \
	cat build/signoff/itasc.sim.$(1)/spec/$(1)/*/command.log >> $(MARGIN)/$(1)_$(2)$(4).txt
margin: views
	rm -rf $(MARGIN) && mkdir -p $(MARGIN)
	for corner in sf_125C_1v62 fs_125C_1v62; do \
	  $(call SIM,flip,$${corner},,,dcvs_ao21_1_ps); \
	  $(call SIM,quiescent,$${corner},,,dcvs_ao21_1_na); \
	done
	for corner in tt_025C_1v80 ss_100C_1v60; do \
	  $(call SIM,skew,$${corner},,,s2d_1_ps); \
	  $(call SIM,skew,$${corner},--schematic,_schematic,s2d_1_ps); \
	  $(call SIM,chain,$${corner},,,dcvs_ao21_1_after_mirrored_ps); \
	done
	signoff extract signoff/itasc.toml $(DCVS) --to $(MARGIN)/netlists --out $(MARGIN)/extract
	for temp in -40 125; do \
	  $(PY) -m itasc.margin quiescent $(DCVS) --process ff --vdd 1.62 --temp $$temp \
	    --netlists $(MARGIN)/netlists --folder $(MARGIN)/ff_$$temp > $(MARGIN)/quiescent_ff_$$temp.txt || exit 1; \
	done
	grep -h "=" $(MARGIN)/*.txt | grep -v "^row "

# sizing sweep on the extracted cells, run on demand, and `python3 -m itasc.sizing --choose build/sizing`
# picks each cell's point from it. A sweep that finds the CSVs of an earlier one stops, and SIZING=--resume
# carries a stopped sweep on.
SIZING ?=
sizing: $(VENV)/installed
	$(PY) -m itasc.sizing $(SIZING)

clean:
	rm -rf build
