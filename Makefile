# bodkin-cells

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH := tclsh

CELL_SOURCES := $(wildcard cells/*.tcl cells/lib/*.tcl tests/cases/*.cases)
SWEEP_SOURCES := sizing/sweep_devices.tcl sizing/device_sweep.sp sizing/lib/corners.tcl sizing/lib/runner.tcl sizing/lib/sweep.tcl
SIZING_SOURCES := $(wildcard sizing/*.tcl sizing/lib/*.tcl sizing/benches/* sizing/feedback/*) benches/csa/loop.tcl benches/csa/lookup.tcl benches/csa/spice.tcl

.PHONY: all layout signoff sizing sizing-doc reproduce csa-example csa-long datasheet test unit clean

all: layout signoff reproduce

# Draw every primitive case
layout: build/cells/.done

build/cells/.done: $(CELL_SOURCES)
	rm -rf build/cells
	mkdir -p build/cells
	$(MAGIC) cells/build.tcl > build/cells.log 2>&1 || { tail -n 30 build/cells.log; exit 1; }
	grep -q '^built ' build/cells.log || { tail -n 30 build/cells.log; exit 1; }
	touch $@

# Write the ngspice start-up file with the kit's OSDI models
build/spiceinit: Makefile
	mkdir -p build
	{ echo '* ngspice start-up file written by the Makefile'; \
	  echo 'set num_threads=1'; \
	  for model in psp103 psp103_nqs r3_cmc mosvar; do \
	    echo "osdi '$(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/$$model.osdi'"; \
	  done; } > $@

# Sweep the devices at every corner into build/sizing/tables
build/sizing/tables/.done: $(SWEEP_SOURCES) signoff/csa.limits.toml build/spiceinit
	$(TCLSH) sizing/sweep_devices.tcl build/sizing
	touch $@

# Write the sizing report from the tables
sizing: build/sizing/sizing.md

build/sizing/sizing.md: build/sizing/tables/.done $(SIZING_SOURCES) blocks/csa/csa.spice
	$(TCLSH) sizing/size.tcl $@ build/sizing

# Refresh the committed sizing report and the sizes file of the netlist,
# from a clean checkout only
sizing-doc: build/sizing/tables/.done
	$(TCLSH) sizing/size.tcl doc/sizing.md build/sizing

# Repeat the chosen design of the committed sizes file at tt
reproduce: build/sizing/reproduce/sizing.md

build/sizing/reproduce/sizing.md: build/sizing/tables/.done $(SIZING_SOURCES) blocks/csa/csa.spice blocks/csa/sizes.spice
	$(TCLSH) sizing/reproduce.tcl $@ build/sizing

# Run signoff on every configuration
signoff: layout build/spiceinit
	signoff run signoff/primitives.toml
	signoff run signoff/csa.toml

# Characterise the preamplifier with the long forms of its benches, outside CI
csa-long: build/spiceinit
	$(TCLSH) benches/csa/long.tcl
	signoff run signoff/csa.toml -D benches=build/benches/csa -D form=long

# Write the datasheet from a whole signoff run of the preamplifier, from a
# clean checkout only; a run whose verdict is not a pass still gives its table
datasheet: build/spiceinit
	-signoff run signoff/csa.toml
	$(TCLSH) doc/datasheet.tcl

# Unit tests only
unit: layout build/spiceinit build/sizing/reproduce/sizing.md
	$(TCLSH) tests/all.tcl

# Unit tests, signoff, then the open items
test: layout build/spiceinit build/sizing/reproduce/sizing.md
	bash tests/run

clean:
	rm -rf build

# Simulate the preamplifier at tt with the example bench of benches/csa
csa-example: build/spiceinit
	rm -rf build/csa_example
	mkdir -p build/csa_example
	cp build/spiceinit build/csa_example/.spiceinit
	cd build/csa_example && ngspice -b ../../benches/csa/csa_tt.sp
