SIGNOFF ?= signoff
CONFIG := signoff/hemcurve.toml
CORNER ?= typical
BENCHES := system power_up_code startup headroom psrr loop buffer line mux trim drift

.PHONY: all tap model test crossings clean logic flow layout extracted layout-picture rules drift-mismatch ramps ramp-step drift-methods mismatch-breakdown model-breakdown trim-extremes corner-split datasheet datasheet-runs

# the mismatch rows and the model bench, the longest at one corner, are left to make test
all: tap model extracted
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0

tap: build/tap/hemcurve_tap_model.inc

build/tap/hemcurve_tap.vvp: rtl/hemcurve_tap.sv
	mkdir -p $(@D)
	iverilog -g2012 -s hemcurve_tap -o $@ $<

model: build/model/hemcurve.osdi

# the model runs where it is compiled, so openvaf's default target cpu is kept
build/model/hemcurve.osdi: model/hemcurve.va
	mkdir -p $(@D)
	openvaf -D PHYSICAL_CONSTANTS_NIST2010 $< -o $@

build/tap/hemcurve_tap_model.inc: build/tap/hemcurve_tap.vvp
	printf '.model tap_register d_cosim simulation="ivlng" sim_args=["%s"]\n' "$(CURDIR)/$<" > $@

logic:
	PYTHONPATH=. python3 benches/logic.py

flow:
	python3 flow/run.py

test: tap model extracted
	python3 -m pytest -q tests
	$(SIGNOFF) run signoff/hemcurve_core.toml
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

CROSSINGS_JOBS ?= 3

crossings: tap extracted
	python3 crossings/report.py --jobs $(CROSSINGS_JOBS) $(SIGNOFF)


PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
KLAYOUT_RUN = scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	mkdir -p build/layout
	$(KLAYOUT_RUN) $(KLAYOUT) -zz -r layout/core.py; status=$$?; rm -rf $$scratch; exit $$status

# the whole-circuit benches take the extracted core with selft=0, as the schematic cells have it
extracted: layout
	$(SIGNOFF) extract signoff/hemcurve_core.toml hemcurve_core
	python3 layout/selft.py build/extracted/hemcurve_core.spice build/layout/hemcurve_core_extracted.spice

rules: layout
	python3 layout/rules.py build/layout/hemcurve_core.gds hemcurve_core

layout-picture: layout
	$(KLAYOUT_RUN) $(KLAYOUT) -zz -r layout/picture.py; status=$$?; rm -rf $$scratch; exit $$status

# design studies outside CI, recorded in doc/
STUDY_JOBS ?= 3
DRIFT_CORNERS ?= typical slow_cold fast_hot

# one folder a corner, and every corner runs even after a miss
drift-mismatch: tap extracted
	status=0; for corner in $(DRIFT_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) drift --corner $$corner --samples 30 -j $(STUDY_JOBS) --out build/studies/drift-mismatch-$$corner || status=1; \
	done; exit $$status

ramps: tap extracted
	$(SIGNOFF) sim analysis/hemcurve.toml startup_ramp_100us startup_ramp_1ms startup_ramp_1us --samples 0 -j $(STUDY_JOBS) --out build/studies/ramps

# the 1 ms and 1 us ramps once more at finer step limits
ramp-step: tap extracted
	$(SIGNOFF) sim analysis/hemcurve.toml startup_ramp_1ms_fine startup_ramp_1us_fine --samples 0 -j 2 --out build/studies/ramp-step

drift-methods: tap extracted
	$(SIGNOFF) sim analysis/hemcurve.toml drift_methods --corner typical,slow_cold,fast_hot --samples 0 --out build/studies/drift-methods
	$(SIGNOFF) sim analysis/hemcurve.toml drift_methods --corner typical --samples 10 --out build/studies/drift-methods-samples

trim-extremes: tap extracted
	$(SIGNOFF) sim $(CONFIG) trim --corner slow_cold,fast_hot --samples 10 --seed 2 --out build/studies/trim-extremes

corner-split: tap extracted
	$(SIGNOFF) sim analysis/hemcurve.toml drift --corner typical,slow_cold,fast_hot,mos_ss,res_wcs,hbt_wcs,vdd_low,mos_ff,res_bcs,hbt_bcs,vdd_high --samples 0 --out build/studies/corner-split
	$(SIGNOFF) sim analysis/hemcurve.toml spread --corner typical,fast_hot,mos_ff,res_bcs,hbt_bcs,slow_cold,mos_ss,res_wcs,hbt_wcs --samples 10 --seed 2 --out build/studies/corner-spread

model-breakdown: tap model extracted
	-$(SIGNOFF) sim $(CONFIG) model --corner fast_hot --samples 0 --out build/studies/model
	PYTHONPATH=. python3 analysis/model_breakdown.py build/studies/model/spec/model/fast_hot 3000

mismatch-breakdown:
	PYTHONPATH=. python3 analysis/breakdown.py 30

# datasheet runs and plots, outside CI
DATASHEET_RUNS := build/datasheet
DATASHEET_JOBS ?= 2

# the model's trim yield row is open at fast_hot, so a miss of the model run does not stop the plots.
# analysis/datasheet.py fails on any figure that a run did not print.
datasheet-runs: tap model extracted
	$(SIGNOFF) sim $(CONFIG) drift --corner typical,slow_cold,fast_hot --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/drift
	$(SIGNOFF) sim $(CONFIG) startup psrr line buffer headroom system --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/corners
	$(SIGNOFF) sim $(CONFIG) psrr --corner typical --at vdd=2.7,3.6 -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/supply
	$(SIGNOFF) sim $(CONFIG) trim --samples 30 -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/trim
	$(SIGNOFF) sim analysis/datasheet.toml noise --corner typical --out $(DATASHEET_RUNS)/noise
	$(SIGNOFF) sim analysis/datasheet.toml tester --corner typical --out $(DATASHEET_RUNS)/tester
	-$(SIGNOFF) sim $(CONFIG) model --corner typical,slow_cold,fast_hot --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/model

# an outer PYTHONPATH is kept, so that matplotlib can come from a private install
datasheet: datasheet-runs
	PYTHONPATH=.$${PYTHONPATH:+:$$PYTHONPATH} python3 analysis/datasheet.py $(DATASHEET_RUNS)
