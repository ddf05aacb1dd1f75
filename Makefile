# maegate: make tran-typ (the whole circuit at typical), make test (what CI runs).
# Every target sets up what it needs itself (build/venv from requirements.txt).

SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/maegate.toml

.PHONY: all venv layout tran-typ test unit cases signoff clean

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

# CI's command: the measures' tests, the project's own cases, then the sign-off of every configuration.
test: unit cases signoff

unit: $(VPY)
	$(VPY) -m unittest discover -s tests

cases: $(VPY)
	$(VPY) tests/run_cases.py

signoff: $(VPY)
	@echo "== open items (signoff/pending) =="; cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config =="; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
