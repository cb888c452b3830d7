# modest-ring: SKY130 ring amplifier, netlist and layout from source
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN := design/sky130/ringamp.json
NETLIST := build/netlist/sky130/ringamp.spice
GDS := build/layout/sky130/ringamp.gds
CONFIGS := $(sort $(wildcard signoff/*_sky130.toml signoff/*_sg13g2.toml))

.PHONY: all netlist layout benches test rc pytest pending clean

all: netlist layout

netlist: $(NETLIST)

layout: $(GDS)

$(NETLIST): netlist/sky130/ringamp.spice $(DESIGN) scripts/fill_netlist.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/fill_netlist.py netlist/sky130/ringamp.spice $(DESIGN) $@

# the benches are committed; this rewrites them from their patterns
benches:
	$(PYTHON) scripts/settle_bench.py --kit sky130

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

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^ *$$'

clean:
	rm -rf build
