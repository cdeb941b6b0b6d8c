# Wento: make targets. Every target runs from the project's root.
#   make run                     trim the whole circuit at the typical corner; prints code and frequency
#   make test                    the Python tests (measurement, trim procedure, TC restore)
#   make signoff                 the project's sign-off, whole, on every configuration in signoff/
#   make sim BENCH=loop CORNER=ss_cold   one bench at one corner while designing
PYTHON  ?= python3
CONFIG  ?= signoff/wento.toml
BENCH   ?= trim
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test signoff sim lock clean

run:
	signoff sim signoff/wento.toml trim --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

clean:
	rm -rf build
