# maegate: make tran-typ, corners, crossings, layout and test; every target sets up what it needs (build/venv).

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/maegate.toml
CORNERS := tt,ss_cold,ff_hot
JOBS ?= 4
MC ?= 40
BENCHES = $(shell $(PYTHON) -c 'import tomllib; print(*(b["name"] for b in tomllib.load(open("$(CONFIG)", "rb"))["bench"]))')

.PHONY: all venv layout tran-typ corners crossings clamp-iv chatter-sweep test unit cases signoff clean

all: test

$(VPY): requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(VPY)

venv: $(VPY)

# The drawn core: build/gds/rect.gds and build/gds/clamp.gds, and their pictures in doc/.
layout:
	$(KLAYOUT_PYTHON) layout/core.py build/gds doc

# The whole circuit at typical: burst, step, overvoltage, RF off, 1.1 V burst, second burst, EN cycle.
tran-typ: $(VPY)
	signoff sim $(CONFIG) tran --corner tt --out build/sim/tran-typ

# Every bench at the three corners, then the reset threshold over MC mismatch samples at each; the record is
# written whatever the runs gave, and the target fails afterwards if a run or a row failed.
corners: $(VPY)
	mkdir -p build doc/records
	status=0; \
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/corners \
	  | tee build/corners.log || status=1; \
	signoff sim $(CONFIG) rst --corner $(CORNERS) --samples $(MC) -j $(JOBS) --out build/corners-mc \
	  | tee build/corners-mc.log || status=1; \
	$(VPY) tools/record.py "Corners and mismatch" "make corners MC=$(MC)" build/corners.log build/corners-mc.log \
	  > doc/records/corners.md && exit $$status

# Each block's shortest bench at the crossings of the specification's ranges, outside CI: slow and cold, passives
# against transistors (ss with res/cap low, ff with res/cap high), and fast and hot at 0.9 V, where the reset may
# stay asserted, so only the rectifier runs there, for 12 us (its gate network settles slowly at low amplitude).
# The crossing corners live in bench/sweeps.toml, so CI never runs them. Schematic throughout.
CROSS_BENCHES := rect_alone clamp_iv rst startup burst
crossings: $(VPY)
	mkdir -p build doc/records
	status=0; \
	signoff sim $(SWEEPS) $(CROSS_BENCHES) --corner ss_cold,ss_rc_low,ff_rc_high --samples 0 -j $(JOBS) --out build/crossings \
	  | tee build/crossings.log || status=1; \
	signoff sim $(SWEEPS) rect_low --corner ff_hot --at amp=0.9 --at pre=0.64 --at cycles=5200 --samples 0 -j $(JOBS) --out build/crossings-low \
	  | tee build/crossings-low.log || status=1; \
	$(VPY) tools/record.py "Crossings" "make crossings" build/crossings.log build/crossings-low.log \
	  > doc/records/crossings.md && exit $$status

# CI's command: the measures' tests, the project's own cases, then the sign-off of every configuration.
test: unit cases signoff

unit: $(VPY)
	$(VPY) -m unittest discover -s tests

cases: $(VPY)
	$(VPY) tests/run_cases.py

signoff: $(VPY) layout
	@echo "== open items (signoff/pending) =="; cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config =="; \
	  signoff run $$config || exit 1; \
	done

# Sweeps outside CI, recorded under doc/records (a failed run is recorded too).
SWEEPS := bench/sweeps.toml
SWEEP_CORNERS := --corner tt,ss_cold,ff_hot -j 2

# The clamp's I-V on a slow ramp at the three corners (review R1); about 10 s.
clamp-iv: $(VPY)
	mkdir -p build doc/records
	signoff sim $(SWEEPS) clamp_iv $(SWEEP_CORNERS) --out build/clamp_iv | tee build/clamp_iv.log
	$(VPY) tools/record.py "Clamp I-V" "signoff sim $(SWEEPS) clamp_iv $(SWEEP_CORNERS)" build/clamp_iv.log \
	  > doc/records/clamp-iv.md

# Reset chatter through a slow amplitude sweep, 1.0 to 1.3 V and back, 10 kohm (review R4); about 31 minutes.
chatter-sweep: $(VPY)
	mkdir -p build doc/records
	signoff sim $(SWEEPS) chatter_sweep $(SWEEP_CORNERS) --out build/chatter_sweep | tee build/chatter_sweep.log
	$(VPY) tools/record.py "Reset chatter sweep" "signoff sim $(SWEEPS) chatter_sweep $(SWEEP_CORNERS)" \
	  build/chatter_sweep.log > doc/records/chatter-sweep.md

clean:
	rm -rf build
