PYTHON ?= python3
VENV := build/venv
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
export PDK ?= sky130A

CELLS := tap_1 fill_1 fill_2 bsrep_1 bsrep_4 rep_inv_4 syncff_1 sync2_1
GDS := $(CELLS:%=build/gds/%.gds)
RULES_TCL := build/template/rules.tcl
SITE_LEF := build/template/ursa_sc_site.lef
LAYOUT_DEPS := layout/ursa.tcl layout/run.tcl $(RULES_TCL)

.PHONY: all venv layouts segments merged liberty verilog views check test signoff clean
.DELETE_ON_ERROR:

all: venv $(SITE_LEF) layouts segments merged liberty verilog

# DEPENDENCIES
venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# TEMPLATE
$(RULES_TCL): template/rules.toml template/rules.py
	@mkdir -p $(@D)
	$(PYTHON) template/rules.py tcl template/rules.toml $@

$(SITE_LEF): template/rules.toml template/rules.py template/site_lef.py
	@mkdir -p $(@D)
	$(PYTHON) template/site_lef.py $@

# CELL LAYOUTS
layouts: $(GDS)

build/gds/tap_1.gds: cells/tap_1/tap_1.tcl $(LAYOUT_DEPS)
	@mkdir -p build/gds build/lef build/log
	GENERATOR=$< $(MAGIC) layout/run.tcl > build/log/tap_1.log 2>&1 || (cat build/log/tap_1.log; exit 1)

build/gds/fill_1.gds build/gds/fill_2.gds &: cells/fill_1/fill.tcl $(LAYOUT_DEPS)
	@mkdir -p build/gds build/lef build/log
	GENERATOR=$< $(MAGIC) layout/run.tcl > build/log/fill.log 2>&1 || (cat build/log/fill.log; exit 1)

build/gds/rep_inv_4.gds: cells/rep_inv_4/rep_inv_4.tcl $(LAYOUT_DEPS)
	@mkdir -p build/gds build/lef build/log
	GENERATOR=$< $(MAGIC) layout/run.tcl > build/log/rep_inv_4.log 2>&1 || (cat build/log/rep_inv_4.log; exit 1)

build/gds/bsrep_1.gds: cells/bsrep_1/bsrep_1.tcl layout/bsrep.tcl $(LAYOUT_DEPS)
	@mkdir -p build/gds build/lef build/log
	GENERATOR=$< $(MAGIC) layout/run.tcl > build/log/bsrep_1.log 2>&1 || (cat build/log/bsrep_1.log; exit 1)

build/gds/bsrep_4.gds: cells/bsrep_4/bsrep_4.tcl layout/bsrep.tcl $(LAYOUT_DEPS)
	@mkdir -p build/gds build/lef build/log
	GENERATOR=$< $(MAGIC) layout/run.tcl > build/log/bsrep_4.log 2>&1 || (cat build/log/bsrep_4.log; exit 1)

build/gds/syncff_1.gds: cells/syncff_1/syncff_1.tcl cells/syncff_1/syncff_1.spice layout/syncff.tcl $(LAYOUT_DEPS)
	@mkdir -p build/gds build/lef build/log
	GENERATOR=$< $(MAGIC) layout/run.tcl > build/log/syncff_1.log 2>&1 || (cat build/log/syncff_1.log; exit 1)

build/gds/sync2_1.gds: cells/sync2_1/sync2_1.tcl cells/syncff_1/syncff_1.tcl cells/syncff_1/syncff_1.spice \
		layout/syncff.tcl $(LAYOUT_DEPS)
	@mkdir -p build/gds build/lef build/log
	GENERATOR=$< $(MAGIC) layout/run.tcl > build/log/sync2_1.log 2>&1 || (cat build/log/sync2_1.log; exit 1)


# MERGED FINGERS
# bsrep_1, bsrep_4 and rep_inv_4 are signed off on their fingers merged into devices with m.
# While a cell names its own netlist, signoff extract copies that one, so the empty -D values
# give Magic's netlist back to the merge. The bench tests read Magic's netlist of bsrep_1.
MAGIC_NETLISTS := -D bsrep1_netlist= -D bsrep4_netlist= -D rep_inv4_netlist=
MERGED := build/extracted/bsrep_1_merged.spice build/extracted/bsrep_4_merged.spice \
	build/extracted/rep_inv_4_merged.spice

merged: $(MERGED)

build/extracted/bsrep_1.spice: build/gds/bsrep_1.gds cells/bsrep_1/bsrep_1.spice signoff/ursa_sc.toml
	signoff extract $(MAGIC_NETLISTS) signoff/ursa_sc.toml bsrep_1

build/extracted/bsrep_4.spice: build/gds/bsrep_4.gds cells/bsrep_4/bsrep_4.spice signoff/ursa_sc.toml
	signoff extract $(MAGIC_NETLISTS) signoff/ursa_sc.toml bsrep_4

build/extracted/rep_inv_4.spice: build/gds/rep_inv_4.gds cells/rep_inv_4/rep_inv_4.spice signoff/ursa_sc.toml
	signoff extract $(MAGIC_NETLISTS) signoff/ursa_sc.toml rep_inv_4

build/extracted/%_merged.spice: build/extracted/%.spice benches/merge_fingers.py
	$(PYTHON) benches/merge_fingers.py $< $@

# The flops are small, so they are signed off and characterised on Magic's netlist as it is.
FLOPS := syncff_1 sync2_1
FLOP_NETLISTS := $(FLOPS:%=build/extracted/%.spice)

build/extracted/syncff_1.spice: build/gds/syncff_1.gds cells/syncff_1/syncff_1.spice signoff/ursa_sc.toml
	signoff extract signoff/ursa_sc.toml syncff_1

build/extracted/sync2_1.spice: build/gds/sync2_1.gds cells/sync2_1/sync2_1.spice cells/syncff_1/syncff_1.spice \
		signoff/ursa_sc.toml
	signoff extract signoff/ursa_sc.toml sync2_1

# CHARACTERISATION
# One Liberty file a corner from the merged netlists, and Verilog models whose specify delays
# come from the typical one.
CORNERS := tt_025C_0v50 ss_n40C_0v50
LIBERTY := $(CORNERS:%=build/lib/ursa_sc__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CHAR_JOBS ?= $(shell nproc)

liberty: $(LIBERTY)
verilog: $(VERILOG)

$(LIBERTY) &: $(MERGED) $(FLOP_NETLISTS) $(GDS) $(wildcard char/*.py) signoff/ursa_sc.toml signoff/ursa_sc.limits.toml
	$(VENV)/bin/python -m char liberty --corner $(CORNERS) --out build/lib --jobs $(CHAR_JOBS)

$(VERILOG) &: build/lib/ursa_sc__tt_025C_0v50.lib $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) $(wildcard char/*.py)
	$(VENV)/bin/python -m char verilog --lib $< --out build/verilog

# KIT REFERENCE
# rep_compare and its tests include the kit's inv_4, and syncff_tau the kit's dfxtp_1, as
# signoff extracts them from the kit layout.
KIT_INV4 := build/extracted/sky130_fd_sc_hd__inv_4.spice
KIT_DFF := build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
$(KIT_INV4): signoff/ursa_sc.toml
	signoff extract signoff/ursa_sc.toml sky130_fd_sc_hd__inv_4

$(KIT_DFF): signoff/ursa_sc.toml
	signoff extract signoff/ursa_sc.toml sky130_fd_sc_hd__dfxtp_1

test signoff: $(KIT_INV4) $(KIT_DFF)

# SHIELDED SEGMENTS
SEGMENTS := build/segment/segment_500um.spice build/segment/segment_1000um.spice

segments: $(SEGMENTS)

$(SEGMENTS) &: benches/segment.tcl benches/segment_model.py benches/spice_files.py layout/run.tcl
	@mkdir -p build/segment build/log
	GENERATOR=benches/segment.tcl $(MAGIC) layout/run.tcl > build/log/segment.log 2>&1 || (cat build/log/segment.log; exit 1)
	$(PYTHON) benches/segment_model.py $(SEGMENTS:.spice=.ext)

# COMMITTED VIEWS
# Copies the LEF, Liberty and Verilog built here into lib/, to be committed.
views: layouts $(SITE_LEF) liberty verilog
	cp $(CELLS:%=build/lef/%.lef) lib/lef/
	cp $(SITE_LEF) template/ursa_sc_site.lef
	mkdir -p lib/lib lib/verilog
	cp $(LIBERTY) lib/lib/
	cp $(VERILOG) lib/verilog/

# CHECKS
test: venv layouts build/extracted/bsrep_1.spice segments liberty verilog
	$(VENV)/bin/pytest -q tests

signoff: all
	signoff run signoff/ursa_sc.toml

check: all test signoff

clean:
	rm -rf build/gds build/lef build/log build/template build/signoff build/extracted build/segment \
		build/lib build/char build/verilog
