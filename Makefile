# Main job and tests of the comparator
PYTHON ?= .venv/bin/python
SETUP = .venv/installed
CHAVRA = $(PYTHON) -m chavra
DESIGN = design/comparator.toml
NETLIST = build/netlist/comparator.spice
BENCH = build/bench/dc.spice
FRONT_GDS = build/layout/comparator_front.gds
LIMITS = signoff/comparator.limits.toml
GMID = build/gmid/tt_nfet_01v8_lvt.tsv.gz

.PHONY: all setup tables check-tables plan check-planner size check-size check-front netlist benches layout signoff predict compare check-stretch check-hold trimmed-report crossings hysteresis mc500 test unit clean

all: tables plan netlist benches layout signoff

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
	$(CHAVRA) plan specs/comparator.toml --steps build/plan/steps.tsv

# The first-stage search writes its proposal to build/, never over the design file
size: | $(SETUP)
	$(CHAVRA) size specs/comparator.toml --design $(DESIGN) --output build/size/comparator.toml --jobs 2

# The design file is the search's own output: the same search from it must write it again
check-size: size
	cmp build/size/comparator.toml $(DESIGN)

# The first stage's ngspice operating points against the sizing aims of specs/comparator.toml
check-front: | $(SETUP)
	$(CHAVRA) check-front specs/comparator.toml --design $(DESIGN)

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

# One run writes every bench, so one of them stands for all
benches: $(BENCH)

$(BENCH): $(DESIGN) $(wildcard templates/bench_*.spice.j2) templates/hold.spice.j2 $(wildcard chavra/*.py) | $(SETUP)
	$(CHAVRA) benches $(DESIGN) -o build/bench

layout: $(FRONT_GDS)

$(FRONT_GDS): $(DESIGN) $(NETLIST) $(wildcard chavra/*.py)
	$(CHAVRA) layout $(DESIGN) --netlist $(NETLIST) --output build/layout

signoff: tables netlist benches layout
	signoff run signoff/comparator.toml

predict: tables | $(SETUP)
	$(CHAVRA) predict --design $(DESIGN) --limits $(LIMITS) --jobs 2 --output build/predict/comparator.tsv

# Reads the figures of the last signoff run, so it follows the signoff target. The gm/ID
# tables hold the locked corners only, so the project's own corner ss_cold has no prediction.
compare: predict plan
	$(CHAVRA) compare --predictions build/predict/comparator.tsv --unpredicted ss_cold \
		--report build/signoff/comparator/report.json --values build/signoff/comparator/spec/values.csv \
		--steps build/plan/steps.tsv

# Reads the last signoff run, so it follows the signoff target: every stretch row that misses or
# is not measured stands in signoff/pending with its chavra:stretch: key, and none that is met
check-stretch: | $(SETUP)
	$(CHAVRA) check-stretch --report build/signoff/comparator/report.json --limits $(LIMITS) --pending signoff/pending

# Reads the offset and trimmed runs of the last signoff run: while a sample does not hold still,
# signoff/pending lists chavra:bench:hold naming every such run, and otherwise it does not
check-hold: | $(SETUP)
	$(CHAVRA) check-hold --report build/signoff/comparator/report.json --limits $(LIMITS) --pending signoff/pending

# Reads the trimmed runs of the last signoff run and writes their report for the design notes
trimmed-report: | $(SETUP)
	$(CHAVRA) trimmed-report build/signoff/comparator/spec/trimmed --limits $(LIMITS) -o docs/offset_trimmed.md

# Once, outside CI: the dc and powerup benches at the corners that the locked list does not combine
CROSSINGS = ss_cold,ff_hot_low,sf_hot_low,fs_hot_low,sf_cold_high,fs_cold_high,ss_rlow,ff_rhigh
crossings: netlist benches
	signoff sim signoff/crossings.toml dc powerup --schematic --corner $(CROSSINGS) --out build/signoff/crossings

# Once, outside CI: the offset bench without mismatch at each common mode of its row, at the
# locked corners of 27 C and at the others taken to 27 C (signoff/hysteresis.toml), for the
# hysteresis and drift of the nominal sample
NOMINAL_CORNERS = tt,sf,fs,ss_27,ff_27,ss_rhigh_27,ff_rlow_27
hysteresis: netlist benches
	signoff sim signoff/hysteresis.toml offset --schematic --samples 0 --corner $(NOMINAL_CORNERS) --at icm=0.3,0.6,0.9 \
		--out build/signoff/hysteresis

# Once, outside CI: the offset bench on 500 fixed-seed samples at each common mode of its row.
# The row is expected to miss while the first stage is resized, so only the report's own
# check of the runs fails the target.
mc500: netlist benches
	-signoff sim signoff/comparator.toml offset --schematic --samples 500 --out build/signoff/mc500
	$(CHAVRA) mc-report build/signoff/mc500/spec/offset -o docs/offset_mc500.md

# One pytest worker for each core that this make may use
unit: | $(SETUP)
	$(PYTHON) -m pytest -q -n $(shell nproc)

test: tables netlist benches layout unit check-planner check-size signoff compare check-stretch check-hold check-tables

clean:
	rm -rf build
