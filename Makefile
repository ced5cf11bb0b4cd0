# Arrolay build and test

MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_BATCH := $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)
SOURCES := $(wildcard lib/arrolay/*.tcl) layout/sweep.tcl scripts/build.tcl

.PHONY: all test unit signoff pending clean

all: build/sweep.stamp

build/sweep.stamp: $(SOURCES)
	@mkdir -p build
	$(MAGIC_BATCH) scripts/build.tcl > build/build.log 2>&1 || { tail -20 build/build.log; exit 1; }
	@grep -q '^build: done' build/build.log || { tail -20 build/build.log; exit 1; }
	@touch $@

unit:
	tclsh tests/run.tcl

signoff: build/sweep.stamp
	signoff run signoff/primitives.toml

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

test: unit signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
