# patap: the two things a fresh machine needs, as the README gives them.
#   make main   install into .venv and sign off the default design (5-bit cs DAC): size, netlist, layout,
#               DRC, LVS, R-C extraction, benches on schematic and extracted netlists (outputs at VDD/2 and
#               on the tap's input), short Monte Carlo at all 9 PVT points, spec check
#   make test   install into .venv and run the tests (what CI runs), then print the unmet list
# PYTHON3: the interpreter the venv is made from, 3.11 to 3.13 (pyproject's requires-python); any of them works, the
# machine's Debian python3 (3.13, with python3-venv) included: `make setup PYTHON3=/usr/bin/python3`.
PYTHON3 ?= python3
VENV    := .venv
STAMP   := $(VENV)/.installed

.PHONY: setup main test
setup: $(STAMP)

# requirements.txt brings setuptools (a venv of 3.12 or later has none) before patap's editable install, which
# builds without isolation; --only-binary: every pin installs from a wheel, nothing is compiled.
$(STAMP): requirements.txt pyproject.toml
	$(PYTHON3) -m venv $(VENV) || { echo "make: $(PYTHON3) -m venv failed (on Debian: apt-get install python3-venv)"; exit 1; }
	$(VENV)/bin/pip install -q --disable-pip-version-check --only-binary :all: -r requirements.txt
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-build-isolation --no-deps -e .
	touch $@

main: setup
	$(VENV)/bin/patap signoff cs --bits 5 --ifs 40u
	$(VENV)/bin/patap check

# The tests sign off the default design in build/ (as `make main` does), so `patap check` then prints its
# figures against the table and the unmet list, whether the tests passed or not.
test: setup
	$(VENV)/bin/python -m pytest -ra; status=$$?; $(VENV)/bin/patap check || status=1; exit $$status
