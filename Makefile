# ------------------------------------------------------------------------------
# Makefile   Build, test and sign off Minstep
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
BENCH    ?= sparams
CORNER   ?= tt

CELLS    := bit_pi8 bit_pi4 bit_t2 bit_t1 bit_t0p5 spdt tr_driver driver
NETLISTS := $(CELLS:%=build/xschem/%.spice) $(CELLS:%=build/lvs/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC)

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
DRAWN    := bit_pi8 bit_pi4 bit_t2 bit_t1 bit_t0p5 driver atten_core

.PHONY: all setup netlist schematic-benches test model-lint sim signoff model fit crossings branch-run layout layout-png study flow clean

all: signoff

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

setup: build/requirements.stamp

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------

# The simulation netlist keeps the estimated wire loads and well diodes. The
# LVS netlist drops them (lvs_ignore), because the drawing has no such devices.
# xschem exits 0 on a missing symbol, so an empty or cut netlist is caught here.
define netlist_rule
build/$(1)/%.spice: xschem/%.sch
	@mkdir -p build/$(1) $$(HOME)/.xschem
	$$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore $(2)' \
	    -o $$(CURDIR)/build/$(1) -N $$*.spice $$< > build/$(1)/$$*.log 2>&1
	@grep -q '^\.subckt $$* ' $$@ && grep -q '^\.ends' $$@ || { cat build/$(1)/$$*.log; rm -f $$@; exit 1; }
	@! grep -i 'error\|not found' build/$(1)/$$*.log || { rm -f $$@; exit 1; }
endef
$(eval $(call netlist_rule,xschem,0))
$(eval $(call netlist_rule,lvs,1))

# atten_core with its leaves in one file, as a drawn cell's schematic must be.
# The drawing has no ideal wire loads, so the LVS copy drops cw1 to cw4.
BITS := bit_pi8 bit_pi4 bit_t2 bit_t1 bit_t0p5

build/xschem/atten_core.spice: spice/atten_core.spice $(BITS:%=build/xschem/%.spice) build/xschem/driver.spice
	cat $(BITS:%=build/xschem/%.spice) build/xschem/driver.spice spice/atten_core.spice > $@

build/lvs/atten_core.spice: spice/atten_core.spice $(BITS:%=build/lvs/%.spice) build/lvs/driver.spice
	cat $(BITS:%=build/lvs/%.spice) build/lvs/driver.spice > $@
	grep -v '^cw[0-9] ' spice/atten_core.spice >> $@

# The T/R switch, the SPDT and its driver as one drawn cell
build/xschem/tr_switch.spice: spice/tr_switch.spice build/xschem/spdt.spice build/xschem/tr_driver.spice
	cat build/xschem/spdt.spice build/xschem/tr_driver.spice spice/tr_switch.spice > $@

build/lvs/tr_switch.spice: spice/tr_switch.spice build/lvs/spdt.spice build/lvs/tr_driver.spice
	cat build/lvs/spdt.spice build/lvs/tr_driver.spice spice/tr_switch.spice > $@

# The drawn core as signoff/minstep.toml simulates it: Magic's extraction with
# a pw2dn diode on each isolated body, sized from the drawn well, because
# Magic's technology extracts no p-well to deep n-well junction. Each FET's
# fingers are then merged into one instance, which runs ten times faster.
build/junctions/atten_core.spice: build/gds/atten_core.gds build/lvs/atten_core.spice build/xschem/atten_core.spice \
        scripts/junctions.py
	@mkdir -p build/junctions
	signoff extract signoff/atten_core.toml atten_core
	$(PYTHON) scripts/junctions.py build/extracted/atten_core.spice build/gds/atten_core.gds atten_core \
	    -o build/junctions/atten_core.fingers.spice --schematic build/xschem/atten_core.spice
	$(PYTHON) scripts/fingers.py build/junctions/atten_core.fingers.spice -o $@

# The drawn T/R switch in the same way, as signoff/minstep_drawn.toml simulates it
build/junctions/tr_switch.spice: build/gds/tr_switch.gds build/lvs/tr_switch.spice build/xschem/tr_switch.spice \
        scripts/junctions.py
	@mkdir -p build/junctions
	signoff extract signoff/spdt.toml tr_switch
	$(PYTHON) scripts/junctions.py build/extracted/tr_switch.spice build/gds/tr_switch.gds tr_switch \
	    -o build/junctions/tr_switch.fingers.spice --schematic build/xschem/tr_switch.spice
	$(PYTHON) scripts/fingers.py build/junctions/tr_switch.fingers.spice -o $@

# The transient benches set the series resistance of every well diode that the
# sign-off simulates, found by walking the hierarchy of its netlists.
SIMULATED := $(shell grep -o 'build/junctions/[a-z_0-9]*\.spice' signoff/minstep.toml)

build/diode_series.inc: signoff/minstep.toml scripts/diode_series.py $(NETLISTS) $(wildcard spice/*.spice) $(SIMULATED)
	$(PYTHON) scripts/diode_series.py signoff/minstep.toml $@

# The function bench instantiates the level above, with the port
build/diode_series_top.inc: signoff/minstep.toml scripts/diode_series.py $(NETLISTS) $(wildcard spice/*.spice) $(SIMULATED)
	$(PYTHON) scripts/diode_series.py signoff/minstep.toml $@ --cell minstep_top

netlist: $(NETLISTS) build/xschem/atten_core.spice build/lvs/atten_core.spice build/diode_series.inc \
        build/diode_series_top.inc build/junctions/tr_switch.spice

# runs/schematic.toml simulates the schematic core, whose diodes have other
# names, so its transient benches are copies whose include names its own
# diodes. The copies sit two folders deeper than benches/.
SCHEMATIC_DECKS := p1db.sp function.inc iip3.sp power.sp tr.sp settling.inc

build/schematic/diode_series.inc: runs/schematic.toml scripts/diode_series.py $(NETLISTS) \
        build/xschem/atten_core.spice $(wildcard spice/*.spice)
	@mkdir -p build/schematic
	$(PYTHON) scripts/diode_series.py runs/schematic.toml $@

build/schematic/diode_series_top.inc: runs/schematic.toml scripts/diode_series.py $(NETLISTS) \
        build/xschem/atten_core.spice $(wildcard spice/*.spice)
	@mkdir -p build/schematic
	$(PYTHON) scripts/diode_series.py runs/schematic.toml $@ --cell minstep_top

build/schematic/benches/%: benches/%
	@mkdir -p build/schematic/benches
	sed -e 's|^\.include \.\./build/diode_series\(_top\)\{0,1\}\.inc|.include ../diode_series\1.inc|' \
	    -e 's|^\.include \.\./spice/|.include ../../../spice/|' $< > $@

schematic-benches: netlist build/schematic/diode_series.inc build/schematic/diode_series_top.inc \
        $(SCHEMATIC_DECKS:%=build/schematic/benches/%)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# One Magic run draws every cell. Magic exits 0 after a failed Tcl command, so
# the log must name every drawn cell and its GDS must exist.
$(DRAWN:%=build/gds/%.gds) &: mag/atten_core.tcl
	@mkdir -p build/mag build/gds
	$(MAGIC) mag/atten_core.tcl > build/mag/atten_core.log 2>&1
	@for cell in $(DRAWN); do grep -qx "GDS $$cell" build/mag/atten_core.log && test -s build/gds/$$cell.gds \
	    || { cat build/mag/atten_core.log; echo "$$cell was not drawn"; rm -f $(DRAWN:%=build/gds/%.gds); exit 1; }; done

# The T/R switch's script sources mag/atten_core.tcl for its procedures
SWITCH_DRAWN := spdt tr_driver tr_switch

$(SWITCH_DRAWN:%=build/gds/%.gds) &: mag/tr_switch.tcl mag/atten_core.tcl
	@mkdir -p build/mag/tr_switch build/gds
	$(MAGIC) mag/tr_switch.tcl > build/mag/tr_switch.log 2>&1
	@for cell in $(SWITCH_DRAWN); do grep -qx "GDS $$cell" build/mag/tr_switch.log && test -s build/gds/$$cell.gds \
	    || { cat build/mag/tr_switch.log; echo "$$cell was not drawn"; rm -f $(SWITCH_DRAWN:%=build/gds/%.gds); exit 1; }; done

layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/lvs/%.spice) $(SWITCH_DRAWN:%=build/gds/%.gds) build/lvs/tr_switch.spice

# Pictures of the core and the T/R switch for the documents, drawn by KLayout's Python module
# The control port's picture is of the routed GDS that make flow leaves
layout-png: build/gds/atten_core.gds build/gds/tr_switch.gds
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/gds/atten_core.gds atten_core -o doc/atten_core_layout.png
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/gds/tr_switch.gds tr_switch -o doc/tr_switch_layout.png --width 1200
	@test -s build/flow/results/sky130hd/control/base/6_final.gds || { echo "run make flow first"; exit 1; }
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/flow/results/sky130hd/control/base/6_final.gds control \
	    -o doc/control_layout.png --width 800

# One switch FET alone, for the study of its well junction
study:
	@mkdir -p build/study/mag build/study/gds
	LAYOUT_OUT=build/study $(MAGIC) mag/switch_study.tcl > build/study/magic.log 2>&1
	@test -s build/study/gds/switch_study.gds || { cat build/study/magic.log; exit 1; }

# ------------------------------------------------------------------------------
# Control port flow
# ------------------------------------------------------------------------------

# The kit's stock OpenROAD flow places and routes the control port from a clean
# folder on every run. The flow's DRC deck asks for four threads, so a copy
# with one is used. Its own LVS fails as installed: Magic extracts the final
# GDS and netgen compares it with the routed netlist instead.
FLOW_HOME    ?= /opt/orfs/flow
FLOW_WORK    := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/control/base
FLOW_DRC     := $(FLOW_WORK)/sky130hd.lydrc

flow:
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)/lvs
	sed 's/^threads(4)$$/threads(1)/' $(FLOW_HOME)/platforms/sky130hd/drc/sky130hd.lydrc > $(FLOW_DRC)
	@grep -qx 'threads(1)' $(FLOW_DRC) || { echo "DRC deck thread count not found"; exit 1; }
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=1 \
	    KLAYOUT_DRC_FILE=$(FLOW_DRC) finish drc > $(FLOW_WORK)/flow.log 2>&1 \
	    || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }
	cd $(FLOW_WORK)/lvs && FLOW_RESULTS=$(FLOW_RESULTS) openroad -no_init -exit $(CURDIR)/flow/lvs_netlist.tcl > netlist.log 2>&1
	cd $(FLOW_WORK)/lvs && FLOW_RESULTS=$(FLOW_RESULTS) $(MAGIC) $(CURDIR)/flow/lvs_extract.tcl > extract.log 2>&1
	cd $(FLOW_WORK)/lvs && PDK_ROOT=$(PDK_ROOT) netgen -batch source $(CURDIR)/flow/lvs_compare.tcl > compare.log 2>&1

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------

# The model at each corner's parameter set in model/params, and its comparison
# with the transistors in build/model; make model writes both.
.PHONY: datasheet
datasheet: setup
	$(PYTHON) scripts/datasheet_plots.py --params model/params --compare build/model/spec/model -o doc

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests

model-lint:
	verilator --lint-only -Wall model/minstep.sv
	verilator --lint-only -Wall --timing --top-module sweep_tb model/sweep_tb.sv model/minstep.sv
	verilator --lint-only -Wall rtl/control.sv
	verilator --lint-only -Wall --top-module minstep_top model/minstep_top.sv model/minstep.sv rtl/control.sv

sim: setup netlist
	signoff sim signoff/minstep.toml $(BENCH) --corner $(CORNER)

signoff: setup netlist
	signoff run signoff/minstep.toml

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------

# One parameter set per corner, from the model bench's own block runs, so that
# the model runs without ngspice. The bench itself never reads these files.
MODEL_CORNERS := tt ss_hot ss_cold ff_hot ff_cold

model: setup netlist
	signoff sim signoff/minstep.toml model --out build/model -j 5 | tee build/model.log
	@mkdir -p model/params
	for corner in $(MODEL_CORNERS); do \
	    run=build/model/spec/model/$$corner; \
	    grep -q '^error_db = ' $$run/command.log && test -s $$run/minstep.params \
	        || { echo "model bench failed at $$corner"; exit 1; }; \
	    { echo "# Generated by make model from the model bench at $$corner"; \
	      echo "# (signoff sim signoff/minstep.toml model); do not edit."; \
	      cat $$run/minstep.params; } > model/params/$$corner.params; \
	done

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Prints fitted bit sizes, inductors and line loads. They are entered by hand,
# rounded, in design/sizes.py, the schematics and spice/.
fit: setup
	$(PYTHON) design/fet_table.py build/design
	cd design && OPENBLAS_NUM_THREADS=1 $(PYTHON) fit.py ../build/design 40

# ------------------------------------------------------------------------------
# Crossings of process, supply, temperature and passives
# ------------------------------------------------------------------------------

# Each block's shortest bench at the corners that lie between the sign-off
# ones. Outside CI; the figures are recorded in doc/design_notes.rst.
CROSSINGS := ff_hot_1v62 ss_hot_rc_low ff_cold_rc_high tt_rc_high tt_rc_low
CROSSING_BENCHES := sparams isolation power function tr

crossings: setup netlist
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim runs/crossings.toml $$bench --corner $$corner 2>&1 \
	        | tee build/crossings/$$bench.$$corner.log | grep "^$$bench " || exit 1; \
	done; done


# ------------------------------------------------------------------------------
# Wiring resistance of the drawn bits
# ------------------------------------------------------------------------------

# Extracts each drawn bit with resistance, puts every branch's wiring into its
# simulation netlist, and runs the sparams bench at tt and ss_hot without and
# with it. Outside CI; the figures are recorded in doc/design_notes.rst.
branch-run: setup netlist layout
	@mkdir -p build/branch
	cp build/xschem/spdt.spice build/xschem/tr_driver.spice build/xschem/driver.spice build/branch/
	signoff extract runs/branch_extract.toml $(BITS)
	for bit in $(BITS); do \
	    $(PYTHON) scripts/branch_resistance.py build/extracted/$$bit.spice build/xschem/$$bit.spice \
	        -o build/branch/$$bit.spice > build/branch/$$bit.txt || exit 1; cat build/branch/$$bit.txt; done
	for netlists in xschem branch; do for corner in tt ss_hot; do \
	    signoff sim runs/branch_sparams.toml sparams --corner $$corner -D netlists=$$netlists 2>&1 \
	        | tee build/branch/sparams.$$netlists.$$corner.log | grep "^sparams " || exit 1; \
	done; done

clean:
	rm -rf build
