# Aracs build and sign-off

PYTHON_VERSION ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/csense.toml

.PHONY: all views netlists layout signoff test clean

all: signoff

$(VENV)/.installed: requirements.txt
	@echo "make: creating the Python venv in $(VENV)"
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

netlists: $(VENV)/.installed
	$(PY) -m aracs.schematic.csense --out netlists/csense.spice

layout: $(VENV)/.installed
	$(PY) -m aracs.layout.csense

views: netlists layout

signoff: views
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config, $$(date -u +%H:%M:%S) UTC"; \
		signoff run $$config || exit 1; \
	done
	@echo "make: signoff done, $$(date -u +%H:%M:%S) UTC"

test: signoff
	$(PY) -m pytest -q tests
	@echo "make: pytest done, $$(date -u +%H:%M:%S) UTC"

clean:
	rm -rf build
