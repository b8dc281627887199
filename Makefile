PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE
export PDK = ihp-sg13g2
export TCLLIBPATH = $(CURDIR)/lib

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: design build netlist layout test signoff check clean

design: build

build: netlist layout

# Netlist
# The netlist is rebuilt on every build, so a clean clone never trusts the
# committed copy's timestamp.
netlist:
	tclsh lib/gonmix/netlist.tcl designs/mixer/sizes.tcl cells/mixer_core.spice

# Layout
layout: netlist
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/devices.py \
		-rd sizes=designs/mixer/sizes.tcl -rd output=build/layout/devices.gds -rd table=build/layout/devices.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/mixer_core.tcl < /dev/null

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/mixer.toml

# The pending list is printed whatever signoff says, and make fails when it fails.
check: build
	tclsh tests/all.tcl
	signoff run signoff/mixer.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
