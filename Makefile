VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/pulser.toml
PULSE_RUN := build/signoff/pulser.sim.pulse/spec/pulse/typ

.PHONY: all venv gmid test pulse signoff crossings pending clean

all: gmid

# PYTHON ENVIRONMENT
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gmid: venv
	$(PYTHON) sizing/gmid.py

test: gmid
	$(PYTHON) -m pytest -q tests

pulse: venv layout
	signoff sim $(CONFIG) pulse --corner typ
	$(PYTHON) benches/plot_pulse.py $(PULSE_RUN)/corner.txt doc/pulse_typ.png

signoff: gmid layout
	signoff run $(CONFIG)

# Runs outside CI, about seven minutes on seven cores, and writes doc/crossings.md.
crossings: venv layout
	$(PYTHON) benches/crossings.py -j 7

pending:
	@cat signoff/pending

clean:
	rm -rf build

# DRAWN CORE
.PHONY: layout
layout: venv
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pcells.py
	$(PYTHON) layout/pulser_core.py
