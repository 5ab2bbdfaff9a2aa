# URMA make targets

PYTHON ?= python3.11
VENV := .venv
JOBS ?= $(shell nproc)
CORNERS := tt_1p20V_27C tt_1p20V_125C
# the CI sample: the a21oi_1 pair and the base cells
SAMPLE := sg13g2_a21oi_1 sg13g2_buf_1 sg13g2_inv_1 sg13g2_nand2_1 n2_a21oi_1 n2_buf_1 n2_inv_1 n2_nand2_1

.PHONY: run test libraries downstream paths paths-kit compare mis derate vth variability variability-report signoff histograms \
	release clean

$(VENV)/installed: pyproject.toml
	@echo "installing the Python packages of pyproject.toml into $(VENV) (once, about 25 s)"
	$(PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install --quiet --no-compile --disable-pip-version-check -e '.[test]'
	touch $@

run: $(VENV)/installed
	$(VENV)/bin/urma nominal --cells $(SAMPLE) --jobs $(JOBS)

test: $(VENV)/installed
	$(VENV)/bin/pytest -v

libraries: $(VENV)/installed
	$(VENV)/bin/urma nominal $(addprefix --corner ,$(CORNERS)) --cells $(SAMPLE) --jobs $(JOBS)

downstream: $(VENV)/installed
	$(VENV)/bin/urma downstream $(addprefix --corner ,$(CORNERS))

# time the chains with the libraries as urma nominal wrote them, and leave out of them a cell whose stage carries a
# case past 10 %, so run it before the steps that read the libraries
paths: $(VENV)/installed
	$(VENV)/bin/urma paths $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)

# the kit's own typical library on the gate's chains of one-pin nets and on the derate path check's circuits, against
# ngspice on the kit's plain netlists and on the netlists that sign-off extracts from every kit layout of the release
paths-kit: $(VENV)/installed
	signoff extract signoff/urma-release.toml
	$(VENV)/bin/urma paths-kit --jobs $(JOBS)

# the CI sample of the comparison: the a21oi_1 pair at both temperatures
compare: $(VENV)/installed
	$(VENV)/bin/urma compare --pairs a21oi_1 --jobs $(JOBS)

# the CI sample of multiple-input switching: the a21oi_1 pair at 27 C
mis: $(VENV)/installed
	$(VENV)/bin/urma mis --pairs a21oi_1 --corner tt_1p20V_27C --jobs $(JOBS)

# the CI sample of the derates: the a21oi_1 pair at 27 C, from the fits of `make mis`
derate: $(VENV)/installed
	$(VENV)/bin/urma derate --pairs a21oi_1 --corner tt_1p20V_27C --jobs $(JOBS)

# thresholds of every transistor geometry of the cells at both corners
vth: $(VENV)/installed
	$(VENV)/bin/urma vth $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)

# the CI sample of variability: the two seeds of sg13g2_a21oi_1 at 27 C, whose first 50 samples measure every arc
variability: vth
	$(VENV)/bin/urma variability --corner tt_1p20V_27C --pairs a21oi_1 --cells sg13g2_a21oi_1 --samples 50 \
		--every-arc --seeds sg13g2_a21oi_1 --jobs $(JOBS)

# the report run of variability: 2000 samples and the two seeds of every arrangement at both temperatures
variability-report: vth
	$(VENV)/bin/urma variability $(addprefix --corner ,$(CORNERS)) --samples 2000 --publish runs --jobs $(JOBS)

# sign-off runs Yosys, which keeps a history file under XDG_STATE_HOME, so keep it in build/
signoff:
	XDG_STATE_HOME=$(CURDIR)/build/state signoff run signoff/urma.toml

# error histograms of the CI sample, from the output of `make signoff`
histograms: $(VENV)/installed
	$(VENV)/bin/urma histograms --signoff build/signoff/urma

# all 18 cells at both corners, every check, and sign-off of the whole library
release: $(VENV)/installed
	rm -rf build
	$(VENV)/bin/urma nominal $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)
	$(VENV)/bin/urma paths $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)
	signoff extract signoff/urma-release.toml
	$(VENV)/bin/urma paths-kit --jobs $(JOBS)
	$(VENV)/bin/urma downstream $(addprefix --corner ,$(CORNERS))
	$(VENV)/bin/urma compare $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)
	$(VENV)/bin/urma mis $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)
	$(VENV)/bin/urma derate $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)
	$(VENV)/bin/urma vth $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS)
	XDG_STATE_HOME=$(CURDIR)/build/state signoff run signoff/urma-release.toml
	$(VENV)/bin/urma histograms --signoff build/signoff/urma-release
	$(VENV)/bin/urma release-report $(addprefix --corner ,$(CORNERS))

clean:
	rm -rf build
