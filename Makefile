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

.PHONY: all deps gmid layout margins views typical table crossings bias_step datasheet two_tone model_check unit test clean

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

# the datasheet's sweeps at typical on the extracted core (gain against RF and LO power, S11
# across 2.30-2.60 GHz), the model at typical for its curve, and their plots in doc/, outside
# CI. The summary comes last, and a failed run fails the target.
datasheet: deps layout
	@status=0; \
	$(PYTHON) tools/datasheet.py run gain_rf gain_lo s11 || status=1; \
	$(PYTHON) tools/datasheet.py model || status=1; \
	if [ $$status = 0 ]; then $(PYTHON) tools/datasheet_plots.py || status=1; fi; \
	$(PYTHON) tools/datasheet.py summary gain_rf gain_lo s11 || status=1; \
	exit $$status

# the two-tone intermodulation of both ranges at typical, outside CI
two_tone: deps layout
	@status=0; \
	$(PYTHON) tools/datasheet.py run two_tone || status=1; \
	$(PYTHON) tools/datasheet.py summary two_tone || status=1; \
	exit $$status

# the model against the transistors (doc/model.rst), outside CI: the model bench at three
# corners, the 30-sample mismatch run and the hand noise estimate, then the comparison with
# the sweeps of make two_tone and make datasheet, which must have run
model_check: deps layout
	@status=0; \
	$(PYTHON) tools/model_check.py run || status=1; \
	$(PYTHON) tools/model_check.py summary || status=1; \
	exit $$status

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
