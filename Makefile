# kulan-notch: the main job, the tests and sign-off.
#   make demo                      the tone bench at tt: gain, rejection and S11 of the whole LNA (schematic)
#   make test                      unit tests of measure/, then signoff run on every configuration in signoff/
#   make sim BENCH=lo CORNER=tt    one bench at one corner while designing (no mismatch samples)
#   make signoff                   signoff run on every configuration in signoff/
PYTHON  ?= python3
SIGNOFF ?= signoff
BENCH   ?= tone
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: demo test unit sim signoff clean

demo:
	$(SIGNOFF) sim signoff/kulan_notch.toml tone --corner tt --samples 0 --out build/demo

unit:
	$(PYTHON) -m pytest -q tests

sim:
	$(SIGNOFF) sim signoff/kulan_notch.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/sim_$(BENCH)_$(CORNER)

signoff:
	@set -e; for c in $(CONFIGS); do echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c; done

test: unit signoff

clean:
	rm -rf build
