# bodkin-cells

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH := tclsh

CELL_SOURCES := $(wildcard cells/*.tcl cells/lib/*.tcl tests/cases/*.cases)

.PHONY: all layout signoff test unit clean

all: layout signoff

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

# Run signoff on every configuration
signoff: layout build/spiceinit
	signoff run signoff/primitives.toml

# Unit tests only
unit: layout build/spiceinit
	$(TCLSH) tests/all.tcl

# Unit tests, signoff, then the open items
test: layout build/spiceinit
	bash tests/run

clean:
	rm -rf build
