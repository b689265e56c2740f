PYTHON ?= python3
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
CELLS := gm_input_pair gm_regulator_pair gm_pmos_mirror gm_nmos_mirror gm_io_sources gm_cm_sense gm_bias_pnp mim_load mim_load_pair
LIMIT_CELLS := limit_nfet_pair limit_nfet_lvt_pair limit_nfet_mirror limit_nfet_lvt_mirror
LIMITS := tests/cases/limit_cells
SCHEMATICS := $(CELLS) gm_core
SOURCES := $(wildcard cuecell/layout/*.py) cuecell/__main__.py cuecell/netlist.py design/gm_cell/layout.py
CONFIGS := signoff/primitives.toml signoff/bias_pnp_rc.toml signoff/limit_cases.toml

all: netlists layouts

netlists: $(SCHEMATICS:%=build/xschem/%.spice) $(LIMIT_CELLS:%=build/xschem/%.spice)

layouts: $(foreach cell,$(CELLS) $(LIMIT_CELLS),build/layout/$(cell)/$(cell).gds)

build/xschem/%.spice: design/gm_cell/%.sch design/gm_cell/%.sym design/gm_cell/xschemrc
	$(PYTHON) -m cuecell netlist $< build/xschem

# the core netlist holds a copy of every subcell
build/xschem/gm_core.spice: $(foreach cell,$(CELLS),design/gm_cell/$(cell).sch design/gm_cell/$(cell).sym)

define layout_rule
build/layout/$(1)/$(1).gds: build/xschem/$(1).spice $(SOURCES)
	$(PYTHON) -m cuecell layout $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call layout_rule,$(cell))))

# limit cases, drawn by the primitives at the least sizes they accept
define limit_rule
build/xschem/$(1).spice: $(LIMITS)/$(1).sch $(LIMITS)/$(1).sym $(LIMITS)/xschemrc
	$(PYTHON) -m cuecell netlist $$< build/xschem

build/layout/$(1)/$(1).gds: build/xschem/$(1).spice $(SOURCES) $(LIMITS)/layout.py
	$(PYTHON) -m cuecell layout $(1) --script $(LIMITS)/layout.py
endef
$(foreach cell,$(LIMIT_CELLS),$(eval $(call limit_rule,$(cell))))

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install -q -e '.[test]'
	touch $@

test: all $(VENV)/.installed
	$(VENV_PYTHON) -m pytest -q tests
	$(MAKE) check-geometry check-units
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# checks what is built, without remaking it, so a damaged GDS stays as it is
check-geometry: | $(VENV)/.installed
	$(VENV_PYTHON) -m cuecell.checks.geometry $(CELLS) $(LIMIT_CELLS)

check-units: all | $(VENV)/.installed
	signoff extract signoff/primitives.toml $(CELLS)
	signoff extract signoff/limit_cases.toml $(LIMIT_CELLS)
	$(VENV_PYTHON) -m cuecell.checks.units $(CELLS) $(LIMIT_CELLS)

study: netlists $(VENV)/.installed
	$(VENV_PYTHON) -m cuecell.analysis.study

clean:
	rm -rf build

.PHONY: all netlists layouts test check-geometry check-units study clean
