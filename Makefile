# Wento: make targets, run from the project's root.
#   make run                            trim the whole circuit at the typical corner (code, frequency)
#   make test                           the Python tests (measurement, trim procedure, TC restore)
#   make signoff                        the project's sign-off, whole, on every configuration in signoff/
#   make sim BENCH=loop CORNER=ss_cold  one bench at one corner while designing (no mismatch samples)
# Listed runs outside CI (benches/listed.toml; record in docs/listed-runs.md), each ending in one table
# of figures against the limits (build/listed/MODE.md) that lists every failure:
#   make crossings                      block benches at the four crossing corners
#   make vref-sequencing                whole circuit powered up with VREF late, early or dipping (R6)
#   make tc-restored                    rows at 0 or 70 C beside the same with the resistor TC restored (C4)
#   make layout                         the drawn DAC (build/layout/wento_dac.gds) and its merged extraction
#   make layout-png                     docs/wento_dac_layout.png from that GDS
# Model records outside CI (benches/records.toml; record in docs/model-records.md), figures from the model:
#   make model-typical                  model/typical/wento_osc_params.svh, the logic bench's parameters (tt)
#   make model-sweep                    all 512 settings at each corner and fixed-seed sample
#   make model-long                     10^5 periods at tt with the jitter estimate: spread, Allan deviation
#   make flow                           the trim register through the stock flow by hand (build/flow)
#   make plots                          the datasheet's PNGs from the runs under build/records/datasheet
# The Python parts run in build/venv (the system Python 3 with numpy, scipy and pytest from PyPI).
VENV    := build/venv
CONFIG  ?= signoff/wento.toml
BENCH   ?= trim
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: run test signoff sim lock clean crossings vref-sequencing tc-restored layout layout-png \
        model-typical model-params model-sweep model-long flow datasheet-runs plots

LISTED   := benches/listed.toml
JOBS     ?= 3
CROSSING := ss_0c_550_rclow,ff_70c_650_rchigh,ff_70c_550_rclow,ss_0c_650_rchigh
# the settings tt and ss_cold trim to (RANGE 0 at both)
TT_CODE  ?= 31
SS_CODE  ?= 146
LOUT     := build/listed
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

# Each `signoff sim` may fail on a run ('-'): the table reads every run's log and reports it.
crossings: $(VENV)/.installed
	-signoff sim $(LISTED) bias_start loop dac cmp ramp body --corner $(CROSSING) -j $(JOBS) --out $(LOUT)/crossings
	python3 -m wento.listed_table crossings $(LOUT)/crossings

vref-sequencing: $(VENV)/.installed
	-signoff sim $(LISTED) vref_seq --corner tt --at rng=0 --at code=$(TT_CODE) --at case=0,1,2,3 \
	    -j $(JOBS) --out $(LOUT)/vref_seq_tt
	-signoff sim $(LISTED) vref_seq --corner ss_cold --at rng=0 --at code=$(SS_CODE) --at case=0,1,2,3 \
	    -j $(JOBS) --out $(LOUT)/vref_seq_ss_cold
	python3 -m wento.listed_table vref_seq $(LOUT)/vref_seq_tt $(LOUT)/vref_seq_ss_cold

# TC_RUNS picks some of the four (make tc-restored TC_RUNS="loop body"); the table reads those.
TC_RUNS  ?= loop body bias_start startup
TC_CORNERS_loop       := --corner ss_cold,ff_hot
TC_CORNERS_body       := --corner tt,ss_cold,ff_hot --at temp=70 --at vdd=0.55,0.65
TC_CORNERS_bias_start := --corner ss_cold,ff_hot --at vdd=0.55,0.65
TC_CORNERS_startup    := --corner ss_cold,ff_hot --at vdd=0.55

tc-restored: $(VENV)/.installed
	-@for b in $(TC_RUNS); do \
	    case $$b in \
	    loop) args="$(TC_CORNERS_loop)";; body) args="$(TC_CORNERS_body)";; \
	    bias_start) args="$(TC_CORNERS_bias_start)";; startup) args="$(TC_CORNERS_startup)";; \
	    *) echo "tc-restored: no run named $$b"; exit 2;; esac; \
	    echo "signoff sim $(LISTED) $$b $${b}_tc $$args -j $(JOBS) --out $(LOUT)/tc_$$b"; \
	    signoff sim $(LISTED) $$b $${b}_tc $$args -j $(JOBS) --out $(LOUT)/tc_$$b; \
	done
	python3 -m wento.listed_table tc $(foreach b,$(TC_RUNS),$(LOUT)/tc_$(b))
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

# ---- model records ----------------------------------------------------------------------------
RECORDS  := build/records
RCORNERS := tt,ss_cold,ff_hot

model-typical: $(VENV)/.installed layout
	signoff sim signoff/wento.toml model --corner tt --out $(RECORDS)/typical
	{ echo "// Generated by make model-typical: the model bench's block simulations at tt (signoff sim signoff/wento.toml model --corner tt). Do not edit."; \
	  cat $(RECORDS)/typical/spec/model/tt/wento_osc_params.svh; } > model/typical/wento_osc_params.svh

# the parameters of every corner and sample; make model-params runs them again
PARAMS_DONE := $(RECORDS)/params.done
$(PARAMS_DONE): wento/model.py wento/bench_model.py model/wento_osc_model.sv $(wildcard circuits/*.spice) | $(VENV)/.installed layout
	signoff sim benches/records.toml model_params --corner $(RCORNERS) -j $(JOBS) --out $(RECORDS)/nominal
	signoff sim benches/records.toml model_params --corner $(RCORNERS) --samples 10 -j $(JOBS) --out $(RECORDS)/samples
	touch $@

model-params:
	rm -f $(PARAMS_DONE)
	$(MAKE) $(PARAMS_DONE)

model-sweep: $(PARAMS_DONE)
	python3 -m wento.records sweep $(RECORDS)/sweep $(RECORDS)/nominal $(RECORDS)/samples

model-long: $(PARAMS_DONE)
	signoff sim signoff/wento.toml jitter --corner tt --out $(RECORDS)/jitter
	python3 -m wento.records long $(RECORDS)/long $(RECORDS)/nominal/spec/model_params/tt/wento_osc_params.svh \
	  $(RECORDS)/jitter/spec/jitter/tt/run.log

# the trim register through ORFS's stock flow, by hand (the flow bench runs the same in its run folder)
flow:
	make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow NUM_CORES=2

# ---- datasheet --------------------------------------------------------------------------------
datasheet-runs: $(VENV)/.installed layout
	signoff sim signoff/wento.toml drift startup model --corner $(RCORNERS) -j 6 --out $(RECORDS)/datasheet
	signoff sim signoff/wento.toml power --corner $(RCORNERS) -j 3 --out $(RECORDS)/power

plots: $(VENV)/.installed
	python3 -m wento.plots $(RECORDS)/datasheet $(RECORDS)/sweep docs

lock:
	signoff lock

clean:
	rm -rf build
