# ASKEW

PYTHON ?= python3.11
VENV ?= .venv
CORNER ?= typ_1p20V_25C
ASKEW := $(VENV)/bin/askew

.PHONY: all test libs reports cases studies gates signoff clean

all: $(VENV)/.installed
	$(ASKEW) run

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

test: $(VENV)/.installed
	$(VENV)/bin/pytest

# Copy a fresh build of every corner over the committed libraries
libs:
	for folder in build/lib/*_*C; do mkdir -p libs/$$(basename $$folder) && cp $$folder/*.lib libs/$$(basename $$folder)/; done

# Refresh the committed report and run summaries from the last run, which they name with its commit
reports: $(VENV)/.installed
	cp build/reports/characterisation_*.json reports/
	cp build/reports/ceff.md build/reports/loads.md build/reports/opensta.md reports/
	for corner in typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C; do cp build/reports/$$corner.md reports/; done
	$(ASKEW) report --characterisation reports/characterisation_*.json --out reports/characterisation.md \
	    $$([ -f build/reports/ci.json ] && echo --ci build/reports/ci.json)

cases: $(VENV)/.installed
	$(VENV)/bin/python -m askew.cases

studies: $(VENV)/.installed
	$(VENV)/bin/python -m askew.studies.pvl_awe
	$(VENV)/bin/python -m askew.studies.pvl_scaling
	$(VENV)/bin/python -m askew.studies.second_review
	$(VENV)/bin/python -m askew.studies.pi_models
	$(VENV)/bin/python -m askew.studies.ceff_candidates
	$(VENV)/bin/python -m askew.studies.load_candidates

# Judge Ceff and the load figures against direct runs on the gate lists, with the committed libraries
gates: $(VENV)/.installed
	$(VENV)/bin/askew gate ceff loads
	$(VENV)/bin/askew report --gates
	$(VENV)/bin/askew compare

signoff:
	signoff run signoff/askew.toml

clean:
	rm -rf build
