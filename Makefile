# ASKEW

PYTHON ?= python3.11
VENV ?= .venv
CORNER ?= typ_1p20V_25C
ASKEW := $(VENV)/bin/askew

.PHONY: all test characterisation libs reports cases studies gates signoff clean

# Every case with every driver at the default corner from the committed libraries, then the claims on the
# committed record and the misses
all: $(VENV)/.installed
	$(ASKEW) run --corner $(CORNER)
	$(ASKEW) gate key claims --before-resistive
	$(ASKEW) report --gates
	$(ASKEW) misses

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

test: $(VENV)/.installed
	$(VENV)/bin/pytest

# Characterise every cell at every corner into build/lib, bench the session and write the report, then the
# receiver models of the other cells that the fixture's nets reach, and the slew windows of every modelled pin
characterisation: $(VENV)/.installed
	$(ASKEW) characterise-all
	$(ASKEW) receivers
	$(ASKEW) windows --lib build/lib

# Copy a fresh build of every corner over the committed libraries, with each state's tables and the
# receiver-only files
libs:
	for folder in build/lib/*_*C; do \
	    corner=libs/$$(basename $$folder); cp $$folder/*.lib $$folder/windows.csv $$corner/ && \
	    for part in states receivers; do \
	        if ls $$folder/$$part/*.lib >/dev/null 2>&1; then \
	            mkdir -p $$corner/$$part && rm -f $$corner/$$part/*.lib && cp $$folder/$$part/*.lib $$corner/$$part/; \
	        fi; \
	    done; \
	done

# Refresh the committed reports from the last runs in build/reports, which they name with their commits
reports: $(VENV)/.installed
	@if ls build/reports/characterisation_*.json >/dev/null 2>&1; then cp build/reports/characterisation_*.json reports/; fi
	@if [ -f build/reports/session_batch.json ]; then cp build/reports/session_batch.json reports/; fi
	$(ASKEW) report --characterisation reports/characterisation_*.json --bench reports/session_batch.json \
	    --out reports/characterisation.md $$([ -f build/reports/ci.json ] && echo --ci build/reports/ci.json)
	@for name in ceff.md loads.md fixture.md opensta.md typ_1p20V_25C.md slow_1p08V_125C.md fast_1p32V_m40C.md; do \
	    [ -f build/reports/$$name ] || { echo "make reports needs build/reports/$$name: run make and make gates first"; exit 1; }; \
	done
	cp build/reports/ceff.md build/reports/loads.md build/reports/fixture.md build/reports/opensta.md reports/
	for corner in typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C; do cp build/reports/$$corner.md reports/; done

cases: $(VENV)/.installed
	$(VENV)/bin/python -m askew.cases

studies: $(VENV)/.installed
	$(VENV)/bin/python -m askew.studies.pvl_awe
	$(VENV)/bin/python -m askew.studies.pvl_scaling
	$(VENV)/bin/python -m askew.studies.second_review
	$(VENV)/bin/python -m askew.studies.pi_models
	$(VENV)/bin/python -m askew.studies.ceff_candidates
	$(VENV)/bin/python -m askew.studies.ceff_split
	$(VENV)/bin/python -m askew.studies.load_candidates

# Renew the record of the gate lists and the whole fixture list: the points whose runs changed run again in
# ngspice and the model at every point, then the sample list, the reports and OpenSTA on every point
gates: $(VENV)/.installed
	$(ASKEW) gate record --before-resistive
	$(VENV)/bin/python -m askew.record --sample
	$(ASKEW) report --gates
	$(ASKEW) compare

signoff:
	signoff run signoff/askew.toml

clean:
	rm -rf build
