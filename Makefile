# Fujis build

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Blocks with a netlist, and those with a layout
BLOCKS = opamp_ifc opamp_miller ptat_core
DRAWN = opamp_ifc
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all size family netlist xschem layout layout-check tables mismatch signoff verify cace datasheet ptat-study test check clean

# signoff first, so that a sizing that its command no longer writes does not stop the sign-off
all: signoff size

.SECONDEXPANSION:

# Check each committed netlist against its sizing
build/%/netlist.spice: designs/%/sizing.tcl designs/%/topology.tcl tcl/netlist.tcl designs/$$*/$$*.spice
	@mkdir -p $(@D)
	tclsh tcl/netlist.tcl $* designs/$*/sizing.tcl $@
	@cmp -s $@ designs/$*/$*.spice || { echo "designs/$*/$*.spice is stale: run tclsh tcl/netlist.tcl $*"; exit 1; }

netlist: $(foreach block,$(BLOCKS),build/$(block)/netlist.spice)

# Emit each drawn block's schematic, symbol, testbenches and datasheet, check them against the
# committed ones, and netlist them with xschem; the block's netlist is the LVS source
XSCHEM = cd designs/$*/xschem && xschem -n -s -q -x --rcfile ./xschemrc

build/xschem/%.spice: designs/%/sizing.tcl designs/%/topology.tcl tcl/emit.tcl designs/$$*/xschem/$$*.sch
	@mkdir -p $(HOME)/.xschem build/xschem/tb
	tclsh tcl/make.tcl emit $* -cace $*.yaml
	$(XSCHEM) --tcl "set top_is_subckt 1" -o $(CURDIR)/build/xschem $*.sch > $(CURDIR)/build/xschem/$*.log 2>&1
	@grep -q "^.subckt $* inp inn out vdd vss" $@ || { cat build/xschem/$*.log; echo "xschem wrote no subcircuit $* to $@"; exit 1; }
	for bench in tb_ac tb_dc tb_tran; do \
		( $(XSCHEM) -o $(CURDIR)/build/xschem/tb $$bench.sch > $(CURDIR)/build/xschem/tb/$$bench.log 2>&1 ) || exit 1; \
		grep -q "^x1 " build/xschem/tb/$$bench.spice || { echo "xschem wrote no testbench $$bench"; exit 1; }; \
	done

xschem: $(foreach block,$(DRAWN),build/xschem/$(block).spice)

# Draw each layout
build/gds/%.gds build/lef/%.lef: designs/%/layout.tcl tcl/layout.tcl tcl/netlist.tcl designs/%/sizing.tcl designs/%/topology.tcl
	@mkdir -p build
	@rm -f build/gds/$*.gds build/lef/$*.lef
	$(MAGIC) designs/$*/layout.tcl > build/magic_$*.log 2>&1 || { tail -20 build/magic_$*.log; exit 1; }
	@! grep -q "^Error" build/magic_$*.log || { grep "^Error" build/magic_$*.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

layout: netlist xschem $(foreach block,$(DRAWN),build/gds/$(block).gds)

# Check the guard ring, the dummies and the pair's centroid of the built layout in Magic
layout-check: layout
	CHECK_GDS=build/gds/opamp_ifc.gds CHECK_CELL=opamp_ifc CHECK_DIR=build/check $(MAGIC) layout/check.tcl

# Build the gm/ID tables
tables:
	tclsh tcl/make.tcl tables

# Fit the Pelgrom coefficients
mismatch:
	tclsh tcl/make.tcl mismatch

# Run the sizer again and compare its output with each committed sizing
size:
	status=0; \
	for block in $(BLOCKS); do tclsh tcl/make.tcl size $$block || status=1; done; \
	exit $$status

# Size every specification of the sizer's family and judge it on the benches; not part of CI
family:
	tclsh tcl/make.tcl family

# Sign off every block
signoff: layout
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

# Compare the predictions with ngspice on the schematic and on the netlist that signoff extracted
verify:
	tclsh tcl/make.tcl verify opamp_ifc
	tclsh tcl/make.tcl verify opamp_ifc -extracted

# Run the CACE datasheet of each drawn block at tt on its schematic, or the same benches in ngspice without CACE
cace: xschem
	status=0; \
	for block in $(DRAWN); do tclsh tcl/make.tcl cace $$block || status=1; done; \
	exit $$status

# Write the datasheet of each drawn block from its last signoff run
datasheet:
	status=0; \
	for block in $(DRAWN); do tclsh tcl/make.tcl datasheet $$block || status=1; done; \
	exit $$status

# Split the trim error of ptat_core between the amplifier and the core, after its signoff run
ptat-study:
	tclsh designs/ptat_core/benches/study.tcl

test: layout
	tclsh tests/all.tcl

# Run the tests, the data steps and every sign-off, then fail on any
check: layout
	status=0; \
	$(MAKE) layout-check || status=1; \
	$(MAKE) tables || status=1; \
	$(MAKE) mismatch || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) verify || status=1; \
	$(MAKE) cace || status=1; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

clean:
	rm -rf build
