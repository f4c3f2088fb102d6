# Sylmix: 2.4 GHz single-balanced down-conversion mixer on IHP SG13G2

PYTHON ?= python3
CONFIG := signoff/sylmix.toml
BENCHES := conv compress s11 ranges
export PDK_ROOT ?= /opt/pdk

.PHONY: all deps gmid layout typical table unit test clean

all: typical table

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

gmid: build/gmid/sg13_lv_nmos.csv

build/gmid/sg13_lv_nmos.csv: tools/gmid_sweep.py
	$(PYTHON) tools/gmid_sweep.py

layout:
	$(PYTHON) tools/layout_core.py

# one run per bench at the typical corner, schematic netlists
typical:
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner typical --samples 0 || exit 1; \
	done

table:
	$(PYTHON) tools/results_table.py build/signoff

unit: deps gmid
	$(PYTHON) -m pytest -q tests/cases

# CI: unit tests, then the whole sign-off; the unmet list is printed either way
test: unit
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending =="; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
