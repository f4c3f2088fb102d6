# Sylmix: 2.4 GHz single-balanced down-conversion mixer on IHP SG13G2

VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIG := signoff/sylmix.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conv compress s11 ranges
CROSSINGS := slow_cold_bcs fast_hot_lv fast_cold_lv slow_hot_hv
CORNERS := typical slow_cold slow_hot fast_cold fast_hot
TAIL_SAMPLES := 200
TAIL_SEED := 7
GDS := build/gds/sylmix_core.gds
LAYOUTS := $(sort $(wildcard layout/sylmix*.py))
comma := ,
space := $(empty) $(empty)
export PDK_ROOT ?= /opt/pdk

# The venv's bin goes first on PATH, so that signoff's post and command lines, which call
# python3, get the venv's python3 and its packages too.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps gmid layout margins views typical table crossings bias_step cmfb off_state wake_reference mismatch_tail datasheet two_tone model_check unit test clean

all: typical table

deps: $(VENV)/requirements.txt

# A python3 that refuses system-wide installs (PEP 668) stops pip, so the packages go into
# a venv. A failed venv is removed, so that the next make tries it again.
$(VENV)/bin/python3:
	python3 -m venv --clear $(VENV) || { rm -rf $(VENV); exit 1; }

$(VENV)/requirements.txt: requirements.txt | $(VENV)/bin/python3
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

gmid: build/gmid/sg13_lv_nmos.csv

build/gmid/sg13_lv_nmos.csv: tools/gmid_sweep.py | deps
	$(PYTHON) tools/gmid_sweep.py

# one script a drawn cell, each writing build/gds/CELL.gds
layout: deps
	@for script in $(LAYOUTS); do echo "$(PYTHON) $$script"; $(PYTHON) $$script || exit 1; done

# LU.b and wide-metal margins of the drawn core, for the datasheet
margins: layout
	$(PYTHON) tools/layout_margins.py $(GDS)

views: layout
	$(PYTHON) tools/layout_png.py $(GDS) -o doc/layout.png
	$(PYTHON) tools/layout_png.py build/gds/sylmix_bias.gds -o doc/layout_bias.png

# one run per bench at the typical corner
typical: layout
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner typical --samples 0 || exit 1; \
	done

table: deps
	$(PYTHON) tools/results_table.py build/signoff

# each bench once at the crossings of the operating ranges, outside CI. A row missed there (such
# as power_lp, which the specification sets at 1.2 V) fails the target after the table is written.
crossings: layout
	@status=0; for bench in $(BENCHES); do \
	    signoff sim tools/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 || status=1; \
	done; \
	$(PYTHON) tools/crossings_table.py > doc/crossings.rst || status=1; \
	exit $$status

# the range-pin step response of the bias, outside CI
bias_step: layout
	signoff sim tools/crossings.toml bias_step --corner slow_cold,fast_hot --samples 0

# the output common-mode loop's gain, phase margin and start-up wherever the bleeds are on
# (at fast_cold the loads alone drop less than its target), outside CI
cmfb: layout
	signoff sim $(CONFIG) cmfb_loop cmfb_start --corner typical,slow_cold,slow_hot,fast_hot --at range_hl=0,1 --samples 0

# the off state at every corner in both ranges: the off current, each string's current and the
# IF outputs' level, outside CI. signoff sim holds off_current's typical limit at every corner
# given and exits 1 at the fast ones, so the target fails only when a run printed no figures.
off_state: layout
	@mkdir -p build; \
	signoff sim $(CONFIG) off --corner $(subst $(space),$(comma),$(CORNERS)) --at range_hl=0,1 --samples 0 \
	    --out build/off_state > build/off_state.log 2>&1; cat build/off_state.log; \
	test "$$(grep -c '^off .* off_current_ua=' build/off_state.log)" = $(words $(CORNERS) $(CORNERS))

# the wake bench as in CI, and again with the RF and LO running from en's edge at the conv step
# of 10 ps, outside CI. The second kind runs about 11 CPU-minutes, so its four runs go side by side.
WAKE_POINTS := slow_cold/0 slow_cold/1 slow_hot/0 slow_hot/1
wake_reference: layout
	@status=0; pids=""; for point in $(WAKE_POINTS); do \
	    corner=$${point%/*}; range=$${point#*/}; \
	    for kind in window from_start; do \
	        extra=""; [ $$kind = from_start ] && extra="--at lo_from_start=1 --at wake_step=10p"; \
	        signoff sim $(CONFIG) wake --corner $$corner --at range_hl=$$range $$extra --samples 0 \
	            --out build/wake_reference/$$kind/$$corner/$$range > build/wake_reference.$$kind.$$corner.$$range.log 2>&1 & \
	        pids="$$pids $$!"; \
	    done; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h '^wake ' build/wake_reference.*.log; exit $$status

# LP gain over 200 mismatch samples with a seed of its own, one corner a run, outside CI
mismatch_tail: deps layout
	@for corner in slow_cold slow_hot; do \
	    signoff sim $(CONFIG) conv --corner $$corner --at range_hl=0 --samples $(TAIL_SAMPLES) --seed $(TAIL_SEED) \
	        --out build/mismatch_tail/$$corner || exit 1; \
	done
	$(PYTHON) tools/mismatch_tail.py slow_cold build/mismatch_tail/slow_cold/spec/values.csv \
	    slow_hot build/mismatch_tail/slow_hot/spec/values.csv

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

# the model against the transistors (doc/model.rst), outside CI: the model bench and a
# whole-mixer two-tone run at every corner in both ranges, the 30-sample mismatch run and the
# hand noise estimate, then the comparison, whose P1dB needs the gain sweep of make datasheet
model_check: deps layout
	@status=0; \
	$(PYTHON) tools/model_check.py run || status=1; \
	$(PYTHON) tools/model_check.py summary || status=1; \
	exit $$status

unit: deps gmid
	$(PYTHON) -m pytest -q tests/cases

# CI: unit tests, the layout, then every configuration side by side, each printed whole when
# it ends; the unmet list is printed either way
test: unit layout
	@mkdir -p build/ci; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/ci/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config =="; cat build/ci/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending =="; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
