# ==============================================================================
# Makefile  Build, test and sign-off of rimtune
# ==============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds sky130A)
endif
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LDO_DIR  := build/ldo

.PHONY: all layout test signoff bench-ci study clean

all: layout

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(LDO_DIR)/ldo.gds

$(LDO_DIR)/ldo.gds: cells/ldo.spice layout/ldo.tcl
	rm -rf $(LDO_DIR)
	mkdir -p $(LDO_DIR)
	LDO_NETLIST=cells/ldo.spice LDO_OUT=$(LDO_DIR) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo.tcl < /dev/null > build/ldo_layout.txt 2>&1 \
	    || { cat build/ldo_layout.txt; exit 1; }
	grep "block" build/ldo_layout.txt
	test -s $(LDO_DIR)/ldo.lef -a -s $(LDO_DIR)/ldo.mag

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test:
	tclsh tests/all.tcl

signoff: layout
	signoff run signoff/ldo.toml

# sign-off of .ci/run on two cores, with the run count and seconds of each bench
bench-ci: layout
	/usr/bin/time -f "signoff run on cores 0 and 1: %e s" taskset -c 0,1 signoff run signoff/ldo.toml -j 2 || true
	tclsh benches/budget.tcl build/signoff/ldo/spec

study:
	tclsh benches/study/transient_path.tcl

clean:
	rm -rf build spec
