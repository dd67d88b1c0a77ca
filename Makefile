# handset-lna build

CELLS := lna_stage1 lna_stage2 lna_coupling lna_bias lna_reference lna_gainstep lna_rf1 lna_rf2
BODY := lna_stage1 lna_stage2 lna_coupling lna_bias lna_reference lna_gainstep
BENCHES := sparam stages noise stability tone startup mismatch twotone modechange null supply model
VENV := .venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup netlist layout layout-png sim test signoff turn-ratio sensitivity crossings ground datasheet clean p1db $(addprefix sim-,$(BENCHES))

all: sim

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

# Picture of the drawn core for the documents
layout-png: build/layout/lna_core.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/layout.png

# Every bench at the typical corner
sim: setup netlist layout $(addprefix sim-,$(BENCHES))
$(addprefix sim-,$(BENCHES)): sim-%: setup netlist layout
	signoff sim signoff/lna.toml $* --corner tt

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
