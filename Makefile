# Sylmix: 2.4 GHz single-balanced down-conversion mixer on IHP SG13G2

PYTHON ?= python3
CONFIG := signoff/sylmix.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conv compress s11 ranges
CROSSINGS := slow_cold_bcs fast_hot_lv fast_cold_lv slow_hot_hv
GDS := build/gds/sylmix_core.gds
comma := ,
space := $(empty) $(empty)
export PDK_ROOT ?= /opt/pdk

.PHONY: all deps gmid layout margins views typical table crossings bias_step unit test clean

all: typical table

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

gmid: build/gmid/sg13_lv_nmos.csv

build/gmid/sg13_lv_nmos.csv: tools/gmid_sweep.py
	$(PYTHON) tools/gmid_sweep.py

layout: deps
	$(PYTHON) tools/layout_core.py

# LU.b and wide-metal margins of the drawn core, for the datasheet
margins: layout
	$(PYTHON) tools/layout_margins.py $(GDS)

views: layout
	$(PYTHON) tools/layout_png.py $(GDS) -o doc/layout.png

# one run per bench at the typical corner
typical: layout
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner typical --samples 0 || exit 1; \
	done

table:
	$(PYTHON) tools/results_table.py build/signoff

# each bench once at the crossings of the operating ranges, outside CI
crossings: layout
	@for bench in $(BENCHES); do \
	    signoff sim tools/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 || exit 1; \
	done
	$(PYTHON) tools/crossings_table.py > doc/crossings.rst

# the range-pin step response of the bias, outside CI
bias_step: layout
	signoff sim tools/crossings.toml bias_step --corner slow_cold,fast_hot --samples 0

unit: deps gmid
	$(PYTHON) -m pytest -q tests/cases

# CI: unit tests, the layout, then every configuration; the unmet list is printed either way
test: unit layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending =="; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
