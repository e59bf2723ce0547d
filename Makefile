PYTHON := .venv/bin/python
VENV := .venv/.installed

.PHONY: all stress libraries reports current check test stress-check sample constraint-check netlists paths signoff

all: libraries reports

$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e .
	touch $@

# each step runs only where the currency check finds its files stale
stress: $(VENV)
	$(PYTHON) -m twinagebench current liberty/stress.csv reports/stress_fractions.md || $(PYTHON) -m twinagebench stress

libraries: $(VENV) stress
	$(PYTHON) -m twinagebench build

reports: libraries
	$(PYTHON) -m twinagebench current reports/nbti.md || $(PYTHON) -m twinagebench nbti-report
	$(PYTHON) -m twinagebench current reports/drain_current.md || $(PYTHON) -m twinagebench drain-current-report
	$(PYTHON) -m twinagebench current reports/paths.md || $(PYTHON) -m twinagebench paths --committed
	$(PYTHON) -m twinagebench current reports/methods.md reports/methods_sensitivities.csv || $(PYTHON) -m twinagebench methods
	$(PYTHON) -m twinagebench current reports/spread.md || $(PYTHON) -m twinagebench spread

current: $(VENV)
	$(PYTHON) -m twinagebench current

check: test stress-check sample constraint-check netlists paths signoff

test: $(VENV)
	$(PYTHON) -m pytest -q

stress-check: $(VENV)
	$(PYTHON) -m twinagebench stress --check

sample: $(VENV)
	$(PYTHON) -m twinagebench sample

constraint-check: $(VENV)
	$(PYTHON) -m twinagebench constraint-check

netlists: $(VENV)
	$(PYTHON) -m twinagebench netlists

paths: $(VENV)
	$(PYTHON) -m twinagebench paths

signoff: $(VENV)
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run signoff/twinagebench.toml
