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

.PHONY: all setup schematics netlist test sim signoff fit clean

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
