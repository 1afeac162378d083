# Peplex: tables, tests and sign-off runs
PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/peplex.toml

.PHONY: all venv tables test layout leak rx plots signoff clean

all: test

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/.done

build/gmid/.done: peplex/gmid.py peplex/spice.py
	$(PYTHON) -m peplex.gmid build/gmid
	touch $@

tables: build/gmid/.done

test: venv tables
	$(VENV)/bin/python -m pytest -q tests

# the drawn LNTA core and its picture
layout: venv
	$(VENV)/bin/python layout/lnta_core.py build/gds/lnta_core.gds doc/lnta_core.png

# the whole receiver at tt: leakage cancelled and the -60 dBm tone received
leak: tables
	signoff sim $(CONFIG) leak --corner tt

rx: tables
	signoff sim $(CONFIG) rx --corner tt

# datasheet plots at tt, on the header and netlist of an s11 run, and the phase sweep at
# every corner
plots: venv tables
	signoff sim $(CONFIG) s11 --corner tt --samples 0 --out build/plots/signoff
	for corner in tt ss ff; do signoff sim $(CONFIG) phase --corner $$corner --samples 0 --out build/plots/phase_$$corner || exit 1; done
	$(VENV)/bin/python doc/plots.py build/plots

signoff: tables
	signoff run $(CONFIG)

clean:
	rm -rf build
