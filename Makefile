# Arrolay build and test

MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_BATCH := $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)
SOURCES := $(wildcard lib/arrolay/*.tcl) layout/sweep.tcl scripts/build.tcl

export PDK_ROOT
export OMP_NUM_THREADS := 1

.PHONY: all test unit check-resistors facts test-facts signoff signoff-primitives signoff-channel pending clean

all: build/sweep.stamp

build/sweep.stamp: $(SOURCES)
	@mkdir -p build
	$(MAGIC_BATCH) scripts/build.tcl > build/build.log 2>&1 || { tail -20 build/build.log; exit 1; }
	@grep -q '^build: done' build/build.log || { tail -20 build/build.log; exit 1; }
	@touch $@

unit: build/sweep.stamp
	tclsh tests/run.tcl

# Extract every swept resistor array and compare its bodies with the schematic
check-resistors: build/sweep.stamp
	@cells=$$(tclsh scripts/cells.tcl | grep '^resarray_') || { echo "check-resistors: no resarray cell in the sweep"; exit 1; }; \
	signoff extract signoff/primitives.toml $$cells > build/check-resistors.log 2>&1 || { tail -20 build/check-resistors.log; exit 1; }; \
	for cell in $$cells; do \
		echo "check-resistors: $$cell"; \
		tclsh scripts/resbody.tcl build/spice/$$cell.spice build/extracted/$$cell.spice || exit 1; \
	done

# Layout facts of every swept pair, mirror and deep n-well cell, in one Magic run
facts: build/sweep.stamp
	@cells=$$(tclsh scripts/cells.tcl) || { echo "facts: scripts/cells.tcl failed"; exit 1; }; \
	cells=$$(echo "$$cells" | grep -E '^(pair|mirror|dnwell)_'); \
	[ -n "$$cells" ] || { echo "facts: no pair, mirror or dnwell cell in the sweep"; exit 1; }; \
	mkdir -p build/facts; \
	for cell in $$cells; do rm -f build/facts/$$cell.facts; done; \
	CELLS="$$cells" $(MAGIC_BATCH) scripts/facts.tcl < /dev/null > build/facts.log 2>&1; status=$$?; \
	grep '^facts:' build/facts.log; \
	missing=""; \
	for cell in $$cells; do [ -s build/facts/$$cell.facts ] || missing="$$missing $$cell"; done; \
	[ -z "$$missing" ] || { echo "facts: no facts for$$missing"; exit 1; }; \
	[ $$status -eq 0 ] || { echo "facts: Magic exited with status $$status"; exit 1; }

# Facts of a painted cell of known geometry, and the runs that must fail
test-facts:
	@mkdir -p build
	@$(MAGIC_BATCH) tests/facts.tcl < /dev/null > build/test-facts.log 2>&1; status=$$?; \
	grep -E '^(pass|FAIL|miss|facts|listed)' build/test-facts.log; \
	[ $$status -eq 0 ] && grep -q '^facts tests: [0-9]* passed, 0 failed' build/test-facts.log

signoff: signoff-primitives signoff-channel

# Only a last line of SIGNOFF PASS signs the primitives off
signoff-primitives: build/sweep.stamp
	@signoff run signoff/primitives.toml > build/signoff-primitives.txt 2>&1; status=$$?; \
	cat build/signoff-primitives.txt; \
	[ $$status -eq 0 ] && tail -n 1 build/signoff-primitives.txt | grep -q '^SIGNOFF PASS'

signoff-channel:
	signoff run signoff/channel.toml

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

test: unit check-resistors signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
