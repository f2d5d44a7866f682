# PYTHON ENVIRONMENT
# Every target runs in the pinned environment in .venv, which holds klayout for the layout
# script as well, so a fresh clone needs no Python of its own beyond python3.
VENV := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
MODEL_RUN ?= build/signoff/pa
MODEL_CORNERS ?= tt slow_cold slow_hot fast_hot fast_cold
LARGE_RUN ?= $(wildcard $(MODEL_RUN)/spec/large_high)
PLOTS ?= doc/plots
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# `make` alone runs the main bench.
.DEFAULT_GOAL := main

.PHONY: main test pytest signoff layout layout-plot crossings-large crossings-rectifier rugged plots datasheet results linearity chirp clean

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

main: $(VENV)/installed build/gds/pa_stack.gds
	signoff sim signoff/pa.toml large_high --corner tt --samples 0

test: pytest signoff

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# The drawn core is rebuilt every time, since it reads its sizes from the schematic. The kit's
# PCells write one fixed file in /tmp, so two builds at once take turns on a lock.
layout: $(VENV)/installed
	flock /tmp/pa_layout.lock env KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON) layout/pa_stack.py build/gds/pa_stack.gds

build/gds/pa_stack.gds: $(VENV)/installed layout/pa_stack.py circuits/pa_stack.sp
	$(MAKE) layout

layout-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON) layout/plot.py build/gds/pa_stack.gds doc/plots/pa_stack_layout.png

# The configurations start together, pa on six runs and the others on one each, so the short
# ones overlap pa's runs instead of following them, with nine ngspice runs at most. A run holds
# up to about 3 GB, and with pa on eight and one more run beside CI the machine's 24 GB ran out
# and the kernel killed a sweep (clean-clone run of commit f6ad36a).
signoff: layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$name in pa) cores=6 ;; rugged) cores=2 ;; *) cores=1 ;; esac; \
		( signoff run $$config -j $$cores > build/signoff-$$name.log 2>&1; \
		  echo $$? > build/signoff-$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/signoff-$$name.log; \
		[ "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

crossings-large: layout
	signoff sim runs/crossings_large.toml large_high --corner fast_hot_low,passives_slow,passives_fast --samples 0 -j 3

crossings-rectifier: layout
	signoff sim runs/crossings_rectifier.toml large_high large_low limit_loop --corner slow_cold_high,fast_hot_low,tt_cold_high --samples 0 -j 6

# The rugged configuration, outside CI: four runs of about 25 CPU minutes each.
rugged: layout
	signoff sim runs/rugged.toml rugged_matched rugged_reactive -j 4

plots:
	$(PYTHON) -m report.plots doc/plots build/signoff/pa/spec

# Both read whole runs only. --partial, with other folders, shows what a partial run gives.
# ORIGIN names what made the run folders, for example: make datasheet ORIGIN="clean-clone .ci/run of commit 30ab6b7"
datasheet:
	$(PYTHON) -m report.datasheet --pa build/signoff/pa --stack build/signoff/pa_stack --crossings build/signoff/crossings --out doc/datasheet.md $(if $(ORIGIN),--origin "$(ORIGIN)")

# The model's full AM-AM, AM-PM and chirp bursts, outside CI. Each writes build/NAME/summary.csv, or
# build/NAME/failure.txt with the reason, for make datasheet.
linearity:
	$(PYTHON) -m model.linearity $(MODEL_RUN) build/linearity --corners $(MODEL_CORNERS) $(if $(LARGE_RUN),--large $(LARGE_RUN)) --plot $(PLOTS)/linearity.png

chirp:
	$(PYTHON) -m model.chirp $(MODEL_RUN) build/chirp --corners $(MODEL_CORNERS) --plots $(PLOTS)

results:
	$(PYTHON) -m report.results --run build/signoff/pa --config signoff/pa.toml --readme README.md

clean:
	rm -rf build
