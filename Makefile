SIGNOFF ?= signoff
CONFIG := signoff/hemcurve.toml
CORNER ?= typical

.PHONY: all tap test results crossings clean

all: results

tap: build/tap/hemcurve_tap_model.inc

build/tap/hemcurve_tap.vvp: rtl/hemcurve_tap.sv
	mkdir -p $(@D)
	iverilog -g2012 -s hemcurve_tap -o $@ $<

build/tap/hemcurve_tap_model.inc: build/tap/hemcurve_tap.vvp
	printf '.model tap_register d_cosim simulation="ivlng" sim_args=["%s"]\n' "$(CURDIR)/$<" > $@

results: tap
	PYTHONPATH=. python3 -m hemcurve.results $(CONFIG) $(CORNER)

test: tap
	python3 -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

crossings: tap
	python3 crossings/report.py $(SIGNOFF)
