PYTHON ?= python3
CONFIG := signoff/pulser.toml
PULSE_RUN := build/signoff/pulser.sim.pulse/spec/pulse/typ

.PHONY: all gmid test pulse signoff pending clean

all: gmid

gmid:
	$(PYTHON) sizing/gmid.py

test: gmid
	$(PYTHON) -m pytest -q tests

pulse:
	signoff sim $(CONFIG) pulse --corner typ
	$(PYTHON) benches/plot_pulse.py $(PULSE_RUN)/corner.txt doc/pulse_typ.png

signoff: gmid
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
