SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG ?= signoff/slicer.toml
BENCH ?= prbs
CORNER ?= tt
SIM_RUNS = build/signoff/slicer.sim.prbs/spec/prbs

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all stimuli layout layout-plot sim plot test signoff check results crossings clean

all: stimuli layout

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout.log 2>&1
	@test -s $@ || { grep -i error build/layout.log; exit 1; }

layout-plot: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/core.gds $@ 900

# the python environment that the tests, the plots and the benches' measurement scripts run in
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

stimuli: benches/stimuli/prbs.inc

benches/stimuli/prbs.inc: benches/make_stimuli.py measure/pattern.py measure/offset.py measure/bursts.py measure/startup.py | $(PYTHON)
	$(PYTHON) benches/make_stimuli.py

sim: stimuli layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# signoff sim exits non-zero when a row is missed; the plot still needs the runs, and fails without them.
# --at pins the typical corner's own supply and temperature, so that the crossing rows add no runs (signoff then
# names each run folder with them)
plot: stimuli layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) prbs --corner tt --at vdd=1.8 --at temp=27 || true
	$(PYTHON) -m measure.plot $(SIM_RUNS)/tt_polarity_1_swing_0.04_temp_27.0_vdd_1.8/prbs.txt $(SIM_RUNS)/tt_polarity_1_swing_0.3_temp_27.0_vdd_1.8/prbs.txt doc/prbs_tt.png

test: $(PYTHON)
	$(PYTHON) -m pytest -q

# the configurations run side by side (the core's few runs beside the slicer's many), each into its own
# log, which is printed whole once both have ended; each must end SIGNOFF PASS or SIGNOFF OPEN
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: stimuli layout
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || true; done; \
	status=0; for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		echo "signoff run $$config"; cat $$log; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || status=1; \
	done; \
	exit $$status

check: test signoff
	@echo "pending items (signoff/pending):"; cat signoff/pending

# the README's results table, typed out from the tables of the last make check
results: $(PYTHON)
	$(PYTHON) -m report.table signoff/pending $(foreach config,$(CONFIGS),$(config) build/signoff/$(basename $(notdir $(config))))

# each block's shortest bench once at every crossing (bias: startup; detectors: det_loop; TIAMP: tiamp_dc,
# tiamp_loop; comparator: delay; clear ladder: reset; the whole slicer: prbs), outside CI. --at pins supply and
# temperature, so that the crossing rows' own sweeps do not multiply the runs. The document Crossings keeps the results.
CROSSING_BENCHES = startup det_loop tiamp_dc tiamp_loop delay reset prbs
CROSSINGS = ss:1.62:85 ff:1.62:-40 ff:1.62:85 tt:1.62:27 tt:1.98:27 ss_passives_low:1.62:-40 ff_passives_high:1.98:85

crossings: stimuli layout
	@mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
		IFS=: read -r corner vdd temp <<< "$$crossing"; \
		echo "crossing $$corner at $$vdd V, $$temp C"; \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim crossings/slicer.toml $(CROSSING_BENCHES) --corner $$corner \
			--at vdd=$$vdd --at temp=$$temp --out build/crossings/$$corner-$$vdd-$$temp | tee build/crossings/$$corner-$$vdd-$$temp.log || true; \
	done
	$(PYTHON) -m crossings.table build/crossings "make crossings, $$(git rev-parse --short HEAD)" > build/crossings/table.rst

clean:
	rm -rf build
