# Main job and tests of the comparator
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CHAVRA = $(PYTHON) -m chavra
DESIGN = design/comparator.toml
NETLIST = build/netlist/comparator.spice
FRONT_GDS = build/layout/comparator_front.gds

.PHONY: all netlist layout signoff test unit clean

all: netlist layout signoff

netlist: $(NETLIST)

$(NETLIST): $(DESIGN) templates/comparator.spice.j2 $(wildcard chavra/*.py)
	$(CHAVRA) netlist $(DESIGN) -o $@

layout: $(FRONT_GDS)

$(FRONT_GDS): $(DESIGN) $(NETLIST) $(wildcard chavra/*.py)
	$(CHAVRA) layout $(DESIGN) --netlist $(NETLIST) --output build/layout

signoff: netlist layout
	signoff run signoff/comparator.toml

unit:
	$(PYTHON) -m pytest -q

test: netlist layout unit signoff

clean:
	rm -rf build
