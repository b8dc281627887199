PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE
export PDK = ihp-sg13g2
export TCLLIBPATH = $(CURDIR)/lib

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
JOBS ?= 2

.PHONY: design build view test signoff check process reference clean

design: build

# Range cells
# Each sizes file at the ends of the drawable range is drawn as a cell of
# its own, which signoff/mixer.toml lists, so that every sign-off run holds
# the layout script's whole range to DRC and LVS.
RANGES = $(sort $(patsubst tests/cases/range_%.tcl,%,$(wildcard tests/cases/range_*.tcl)))

# Core
# The netlist reaches cells/ only once the layout has been drawn from the
# same sizes, so a size that either step refuses leaves the committed
# netlist and the last layout as they were.
build:
	$(MAKE) --no-print-directory view SIZES=designs/mixer/sizes.tcl CELL=mixer_core FOLDER=build/layout
	cp build/layout/mixer_core.spice cells/mixer_core.spice
	for range in $(RANGES); do \
		$(MAKE) --no-print-directory view SIZES=tests/cases/range_$$range.tcl \
			CELL=mixer_range_$$range FOLDER=build/mixer_range_$$range || exit 1; \
	done

# One cell's netlist and layout from a sizes file
# Both views are written beside the last ones and take their place only
# once both are made, so a failed build leaves the last good pair. The
# kit's PCell library writes each preprocessed module to the temporary
# folder under a fixed name and deletes it after loading, so two builds at
# once on one machine break each other unless each has a folder of its own.
view:
	@test -n "$(SIZES)" -a -n "$(CELL)" -a -n "$(FOLDER)" || \
		{ echo "usage: make view SIZES=FILE CELL=NAME FOLDER=FOLDER" >&2; exit 2; }
	mkdir -p $(FOLDER)/tmp
	tclsh lib/gonmix/netlist.tcl $(SIZES) $(FOLDER)/$(CELL).new.spice $(CELL)
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$(CURDIR)/$(FOLDER)/tmp klayout -zz -r layout/devices.py \
		-rd sizes=$(SIZES) -rd output=$(FOLDER)/devices.gds -rd table=$(FOLDER)/devices.tcl
	cd $(FOLDER) && LAYOUT_TOP=$(CELL) magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/mixer_core.tcl < /dev/null
	mv $(FOLDER)/$(CELL).new.spice $(FOLDER)/$(CELL).spice

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/mixer.toml

# Process file
# Characterised again from the kit and compared with the committed file to
# the printed digit, so that a change of kit or deck shows as a diff.
process:
	bin/gonmix characterise -j $(JOBS) --out build/process/sg13g2.process --runs build/characterise
	diff -u designs/process/sg13g2.process build/process/sg13g2.process

# The pending list is printed whatever signoff says, and make fails when it fails.
check: build process
	tclsh tests/all.tcl
	signoff run signoff/mixer.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# Reference run, outside CI
# Each bench at every corner, conv and idle also at two mismatch samples,
# once as it stands and once with the reference record and method of
# benches/dft.tcl, then each figure beside the other. signoff sim exits
# non-zero when a row is missed, which is no concern here. The comparison
# fails on any figure missing or beyond its bound.
REFERENCE_BENCHES = conv idle compression twotone match
reference: build
	rm -rf build/reference
	tclsh benches/reference.tcl decks build/reference/decks
	-signoff sim benches/reference.toml $(REFERENCE_BENCHES) --samples 2 -j $(JOBS) \
		--out build/reference/fast
	-signoff sim benches/reference.toml $(REFERENCE_BENCHES) --samples 2 -j $(JOBS) \
		--out build/reference/reference -D decks=build/reference/decks -D record=reference
	tclsh benches/reference.tcl compare build/reference/fast/spec build/reference/reference/spec

clean:
	rm -rf build
