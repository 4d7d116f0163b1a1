# kulan-notch: the main job, the tests and sign-off.
#   make demo                      the tone bench at tt on the drawn leaves' extractions: gain, rejection and S11 of the whole LNA
#   make test                      unit tests of measure/, model/ and doc/, and signoff run on every configuration in signoff/
#   make sim BENCH=lo CORNER=tt    one bench at one corner while designing (no mismatch samples)
#   make signoff                   signoff run on every configuration in signoff/
#   make layout                    the drawn leaves, build/layout/lna_core.gds and lna_gm.gds, with their LEF
#                                  abstracts (klayout.db)
#   make layout-pex                their extractions with each device's fingers merged, for the whole-LNA benches
#   make layout-png                their plots, doc/layout_lna_core.png and doc/layout_lna_gm.png
PYTHON  ?= python3
SIGNOFF ?= signoff
BENCH   ?= tone
CORNER  ?= tt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: demo test unit sim signoff layout layout-pex layout-png clean

demo: layout-pex
	@echo "tone bench, tt, extracted lna_core and lna_gm: f_LO 0.9 GHz, -40 dBm tones at f_LO+5 MHz (905 MHz) and f_LO-40 MHz (860 MHz)"
	$(SIGNOFF) sim signoff/kulan_notch.toml tone --corner tt --samples 0 --out build/demo

unit:
	$(PYTHON) -m pytest -q tests

sim: layout-pex
	$(SIGNOFF) sim signoff/kulan_notch.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/sim_$(BENCH)_$(CORNER)

layout:
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/lna_core.py build/layout/lna_core.gds
	$(KLAYOUT_PYTHON) layout/lna_gm.py build/layout/lna_gm.gds

layout-pex: layout
	$(SIGNOFF) extract signoff/lna_core.toml lna_core --out build/layout/extract --to build/layout/extract
	$(PYTHON) layout/merge_fingers.py build/layout/extract/lna_core.spice build/layout/lna_core.pex.spice
	$(SIGNOFF) extract signoff/lna_gm.toml lna_gm --out build/layout/extract_gm --to build/layout/extract_gm
	$(PYTHON) layout/merge_fingers.py build/layout/extract_gm/lna_gm.spice build/layout/lna_gm.pex.spice

layout-png: layout
	$(PYTHON) layout/plot_layout.py build/layout/lna_core.gds doc/layout_lna_core.png
	$(PYTHON) layout/plot_layout.py build/layout/lna_gm.gds doc/layout_lna_gm.png

# The configurations run side by side (lna_core's checks are short and mostly one thread each), and the
# unit tests beside them; each one's output is printed whole when it ends.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-run-%,$(CONFIGS))

signoff: layout-pex
	@$(MAKE) --no-print-directory --output-sync=target -j $(words $(CONFIGS)) $(SIGNOFF_RUNS)

signoff-run-%:
	@echo "== $(SIGNOFF) run signoff/$*.toml"; $(SIGNOFF) run signoff/$*.toml

test: layout-pex
	@$(MAKE) --no-print-directory --output-sync=target -j $(words unit $(CONFIGS)) unit $(SIGNOFF_RUNS)

clean:
	rm -rf build

# ---- sweeps and crossings, outside CI (signoff sim on signoff/crossings/; figures in $(OUT)/*.log) ----
#   make startup-lna      whole-LNA start-up from the supply ramp, 12 us, at tt and ss_cold
#   make vsw-sweep        tone bench at VSW 0.30-0.45 V, tt and ss_hot (exits 1 where a point misses a row)
#   make passband-sweep   gain against offset from f_LO, -60 to +60 MHz in 5 MHz steps, tt and ss_hot
#   make crossings        gm, loop, startup, lo and tone at the crossings of the specification's ranges
#   make hr-study         the high-rejection mode's model study (model/hr.py) at the four corners
# VIEW=--schematic simulates lna_core's schematic in place of its extraction. startup-lna takes the
# schematic by default (STARTUP_VIEW): the start-up is set by the bias loop and the baseband capacitors,
# and 12 us of the whole LNA cost about 80 min of CPU a corner.
CROSSINGS := signoff/crossings/kulan_notch_crossings.toml
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ss_hot_rclo,ff_cold_rchi
OUT  ?= build
JOBS ?= 2
VIEW ?=
STARTUP_VIEW ?= --schematic

.PHONY: startup-lna vsw-sweep passband-sweep crossings hr-study

startup-lna:
	@mkdir -p $(OUT)
	$(SIGNOFF) sim $(CROSSINGS) startup_lna --corner tt,ss_cold $(STARTUP_VIEW) --samples 0 -j $(JOBS) --out $(OUT)/startup_lna > $(OUT)/startup_lna.log; status=$$?; cat $(OUT)/startup_lna.log; exit $$status

vsw-sweep:
	@mkdir -p $(OUT)
	$(SIGNOFF) sim signoff/kulan_notch.toml tone --corner tt,ss_hot $(VIEW) --samples 0 --at vswv=0.30,0.35,0.40,0.45 -j $(JOBS) --out $(OUT)/vsw_sweep > $(OUT)/vsw_sweep.log; status=$$?; cat $(OUT)/vsw_sweep.log; $(PYTHON) -m measure.sweep table-vsw $(OUT)/vsw_sweep.log || status=1; exit $$status

passband-sweep:
	@mkdir -p $(OUT)
	$(SIGNOFF) sim $(CROSSINGS) passband --corner tt,ss_hot $(VIEW) --samples 0 --at side=-1,1 -j $(JOBS) --out $(OUT)/passband_sweep > $(OUT)/passband_sweep.log; status=$$?; cat $(OUT)/passband_sweep.log; $(PYTHON) -m measure.sweep table-passband $(OUT)/passband_sweep.log || status=1; exit $$status

crossings:
	@mkdir -p $(OUT)
	$(SIGNOFF) sim $(CROSSINGS) gm loop startup lo tone --corner $(CROSSING_CORNERS) $(VIEW) --samples 0 -j $(JOBS) --out $(OUT)/crossings > $(OUT)/crossings.log; status=$$?; cat $(OUT)/crossings.log; exit $$status

# one numpy thread a corner: the four corners run side by side
hr-study:
	@mkdir -p $(OUT)
	OPENBLAS_NUM_THREADS=1 $(SIGNOFF) sim $(CROSSINGS) hr_study --corner tt,ss_hot,ss_cold,ff_cold $(VIEW) --samples 0 -j 4 --out $(OUT)/hr_study > $(OUT)/hr_study.log; status=$$?; cat $(OUT)/hr_study.log; exit $$status

# ---- datasheet curves, outside CI (signoff sim; logs and runs in $(OUT)/datasheet/, plots in doc/plots/) ----
#   make datasheet-sweeps   the passband deck on the LNA and on its switched-C copy (lpkg, rpkg shorted, as
#                           the swc bench), f_LO 0.9 GHz; the tone bench at f_LO 0.7-1.0 GHz; all at tt and
#                           ss_hot; the band bench at f_LO 1.0 GHz, tt (power split). 23 whole-LNA runs.
#   make datasheet-plots    doc/plots/*.png and doc/plots/README.md from those logs (doc/plot_datasheet.py)
# signoff sim also exits 1 where a row misses its limit at a point off the specification, so its status is
# not the test: doc/plot_datasheet.py check fails when a run is missing, failed or lacks a figure.
DS     := $(OUT)/datasheet
DS_FLO := 0.7e9,0.75e9,0.8e9,0.85e9,0.9e9,0.95e9,1.0e9

.PHONY: datasheet-sweeps datasheet-plots

datasheet-sweeps:
	@mkdir -p $(DS)
	-$(SIGNOFF) sim $(CROSSINGS) passband --corner tt,ss_hot $(VIEW) --samples 0 --at side=-1,1 -j $(JOBS) --out $(DS)/passband_lc > $(DS)/passband_lc.log
	-$(SIGNOFF) sim $(CROSSINGS) passband --corner tt,ss_hot $(VIEW) --samples 0 --at side=-1,1 --at lpkg=1e-12 --at rpkg=1e-3 -j $(JOBS) --out $(DS)/passband_sc > $(DS)/passband_sc.log
	-$(SIGNOFF) sim signoff/kulan_notch.toml tone --corner tt,ss_hot $(VIEW) --samples 0 --at flo=$(DS_FLO) -j $(JOBS) --out $(DS)/tone_flo > $(DS)/tone_flo.log
	-$(SIGNOFF) sim signoff/kulan_notch.toml band --corner tt $(VIEW) --samples 0 --at flo=1.0e9 -j $(JOBS) --out $(DS)/band_power > $(DS)/band_power.log
	$(PYTHON) doc/plot_datasheet.py check $(DS)

datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py plot $(DS) doc/plots
