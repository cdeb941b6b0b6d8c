# Wento: make targets, run from the project's root.
#   make run                            trim the whole circuit at the typical corner (code, frequency)
#   make test                           the Python tests (measurement, trim procedure, TC restore)
#   make signoff                        the project's sign-off, whole, on every configuration in signoff/
#   make sim BENCH=loop CORNER=ss_cold  one bench at one corner while designing (no mismatch samples)
# The Python parts run in build/venv (the system Python 3 with numpy, scipy and pytest from PyPI).
VENV    := build/venv
CONFIG  ?= signoff/wento.toml
BENCH   ?= trim
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: run test signoff sim lock clean

$(VENV)/.installed: pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

run: $(VENV)/.installed
	signoff sim signoff/wento.toml trim --corner tt --samples 0

test: $(VENV)/.installed
	python3 -m pytest -q tests

signoff: $(VENV)/.installed
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

sim: $(VENV)/.installed
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

lock:
	signoff lock

clean:
	rm -rf build
