# patap: the two things a fresh machine needs, as the README gives them.
#   make main   install into .venv and sign off the default design (5-bit cs DAC): size, netlist, layout,
#               DRC, LVS, R-C extraction, benches on schematic and extracted netlists (outputs at VDD/2 and
#               on the tap's input), short Monte Carlo at all 9 PVT points, spec check
#   make test   install into .venv and run the tests (what CI runs), then print the unmet list
PYTHON3 ?= python3
VENV    := .venv
STAMP   := $(VENV)/.installed

.PHONY: setup main test
setup: $(STAMP)

$(STAMP): requirements.txt pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-build-isolation --no-deps -e .
	touch $@

main: setup
	$(VENV)/bin/patap signoff cs --bits 5 --ifs 40u
	$(VENV)/bin/patap check

# The tests sign off the default design in build/ (as `make main` does), so `patap check` then prints its
# figures against the table and the unmet list, whether the tests passed or not.
test: setup
	$(VENV)/bin/python -m pytest -ra; status=$$?; $(VENV)/bin/patap check || status=1; exit $$status
