# Ledam build and checks

PYTHON ?= .venv/bin/python
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists venv test check loop ring gate logic reset signoff model-lock damping-sweep clean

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
venv: $(PYTHON)
$(PYTHON): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e '.[test]'
	@touch $@

test: $(PYTHON)
	$(PYTHON) -m pytest -q

# Transistor loop at one corner
loop: netlists $(PYTHON)
	signoff sim signoff/ledam.toml loop --corner $(CORNER)

ring: netlists $(PYTHON)
	signoff sim signoff/ledam.toml ring --corner $(CORNER)

gate: netlists
	signoff sim signoff/ledam.toml gate --corner $(CORNER)

# Controller bench and reset test
logic: $(PYTHON)
	signoff sim signoff/ledam.toml logic

reset: $(PYTHON)
	signoff sim signoff/ledam.toml reset

# Whole sign-off of every configuration
signoff: netlists $(PYTHON)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: netlists test signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

# Source damping sweep of the ring at tt
damping-sweep: build/xschem/ring_stage.spice build/xschem/band_bank.spice build/xschem/ring_mux.spice $(PYTHON)
	$(PYTHON) benches/ring/damping_sweep.py --plot doc/damping-sweep.png

# Behavioural model runs
model-lock: $(PYTHON)
	$(PYTHON) -m ledam.model

clean:
	rm -rf build
