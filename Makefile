# HUBRIS build of ct_integrator
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/ct_integrator.toml

.PHONY: all venv models contacts design gmid seed netlists layout extract study test signoff clean

all: models netlists layout signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# the corrected xhigh_po model, read by every simulation before the kit's
models: venv
	$(PY) -m hubris.models

contacts: venv
	$(PY) -m hubris.layout.probe

design: venv
	$(PY) -m hubris.solver

gmid: models
	$(PY) -m hubris.gmid --out build/gmid

seed: gmid
	$(PY) -m hubris.seed

netlists: venv
	$(PY) -m hubris.spec
	$(PY) -m hubris.netlist --out build/netlist

layout: venv
	$(PY) -m hubris.layout.gain_network --out build/layout --run

extract: netlists layout
	signoff extract $(CONFIG) gain_network

study: venv
	$(PY) -m hubris.gainlaw --out doc/studies/gain_law.md

test: venv models gmid netlists layout extract
	$(VENV)/bin/pytest -q

signoff: models netlists layout
	signoff run $(CONFIG)

clean:
	rm -rf build
