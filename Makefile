# ==============================================================================
# Makefile  Build, test and sign-off of rimtune
# ==============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds sky130A)
endif
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LDO_DIR  := build/ldo
SPEC     := specs/sensor_node.tcl
SIZED    := build/cells/ldo.spice
TABLES   := build/gmid/tables.done
PIERCE   := build/cells/pierce.spice
CRYSTAL  := specs/crystal_7pf.tcl

.PHONY: all tables size pierce cosim-lib cell layout test check-layout signoff signoff-pierce pierce-table datasheet bench-ci bench-size regulation-table study clean \
        prediction check-prediction

all: layout pierce cosim-lib

# ------------------------------------------------------------------------------
# Tables and sizing
# ------------------------------------------------------------------------------

tables: $(TABLES)

$(TABLES): rimtune/gmid.tcl
	bin/rimtune gmid -out build/gmid -jobs 2
	touch $@

size: $(SIZED)

$(SIZED): $(SPEC) templates/ldo.spice rimtune/*.tcl $(TABLES)
	bin/rimtune size $(SPEC) -out $@ -gmid build/gmid | tee build/size.txt

# The Pierce amplifier runs its bench at every corner on each trial cell, so
# it follows the bench as well as the tool.
pierce: $(PIERCE)

$(PIERCE): $(CRYSTAL) templates/pierce.spice benches/pierce_osc.sp rimtune/*.tcl $(TABLES)
	mkdir -p build
	bin/rimtune pierce $(CRYSTAL) -out $@ > build/pierce.txt 2>&1 || { cat build/pierce.txt; rm -f $@; exit 1; }
	cat build/pierce.txt

# d_cosim library of the sequencer for the system co-simulation, with the
# shortened parameters of cosim/system.sp
COSIM_LIB := build/cosim/lib/sequencer.so

cosim-lib: $(COSIM_LIB)

$(COSIM_LIB): rtl/sequencer.v cosim/build.sh
	cosim/build.sh

# The committed cells are the ones that sign-off reads, and their [[rebuilt]]
# entries hold them equal to the sized ones; this copies new sizings over them.
cell: $(SIZED) $(PIERCE)
	cp $(SIZED) cells/ldo.spice
	cp $(PIERCE) cells/pierce.spice
	cp build/cells/pierce_crystal.inc cells/pierce_crystal.inc

bench-size:
	rm -rf build/gmid $(SIZED)
	/usr/bin/time -f "tables: %e s" $(MAKE) --no-print-directory tables
	/usr/bin/time -f "sizing: %e s" $(MAKE) --no-print-directory size > /dev/null
	@echo "ngspice processes: $$(ls -d build/gmid/run/* | wc -l) for the tables, $$(ls -d build/size/op_* | wc -l) for the sizing"

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(LDO_DIR)/ldo.gds

$(LDO_DIR)/ldo.gds: $(SIZED) layout/ldo.tcl
	rm -rf $(LDO_DIR)
	mkdir -p $(LDO_DIR)
	LDO_NETLIST=$(SIZED) LDO_OUT=$(LDO_DIR) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo.tcl < /dev/null > build/ldo_layout.txt 2>&1 \
	    || { cat build/ldo_layout.txt; exit 1; }
	grep "block" build/ldo_layout.txt
	test -s $(LDO_DIR)/ldo.lef -a -s $(LDO_DIR)/ldo.mag

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test:
	tclsh tests/all.tcl

# Guard rings of the groups that layout/guarded.txt names, on the built
# layout. It has no prerequisites, so that the guard-ring fault's copy is
# judged on the layout that its build drew.
PYTHON_EXE ?= python3

check-layout:
	$(PYTHON_EXE) layout/check_guard.py $(LDO_DIR)/ldo.gds layout/guarded.txt

signoff: layout
	signoff run signoff/ldo.toml

signoff-pierce: pierce
	signoff run signoff/pierce.toml

# datasheet of both blocks from their last sign-off runs, with its plots
datasheet:
	bin/rimtune datasheet -commit $$(git rev-parse --short HEAD)

# corner table of the Pierce Amplifier document, from the last sign-off run
pierce-table:
	bin/rimtune pierce-table -commit $$(git rev-parse --short HEAD)

# sign-off of .ci/run on two cores, with the run count and seconds of each bench
bench-ci: layout
	/usr/bin/time -f "signoff run on cores 0 and 1: %e s" taskset -c 0,1 signoff run signoff/ldo.toml -j 2 || true
	tclsh benches/budget.tcl build/signoff/ldo/spec

# table of the last sign-off run, at the commit checked out
regulation-table:
	bin/rimtune table build/signoff/ldo/spec/values.csv -out doc/regulation_table.rst \
	    -commit $$(git rev-parse --short HEAD)

study:
	tclsh benches/study/transient_path.tcl
	tclsh benches/study/loop_isolation.tcl
	tclsh benches/study/clamp_gm.tcl
	tclsh benches/study/pass_width.tcl

# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

# The check has no prerequisites, so that a copy with a changed model is
# judged on the stored runs and is not sized and drawn again; the runs are
# made again when the cell, the layout or the bench changes.
PREDICTION_JOBS ?= 2

prediction: layout
	bin/rimtune prediction -jobs $(PREDICTION_JOBS) -commit $$(git rev-parse --short HEAD)

check-prediction:
	bin/rimtune check-prediction -jobs $(PREDICTION_JOBS)

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------

# The parameter sets come from the stored prediction runs, so the model
# follows the prediction check; the comparison runs the extracted netlist
# of those runs beside the model (LDO Model).
.PHONY: va-model check-model

va-model:
	bin/rimtune vamodel

check-model:
	tclsh benches/ldo_model_compare.tcl -corner tt -parameters build/vamodel/ldo_va.spice

# ------------------------------------------------------------------------------
# Family
# ------------------------------------------------------------------------------

# Every member is sized and simulated on its schematic, so the family needs
# the gm/ID tables and no layout.
FAMILY_JOBS ?= 2

.PHONY: family

family: $(TABLES)
	bin/rimtune family -jobs $(FAMILY_JOBS) -commit $$(git rev-parse --short HEAD)

# ------------------------------------------------------------------------------
# Corner crossings
# ------------------------------------------------------------------------------

# Each crossing and bench is one signoff sim of the extracted cell, whose
# output ends with its exit status: 1 where a row is missed, which the report
# judges against signoff/pending. The dc bench runs the 40 mismatch samples.
# The crossings are those of the report, read when the target runs.
CROSSINGS       = $(shell echo 'lappend auto_path .; package require rimtune; puts [dict keys $$::rimtune::crossings::crossings]' | tclsh)
CROSSINGS_JOBS ?= 2

.PHONY: crossings

crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings
	test -n "$(CROSSINGS)"
	for corner in $(CROSSINGS); do \
	    for bench in dc loop step; do \
	        samples=$$(test $$bench = dc || echo "--samples 0"); \
	        signoff sim signoff/crossings.toml $$bench --corner $$corner -j $(CROSSINGS_JOBS) $$samples \
	            --out build/crossings/$${corner}_$$bench > build/crossings/$${corner}_$$bench.txt 2>&1; \
	        echo "exit $$?" >> build/crossings/$${corner}_$$bench.txt; \
	        tail -2 build/crossings/$${corner}_$$bench.txt | head -1; \
	    done; \
	done
	bin/rimtune crossings -folder build/crossings -commit $$(git rev-parse --short HEAD)

# ------------------------------------------------------------------------------
# Cc trend study
# ------------------------------------------------------------------------------

# The study runs on the schematic. The check runs its reduced set (tt,
# VIN 1.8 V, 200 uA) and writes no report.
CC_TREND_JOBS ?= 2

.PHONY: cc-trend check-cc-trend

cc-trend:
	bin/rimtune cc-trend -jobs $(CC_TREND_JOBS) -commit $$(git rev-parse --short HEAD)

check-cc-trend:
	bin/rimtune cc-trend -reduced -jobs $(CC_TREND_JOBS)

clean:
	rm -rf build spec
