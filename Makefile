# Wento: make targets, run from the project's root.
#   make run                            trim the whole circuit at the typical corner (code, frequency)
#   make test                           the Python tests (measurement, trim procedure, TC restore)
#   make signoff                        the project's sign-off, whole, on every configuration in signoff/
#   make sim BENCH=loop CORNER=ss_cold  one bench at one corner while designing (no mismatch samples)
#   make layout                         the drawn DAC (build/layout/wento_dac.gds) and its merged extraction
#   make layout-png                     docs/wento_dac_layout.png from that GDS
# The Python parts run in build/venv (the system Python 3 with numpy, scipy and pytest from PyPI).
VENV    := build/venv
CONFIG  ?= signoff/wento.toml
BENCH   ?= trim
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: run test signoff sim lock clean layout layout-png
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

$(VENV)/.installed: pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

run: $(VENV)/.installed layout
	signoff sim signoff/wento.toml trim --corner tt --samples 0

test: $(VENV)/.installed
	python3 -m pytest -q tests

signoff: $(VENV)/.installed layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

sim: $(VENV)/.installed layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

layout: build/layout/wento_dac.gds build/layout/wento_dac_merged.spice

build/layout/wento_dac.gds: layout/wento_dac.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wento_dac.tcl

# Magic's extraction (signoff extract), merged into one kit device a group of parallel units;
# signoff/wento_dac.toml signs off on it and signoff/wento.toml simulates it in every bench
build/layout/wento_dac_merged.spice: build/layout/wento_dac.gds circuits/wento_dac.spice layout/merge_extracted.py
	signoff extract -j 2 -D merged= signoff/wento_dac.toml wento_dac
	python3 layout/merge_extracted.py build/extracted/wento_dac.spice $@

layout-png: build/layout/wento_dac.gds
	klayout -zz -r layout/wento_dac_png.py -rd gds=$< -rd png=docs/wento_dac_layout.png

lock:
	signoff lock

clean:
	rm -rf build
