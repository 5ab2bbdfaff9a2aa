# URMA make targets

PYTHON ?= python3.11
VENV := .venv
JOBS ?= $(shell nproc)
CORNERS := tt_1p20V_27C tt_1p20V_125C

.PHONY: run test libraries downstream loads paths signoff clean

$(VENV)/installed: pyproject.toml
	@echo "installing the Python packages of pyproject.toml into $(VENV) (once, about 35 s)"
	$(PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

run: $(VENV)/installed
	$(VENV)/bin/urma nominal --jobs $(JOBS)

test: $(VENV)/installed
	$(VENV)/bin/pytest -v

libraries: $(VENV)/installed
	$(VENV)/bin/urma nominal $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)

downstream: $(VENV)/installed
	$(VENV)/bin/urma downstream $(addprefix --corner ,$(CORNERS))

loads: $(VENV)/installed
	$(VENV)/bin/urma loads $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)

paths: $(VENV)/installed
	$(VENV)/bin/urma paths $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)

signoff:
	signoff run signoff/urma.toml

clean:
	rm -rf build
