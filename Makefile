# Main job and tests of the comparator
PYTHON ?= .venv/bin/python
SETUP = .venv/installed
CHAVRA = $(PYTHON) -m chavra
DESIGN = design/comparator.toml
NETLIST = build/netlist/comparator.spice
FRONT_GDS = build/layout/comparator_front.gds
LIMITS = signoff/comparator.limits.toml
GMID = build/gmid/tt_nfet_01v8_lvt.tsv.gz

.PHONY: all setup tables check-tables plan check-planner netlist layout signoff test unit clean

all: tables plan netlist layout signoff

# Python packages go into the checkout, so a fresh machine needs only python3. The stamp has
# no prerequisites because a copy of the checkout must not reinstall them, so after a change
# to requirements.txt run make setup.
setup:
	python3 -m venv .venv
	.venv/bin/python -m pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	.venv/bin/python -m pip install -q --disable-pip-version-check --no-cache-dir --no-deps -e .
	touch $(SETUP)

$(SETUP):
	$(MAKE) setup

plan: | $(SETUP)
	$(CHAVRA) plan specs/comparator.toml

check-planner: | $(SETUP)
	$(CHAVRA) plan --check specs/comparator.toml

# One run writes every table, so one of them stands for all
tables: $(GMID)

$(GMID): $(DESIGN) $(LIMITS) templates/gmid.spice.j2 chavra/tables.py chavra/ngspice.py | $(SETUP)
	$(CHAVRA) tables --design $(DESIGN) --limits $(LIMITS) --output build/gmid

check-tables: tables
	$(CHAVRA) check-tables --folder build/gmid --design $(DESIGN) --limits $(LIMITS)

netlist: $(NETLIST)

$(NETLIST): $(DESIGN) templates/comparator.spice.j2 $(wildcard chavra/*.py) | $(SETUP)
	$(CHAVRA) netlist $(DESIGN) -o $@

layout: $(FRONT_GDS)

$(FRONT_GDS): $(DESIGN) $(NETLIST) $(wildcard chavra/*.py)
	$(CHAVRA) layout $(DESIGN) --netlist $(NETLIST) --output build/layout

signoff: tables netlist layout
	signoff run signoff/comparator.toml

unit: | $(SETUP)
	$(PYTHON) -m pytest -q

test: tables netlist layout unit check-planner signoff check-tables

clean:
	rm -rf build
