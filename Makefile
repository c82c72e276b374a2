# Fujis build

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN = designs/opamp_ifc

.PHONY: all netlist layout tables mismatch signoff test check clean

all: signoff

# Check the committed netlist against its sizing
build/opamp_ifc/opamp_ifc.spice: $(DESIGN)/sizing.tcl $(DESIGN)/netlist.tcl $(DESIGN)/opamp_ifc.spice
	@mkdir -p $(@D)
	tclsh $(DESIGN)/netlist.tcl $(DESIGN)/sizing.tcl $@
	@cmp -s $@ $(DESIGN)/opamp_ifc.spice || { echo "$(DESIGN)/opamp_ifc.spice is stale: run tclsh $(DESIGN)/netlist.tcl"; exit 1; }

netlist: build/opamp_ifc/opamp_ifc.spice

# Draw the layout
build/gds/opamp_ifc.gds build/lef/opamp_ifc.lef: layout/opamp_ifc.tcl layout/stack.tcl $(DESIGN)/sizing.tcl $(DESIGN)/netlist.tcl
	@mkdir -p build
	$(MAGIC) layout/opamp_ifc.tcl > build/magic_opamp_ifc.log 2>&1 || { tail -20 build/magic_opamp_ifc.log; exit 1; }
	@test -s build/gds/opamp_ifc.gds && test -s build/lef/opamp_ifc.lef

layout: netlist build/gds/opamp_ifc.gds

# Build the gm/ID tables
tables:
	tclsh tcl/make.tcl tables

# Fit the Pelgrom coefficients
mismatch:
	tclsh tcl/make.tcl mismatch

# Sign off the block
signoff: layout
	signoff run signoff/opamp_ifc.toml

test: layout
	tclsh tests/all.tcl

# Run the tests, the data steps and every sign-off, then fail on any
check: layout
	status=0; \
	$(MAKE) tables || status=1; \
	$(MAKE) mismatch || status=1; \
	signoff run signoff/opamp_ifc.toml || status=1; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

clean:
	rm -rf build
