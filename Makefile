# Ledam build and checks

PYTHON ?= .venv/bin/python
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists venv test check loop ring gate logic reset signoff model damping-sweep bringup cosim clean layout layout-check

all: netlists

# Netlist leaf schematics
# xschem wants $HOME/.xschem, and several netlisters started together need the undo setting.
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# Python environment
# The target is the install record that pip writes, so that an environment built by .ci/run
# counts as built; .venv/bin/python is a link that keeps the date of the system interpreter.
VENV := $(firstword $(wildcard .venv/lib/python3*/site-packages/ledam-*.dist-info/RECORD) .venv/ledam.installed)
venv: $(VENV)
$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e '.[test]'

test: $(VENV)
	$(PYTHON) -m pytest -q

# Transistor loop at one corner
loop: netlists $(VENV)
	signoff sim signoff/ledam.toml loop --corner $(CORNER)

ring: netlists $(VENV)
	signoff sim signoff/ledam.toml ring --corner $(CORNER)

gate: netlists
	signoff sim signoff/ledam.toml gate --corner $(CORNER)

# Controller bench and reset test
logic: $(VENV)
	signoff sim signoff/ledam.toml logic

reset: $(VENV)
	signoff sim signoff/ledam.toml reset

# Controller through the OpenROAD flow
.PHONY: flow
flow: $(VENV)
	signoff sim signoff/ledam.toml flow

# Whole sign-off of every configuration
signoff: netlists cosim layout $(VENV)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: netlists cosim test signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

# Source damping sweep of the ring at tt
damping-sweep: build/xschem/ring_stage.spice build/xschem/band_bank.spice build/xschem/ring_mux.spice $(VENV)
	$(PYTHON) benches/ring/damping_sweep.py --plot doc/damping-sweep.png

# Loop model at one corner, fitted to its block benches and run under the controller
model: netlists cosim $(VENV)
	signoff sim signoff/ledam.toml model --corner $(CORNER)

# Bring-up code against the loop model at one corner, N = 6, 7 and 8
# The controller is verilated with ngspice's d_cosim shim, as vlnggen does, but built here
# because vlnggen links no extra objects and names its output after a .v source.
COSIM_SRC ?= /usr/local/share/ngspice/scripts/src
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)
COSIM_DIR := build/bringup
COSIM_OBJ := $(COSIM_DIR)/verilated
COSIM_LIB := $(COSIM_DIR)/ledam_cosim.so
COSIM_RTL := sw/ledam_cosim.sv $(wildcard rtl/*.sv)
SW_CFLAGS := -std=c11 -O2 -Wall -Wextra -Werror -fPIC
# Trim preset when the harness is given none, the middle of the span
BRINGUP_TRIM ?= 8

cosim: $(COSIM_LIB)

bringup: netlists $(COSIM_LIB) $(VENV)
	signoff sim signoff/ledam.toml bringup --corner $(CORNER)

$(COSIM_DIR)/bringup.o: sw/bringup.c sw/ledam.h
	@mkdir -p $(@D)
	gcc $(SW_CFLAGS) -c $< -o $@

# Include the generated DPI header, so that gcc checks the C side against the wrapper
$(COSIM_DIR)/cosim_bus.o: sw/cosim_bus.c sw/ledam.h $(COSIM_OBJ)/Vlng__ALL.a
	gcc $(SW_CFLAGS) -DLEDAM_TRIM_PRESET=$(BRINGUP_TRIM)u -I$(COSIM_OBJ) \
	  -I$(VERILATOR_ROOT)/include/vltstd -c $< -o $@

# Verilate the wrapper and list its two port vectors for the shim
$(COSIM_OBJ)/Vlng__ALL.a: $(COSIM_RTL)
	@mkdir -p $(@D)
	verilator --cc --build -Wno-fatal -Wno-WIDTH -Wno-VARHIDDEN --top-module ledam_cosim \
	  --prefix Vlng --Mdir $(COSIM_OBJ) --CFLAGS -fPIC $(COSIM_RTL)
	sed -n 's/.*VL_IN\([0-9W]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n 's/.*VL_OUT\([0-9W]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	: > $(COSIM_OBJ)/inouts.h
	@test -s $(COSIM_OBJ)/inputs.h && test -s $(COSIM_OBJ)/outputs.h || { echo "no ports found in Vlng.h"; exit 1; }

$(COSIM_OBJ)/verilator_shim.o: $(COSIM_OBJ)/Vlng__ALL.a
	g++ -O2 -fPIC -I$(COSIM_OBJ) -I$(COSIM_SRC) -I$(VERILATOR_ROOT)/include \
	  -I$(VERILATOR_ROOT)/include/vltstd -c $(COSIM_SRC)/verilator_shim.cpp -o $@

# Link beside the library and rename, so that a run that has the old one loaded keeps it
$(COSIM_LIB): $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/Vlng__ALL.a $(COSIM_DIR)/bringup.o $(COSIM_DIR)/cosim_bus.o
	g++ -shared -o $@.new $^ $(COSIM_OBJ)/libverilated.a -pthread
	mv $@.new $@

# Ring layout: draw in Magic, check each cell with Magic's rules and Netgen, measure node wiring
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_LEAVES := ring_stage band_bank ring_mux
RING_NODES := xmux/n0 n1 fb xmux/nf nf1 p1 xmux/cut

layout-check: $(addprefix build/xschem/,$(addsuffix .spice,$(LAYOUT_LEAVES))) spice/ring.spice
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/ring.tcl > draw.log 2>&1 || { tail -20 draw.log; exit 1; }
	@grep '^layout:' build/layout/draw.log
	cd build/layout && $(MAGIC) ../../layout/check.tcl > check.log 2>&1; status=$$?; \
	  grep '^check:' check.log; exit $$status
	@for cell in $(LAYOUT_LEAVES); do cp build/xschem/$$cell.spice build/layout/$${cell}_schematic.spice; done
	cat $(addprefix build/xschem/,$(addsuffix .spice,$(LAYOUT_LEAVES))) spice/ring.spice > build/layout/ring_schematic.spice
	@for cell in $(LAYOUT_LEAVES) ring; do \
	  netgen -batch lvs "build/layout/$$cell.spice $$cell" "build/layout/$${cell}_schematic.spice $$cell" \
	    layout/lvs_setup.tcl build/layout/$$cell.lvs > build/layout/$$cell.netgen.log 2>&1; \
	  if grep '^Final result' build/layout/$$cell.lvs | tail -1 | grep -q 'Circuits match uniquely' && \
	    ! grep -q 'Property errors were found' build/layout/$$cell.lvs; then echo "lvs: $$cell matches"; \
	  else echo "lvs: $$cell does not match, see build/layout/$$cell.lvs"; exit 1; fi; \
	done

# Schematic of the drawn ring for the sign-off's lvs, without the wire-load estimates (Cw*),
# which stand in for wiring only while a block is simulated from its schematic
LVS_NETLISTS := $(addprefix build/lvs/,$(addsuffix .spice,$(LAYOUT_LEAVES) ring))

build/lvs/ring.spice: spice/ring.spice
	@mkdir -p $(@D)
	grep -v '^Cw' $< > $@

build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	grep -v '^Cw' $< > $@

layout: layout-check $(LVS_NETLISTS) $(VENV)
	$(PYTHON) layout/wire_caps.py build/layout/ring_stage_c.spice in out vp vn
	$(PYTHON) layout/wire_caps.py build/layout/band_bank_c.spice node
	$(PYTHON) layout/wire_caps.py build/layout/ring_mux_c.spice n0 nf fb
	$(PYTHON) layout/wire_caps.py build/layout/ring_c.spice $(RING_NODES)

clean:
	rm -rf build
