# ------------------------------------------------------------------------------
# Makefile   Build, test and sign off Minstep
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
BENCH    ?= sparams
CORNER   ?= tt

CELLS    := bit_pi8 bit_pi4 bit_t2 bit_t1 bit_t0p5 spdt driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
DRAWN    := bit_pi8

.PHONY: all setup schematics netlist test sim signoff fit layout study clean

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
# Schematics from their generators
# ------------------------------------------------------------------------------

# The committed schematics must equal these; signoff compares them.
schematics:
	@mkdir -p build/sch
	cd xschem/gen && $(PYTHON) bits.py ../../build/sch && $(PYTHON) spdt.py ../../build/sch/spdt.sch \
	    && $(PYTHON) driver.py ../../build/sch/driver.sch

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------

# xschem exits 0 on a missing symbol, so an empty or cut netlist is caught here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }
	@! grep -i 'error\|not found' build/xschem/$*.log || { rm -f $@; exit 1; }

netlist: schematics $(NETLISTS)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# Magic exits 0 after a failed Tcl command, so the log must name every bit drawn.
build/gds/%.gds: mag/atten_core.tcl
	@mkdir -p build/mag build/gds
	$(MAGIC) mag/atten_core.tcl > build/mag/atten_core.log 2>&1
	@for bit in $(DRAWN); do grep -q "^BIT $$bit " build/mag/atten_core.log \
	    || { cat build/mag/atten_core.log; rm -f build/gds/$$bit.gds; exit 1; }; done

# The drawn cells' LVS netlists: the junction diodes and wire loads have no drawn counterpart.
build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p build/lvs
	sed -E '/parasitic__diode_pw2dn/d; /^C[0-9]+ /d' $< > $@

layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/lvs/%.spice)

# One switch FET alone, for the study of its well junction
study:
	@mkdir -p build/study/mag build/study/gds
	LAYOUT_OUT=build/study $(MAGIC) mag/switch_study.tcl > build/study/magic.log 2>&1
	@test -s build/study/gds/switch_study.gds || { cat build/study/magic.log; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests

sim: setup netlist
	signoff sim signoff/minstep.toml $(BENCH) --corner $(CORNER)

signoff: setup netlist
	signoff run signoff/minstep.toml

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Prints fitted bit sizes and inductors; they are copied into xschem/gen/bits.py
# and spice/minstep.spice by hand, rounded.
fit: setup
	$(PYTHON) design/fet_table.py build/design
	cd design && OPENBLAS_NUM_THREADS=1 $(PYTHON) fit.py ../build/design

clean:
	rm -rf build
