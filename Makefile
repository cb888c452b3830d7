# modest-ring: SKY130 ring amplifier, netlist and layout from source
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN := design/sky130/ringamp.json
NETLIST := build/netlist/sky130/ringamp.spice
GDS := build/layout/sky130/ringamp.gds
CONFIGS := $(sort $(wildcard signoff/*_sky130.toml signoff/*_sg13g2.toml))

.PHONY: all netlist layout test pytest signoff pending clean

all: netlist layout

netlist: $(NETLIST)

layout: $(GDS)

$(NETLIST): netlist/sky130/ringamp.spice $(DESIGN) scripts/fill_netlist.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/fill_netlist.py netlist/sky130/ringamp.spice $(DESIGN) $@

$(GDS): layout/sky130/ringamp.tcl layout/sky130/lib.tcl $(DESIGN)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sky130/ringamp.tcl

test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
