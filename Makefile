# modest-ring: gm/ID tables of both kits, SKY130 ring amplifier netlist and layout, from source
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN := design/sky130/ringamp.json
NETLIST := build/netlist/sky130/ringamp.spice
GDS := build/layout/sky130/ringamp.gds
# the residue configuration runs in about 5 minutes of two cores, so it joins CI; wire resistance does not
CONFIGS := $(sort $(wildcard signoff/*_sky130.toml signoff/*_sg13g2.toml)) signoff/ringamp_sky130_residue.toml
SPEC := spec/ringamp.yaml
PARTS := design/sky130/ringamp_parts.json
SIZED := build/sizing/sky130/ringamp.json

TABLES := build/tables/sky130/.stamp build/tables/sg13g2/.stamp
# the bench writer and the measure live in ringsize too, but no table depends on them
TABLE_SOURCES := $(filter-out ringsize/benches.py ringsize/measure.py,$(wildcard ringsize/*.py))

.PHONY: all netlist layout tables benches test rc residue pytest pending benchmark clean sizing design

all: tables netlist layout

tables: $(TABLES)

build/tables/%/.stamp: $(TABLE_SOURCES) $(wildcard signoff/*.limits.toml)
	$(PYTHON) -m ringsize tables --kit $*
	@touch $@

# one kit's tables from scratch on two jobs, timed by the command itself
benchmark:
	rm -rf build/benchmark
	mkdir -p build/benchmark
	$(PYTHON) -m ringsize tables --kit sky130 --jobs 2 --out build/benchmark/tables > build/benchmark/tables.out
	tail -n 1 build/benchmark/tables.out
	$(PYTHON) -m ringsize loop --kit sky130 $(DESIGN) --tables build/benchmark/tables > build/benchmark/loop.out
	tail -n 1 build/benchmark/loop.out

# the design file is ringsize's: sizing fails when the committed one is not what it writes, design copies it
$(SIZED): $(TABLES) $(SPEC) $(PARTS) netlist/sky130/ringamp.spice $(TABLE_SOURCES)
	$(PYTHON) -m ringsize size --kit sky130 ringamp --out $@

sizing: $(SIZED)
	@cmp -s $(SIZED) $(DESIGN) || { echo "$(DESIGN) is not what ringsize size writes ($(SIZED)); make design copies it"; \
		diff $(SIZED) $(DESIGN) | head -n 40; exit 1; }

design: $(SIZED)
	cp $(SIZED) $(DESIGN)

netlist: $(NETLIST)

layout: $(GDS)

$(NETLIST): netlist/sky130/ringamp.spice $(DESIGN) scripts/fill_netlist.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/fill_netlist.py netlist/sky130/ringamp.spice $(DESIGN) $@

# the benches are committed; this rewrites them from their patterns
benches:
	$(PYTHON) -m ringsize.benches --kit sky130

$(GDS): layout/sky130/ringamp.tcl layout/sky130/lib.tcl $(DESIGN)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sky130/ringamp.tcl

# pytest, then signoff on every configuration; the open items are printed whatever the outcome
test: all
	@status=0; started=$$(date +%s); \
	echo "== pytest"; $(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config ($$(( $$(date +%s) - started )) s)"; \
		signoff run $$config || status=1; \
	done; \
	echo "== done ($$(( $$(date +%s) - started )) s)"; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# wire resistance: not in CI for its run time; run on every change of a size or the layout
rc: all
	signoff run signoff/ringamp_sky130_rc.toml

# small residues after full outputs of the other sign, also run by make test
residue: all
	signoff run signoff/ringamp_sky130_residue.toml

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^ *$$'

clean:
	rm -rf build
