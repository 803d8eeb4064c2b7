PYTHON ?= python3
VENV := build/venv
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
export PDK ?= sky130A

CELLS := tap_1 fill_1 fill_2 bsrep_1
GDS := $(CELLS:%=build/gds/%.gds)
RULES_TCL := build/template/rules.tcl
SITE_LEF := build/template/ursa_sc_site.lef
LAYOUT_DEPS := layout/ursa.tcl layout/run.tcl $(RULES_TCL)

.PHONY: all venv layouts views check test signoff clean
.DELETE_ON_ERROR:

all: venv $(SITE_LEF) layouts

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

build/gds/bsrep_1.gds: cells/bsrep_1/bsrep.tcl $(LAYOUT_DEPS)
	@mkdir -p build/gds build/lef build/log
	GENERATOR=$< $(MAGIC) layout/run.tcl > build/log/bsrep.log 2>&1 || (cat build/log/bsrep.log; exit 1)

# EXTRACTED NETLIST
# The bench tests read the netlist that signoff simulates, which is never committed.
build/extracted/bsrep_1.spice: build/gds/bsrep_1.gds cells/bsrep_1/bsrep_1.spice signoff/ursa_sc.toml
	signoff extract signoff/ursa_sc.toml bsrep_1

# COMMITTED VIEWS
# Copies the LEF written from the layouts into lib/lef, to be committed.
views: layouts $(SITE_LEF)
	cp $(CELLS:%=build/lef/%.lef) lib/lef/
	cp $(SITE_LEF) template/ursa_sc_site.lef

# CHECKS
test: venv build/extracted/bsrep_1.spice
	$(VENV)/bin/pytest -q tests

signoff: all
	signoff run signoff/ursa_sc.toml

check: all test signoff

clean:
	rm -rf build/gds build/lef build/log build/template build/signoff build/extracted
