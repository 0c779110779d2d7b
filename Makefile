# Aracs build and sign-off

PYTHON_VERSION ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/csense.toml signoff/primitives.toml
RULE_CELLS := pair_test switch_array_test ladder_test ring_ntap_test ring_ptap_test csense

.PHONY: all views netlists layout signoff rules test clean

all: signoff rules

$(VENV)/.installed: requirements.txt
	@echo "make: creating the Python venv in $(VENV)"
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

netlists: $(VENV)/.installed
	$(PY) -m aracs.schematic.csense --out netlists/csense.spice
	$(PY) -m aracs.schematic.primitives netlists/primitives

layout: $(VENV)/.installed
	$(PY) -m aracs.layout.csense
	$(PY) -m aracs.layout.primitives build/gds

views: netlists layout

signoff: views
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config, $$(date -u +%H:%M:%S) UTC"; \
		signoff run $$config || exit 1; \
	done
	@echo "make: signoff done, $$(date -u +%H:%M:%S) UTC"

rules: layout
	@echo "make: rule check, $$(date -u +%H:%M:%S) UTC"
	$(PY) -m aracs.rules $(foreach cell,$(RULE_CELLS),build/gds/$(cell).gds build/gds/$(cell).groups.json)

test: signoff rules
	$(PY) -m pytest -q tests
	@echo "make: pytest done, $$(date -u +%H:%M:%S) UTC"

clean:
	rm -rf build
