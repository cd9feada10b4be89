VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/pulser.toml

.PHONY: all venv gmid test pulse rtl signoff crossings mismatch model-sweep plots pending clean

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
	$(PYTHON) benches/plot_datasheet.py build/signoff/pulser.sim.pulse --corners typ --without-model --out build/pulse

signoff: gmid layout rtl
	signoff run $(CONFIG)

# SEQUENCER FOR THE PATTERN BENCH
rtl: build/rtl/pattern_seq.vvp

build/rtl/pattern_seq.vvp: rtl/pulse_seq.sv benches/pattern_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Runs outside CI, about fifteen minutes on seven cores, and writes doc/crossings.md.
crossings: venv layout
	$(PYTHON) benches/crossings.py -j 7

# Runs outside CI, thirty mismatch samples at slow and at fast (about ten minutes on
# seven cores), and writes doc/mismatch.md.
mismatch: venv layout
	$(PYTHON) benches/mismatch.py -j 7

# Runs outside CI, nine model runs two at a time (about 13 minutes), and writes doc/model_sweep.md.
model-sweep: venv layout
	$(PYTHON) model/sweep.py -j 2

# Datasheet figures and electrical table from the last full sign-off run.
plots: venv
	$(PYTHON) benches/plot_datasheet.py build/signoff/pulser
	$(PYTHON) benches/datasheet_tables.py build/signoff/pulser --write doc/datasheet.md

pending:
	@cat signoff/pending

clean:
	rm -rf build

# DRAWN CORE
.PHONY: layout
layout: venv
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pcells.py
	$(PYTHON) layout/pulser_core.py
