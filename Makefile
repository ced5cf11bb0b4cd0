# Arrolay build and test

MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_BATCH := $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)
SOURCES := $(wildcard lib/arrolay/*.tcl) layout/sweep.tcl scripts/build.tcl
FACTS_SOURCES := scripts/facts.tcl $(wildcard scripts/facts/*.tcl)
CHARACTERISE := devices mismatch passives reference feedback filter extraction
SIZING_SOURCES := $(wildcard sizing/*.tcl) sizing/targets.txt $(wildcard sizing/data/*.txt)

export PDK_ROOT
export OMP_NUM_THREADS := 1

.PHONY: all test unit characterise sizing match check-resistors facts test-facts check-layout signoff signoff-primitives signoff-channel pending clean

all: build/sweep.stamp

build/sweep.stamp: $(SOURCES)
	@mkdir -p build
	$(MAGIC_BATCH) scripts/build.tcl > build/build.log 2>&1 || { tail -20 build/build.log; exit 1; }
	@grep -q '^build: done' build/build.log || { tail -20 build/build.log; exit 1; }
	@touch $@

unit: build/facts.stamp
	tclsh tests/run.tcl

# Device, mismatch, passive, reference, feedback, filter and extracted MiM tables under sizing/data/, outside CI
characterise: $(CHARACTERISE:%=characterise-%)

# The filter sections run at the feedback replica's current
characterise-filter: characterise-feedback

characterise-%:
	tclsh sizing/$*.tcl

# The extracted MiM table reads the swept arrays
characterise-extraction: build/sweep.stamp

# Channel parameters from the hand sizing, into the committed file
sizing:
	@mkdir -p build/sizing
	tclsh sizing/size.tcl design/channel_params.spice > build/sizing/sizing.log || { cat build/sizing/sizing.log; exit 1; }
	@cat build/sizing/sizing.log

# The same parameters under build/, which sign-off compares with the committed file
build/sizing/channel_params.spice: $(SIZING_SOURCES)
	@mkdir -p build/sizing
	tclsh sizing/size.tcl $@ > build/sizing/channel_params.log || { cat build/sizing/channel_params.log; exit 1; }

# Copy the match files that the primitives write to layout/
match: build/sweep.stamp
	@cells=$$(tclsh scripts/cells.tcl) && [ -n "$$cells" ] || { echo "match: scripts/cells.tcl gave no cell"; exit 1; }; \
	for cell in $$cells; do \
		cp build/match/$$cell.match layout/$$cell.match || exit 1; \
	done

# Extract every swept resistor array and compare its bodies with the schematic
check-resistors: build/sweep.stamp
	@cells=$$(tclsh scripts/cells.tcl | grep '^resarray_') || { echo "check-resistors: no resarray cell in the sweep"; exit 1; }; \
	signoff extract signoff/primitives.toml $$cells > build/check-resistors.log 2>&1 || { tail -20 build/check-resistors.log; exit 1; }; \
	for cell in $$cells; do \
		echo "check-resistors: $$cell"; \
		tclsh scripts/resbody.tcl build/spice/$$cell.spice build/extracted/$$cell.spice || exit 1; \
	done

facts: build/facts.stamp

# Layout facts of every swept cell, in one Magic run
build/facts.stamp: build/sweep.stamp $(FACTS_SOURCES)
	@cells=$$(tclsh scripts/cells.tcl) || { echo "facts: scripts/cells.tcl failed"; exit 1; }; \
	[ -n "$$cells" ] || { echo "facts: no cell in the sweep"; exit 1; }; \
	mkdir -p build/facts; \
	for cell in $$cells; do rm -f build/facts/$$cell.facts; done; \
	CELLS="$$cells" $(MAGIC_BATCH) scripts/facts.tcl < /dev/null > build/facts.log 2>&1; status=$$?; \
	grep '^facts:' build/facts.log; \
	missing=""; \
	for cell in $$cells; do [ -s build/facts/$$cell.facts ] || missing="$$missing $$cell"; done; \
	[ -z "$$missing" ] || { echo "facts: no facts for$$missing"; exit 1; }; \
	[ $$status -eq 0 ] || { echo "facts: Magic exited with status $$status"; exit 1; }; \
	touch $@

# Facts of a painted cell of known geometry, and the runs that must fail
test-facts:
	@mkdir -p build
	@$(MAGIC_BATCH) tests/facts.tcl < /dev/null > build/test-facts.log 2>&1; status=$$?; \
	grep -E '^(pass|FAIL|miss|facts|listed)' build/test-facts.log; \
	[ $$status -eq 0 ] && grep -q '^facts tests: [0-9]* passed, 0 failed' build/test-facts.log

# Prove the matching rules of every swept cell from its facts
check-layout: build/facts.stamp
	@cells=$$(tclsh scripts/cells.tcl) && [ -n "$$cells" ] || { echo "check-layout: scripts/cells.tcl gave no cell"; exit 1; }; \
	status=0; \
	for cell in $$cells; do \
		tclsh checker/check.tcl build/facts/$$cell.facts layout/$$cell.match > build/facts/$$cell.check 2>&1 || status=1; \
		grep -E '^(FAIL|ERROR|check: .* (passes|fails))' build/facts/$$cell.check || { echo "check-layout: $$cell gave no verdict"; status=1; }; \
	done; \
	exit $$status

signoff: signoff-primitives signoff-channel

# Only a last line of SIGNOFF PASS signs the primitives off
signoff-primitives: build/sweep.stamp
	@signoff run signoff/primitives.toml > build/signoff-primitives.txt 2>&1; status=$$?; \
	cat build/signoff-primitives.txt; \
	[ $$status -eq 0 ] && tail -n 1 build/signoff-primitives.txt | grep -q '^SIGNOFF PASS'

signoff-channel: build/sizing/channel_params.spice
	signoff run signoff/channel.toml

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

test: unit test-facts check-resistors check-layout signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
