# handset-lna build

CELLS := lna_stage1 lna_stage2 lna_coupling lna_bias lna_reference lna_gainstep lna_rf1 lna_rf2
BODY := lna_stage1 lna_stage2 lna_coupling lna_bias lna_reference lna_gainstep
BENCHES := sparam stages noise stability tone startup mismatch twotone modechange null supply model
VENV := .venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup netlist layout layout-png sim test signoff turn-ratio sensitivity crossings ground coils datasheet clean p1db touchstone $(addprefix sim-,$(BENCHES))

# Run the benches side by side, one ngspice process a core
JOBS ?= $(shell nproc)
all:
	$(MAKE) -j$(JOBS) sim

# Python environment
setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# Leaf cells, netlisted from xschem
netlist: $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@

# The body and the whole core as netlists, their leaf cells first
JOIN = sed -E -e 's/^\*\*\.(subckt|ends)( |$$)/.\1\2/' -e 's/^\*\+/+/' -e '/^\.end\s*$$/d' $^ > $@
netlist: build/netlist/lna_body.spice build/netlist/lna_core.spice
build/netlist/lna_body.spice: $(addprefix build/netlist/,$(addsuffix .spice,$(BODY))) spice/lna_body.spice
	$(JOIN)
build/netlist/lna_core.spice: $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS))) spice/lna_body.spice spice/lna_core.spice
	$(JOIN)

# The drawn core and its cells, each written as GDS by its own Magic script
LAYOUTS := $(addprefix build/layout/,lna_rf1.gds lna_rf2.gds lna_body.gds lna_core.gds)
layout: $(LAYOUTS)
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { grep -i -B2 -A2 error build/layout/$*.log; exit 1; }
	@! grep "problems occurred" build/layout/$*.log
	@tail -1 build/layout/$*.log
build/layout/lna_core.gds: build/layout/lna_body.gds build/layout/lna_rf1.gds build/layout/lna_rf2.gds

# Abstract of the core for placement, read back from its GDS
layout: build/layout/lna_core.lef
build/layout/lna_core.lef: build/layout/lna_core.gds tools/lef.tcl spice/lna_core.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) tools/lef.tcl </dev/null >build/layout/lna_core_lef.log 2>&1 || { tail -20 build/layout/lna_core_lef.log; exit 1; }
	@test -s $@
	@tail -1 build/layout/lna_core_lef.log

# Picture of the drawn core for the documents
layout-png: build/layout/lna_core.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/layout.png

# Every bench at the typical corner, each in a folder of its own so that they can run side by side
sim: setup netlist layout $(addprefix sim-,$(BENCHES))
$(addprefix sim-,$(BENCHES)): sim-%: setup netlist layout
	@rm -rf build/sim/$* && mkdir -p build/sim
	signoff sim signoff/lna.toml $* --corner tt --out build/sim/$* > build/sim/$*.log 2>&1 || { tail -30 build/sim/$*.log; exit 1; }
	@grep -E '^(row|Not a sign-off)' build/sim/$*.log

# Tests of the measurement code, the bench figures and the coil models
test: setup netlist layout
	$(PYTHON) -m pytest -q tests

# Turn-ratio sweep of each stage on transistors at tt, on the schematic and on the extracted core
turn-ratio: setup netlist layout
	signoff extract signoff/lna.toml lna_body lna_rf1 lna_rf2
	$(PYTHON) tools/turn_ratio.py --stage 1
	$(PYTHON) tools/turn_ratio.py --stage 2
	$(PYTHON) tools/turn_ratio.py --stage 1 --extracted
	$(PYTHON) tools/turn_ratio.py --stage 2 --extracted

# S21 and NF against each corner quantity alone, at tt
sensitivity: setup netlist layout
	$(PYTHON) tools/corners.py sensitivity

# The corner crossings outside the sign-off corners, run once
crossings: setup netlist layout
	$(PYTHON) tools/corners.py crossings

# Largest ground inductance that keeps the common mode stable, at tt and ff_cold on the extracted core
ground: setup netlist layout
	$(PYTHON) tools/ground.py

# Window of Q and inductance that the coils must hold, at ss_hot and ff_cold on the extracted core
coils: setup netlist layout
	$(PYTHON) tools/coils.py --jobs $(JOBS)

# Whole sign-off
signoff: setup netlist layout
	signoff run signoff/lna_core.toml
	signoff run signoff/lna.toml

# Datasheet plots from the last sign-off run of signoff/lna.toml
datasheet: setup
	$(PYTHON) tools/datasheet.py build/signoff/lna doc/datasheet

clean:
	rm -rf build

# Input 1 dB compression point at tt and ss_hot on the extracted core, run once
p1db: setup netlist layout
	$(PYTHON) tools/p1db.py

# Four-port S-parameters of the whole LNA at each corner and mode, from the stability bench, with the
# four corners run side by side
CORNERS := tt ss_cold ss_hot ff_cold
TOUCHSTONE := $(foreach corner,$(CORNERS),build/touchstone/lna_$(corner)_high_gain.s4p build/touchstone/lna_$(corner)_low_gain.s4p)
touchstone: setup netlist layout
	$(MAKE) -j$(JOBS) $(TOUCHSTONE)
build/touchstone/lna_%_high_gain.s4p build/touchstone/lna_%_low_gain.s4p: $(LAYOUTS) $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS))) $(wildcard spice/*.spice benches/*.spice) benches/stability.sp signoff/lna.toml tools/touchstone.py lna/measure.py
	@mkdir -p build/touchstone
	rm -rf build/touchstone/run_$*
	signoff sim signoff/lna.toml stability --corner $* --out build/touchstone/run_$* >build/touchstone/run_$*.log 2>&1 || { tail -20 build/touchstone/run_$*.log; exit 1; }
	$(PYTHON) tools/touchstone.py build/touchstone/run_$* build/touchstone --bench stability --corner $*
