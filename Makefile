# ============================================================================
# Makefile    Layout, sign-off and tests of roadbed
# ============================================================================

NAME   ?= prims
CORNER ?= tt
VDD    ?= 1.08
RUNS   ?= 40
SEED   ?= 7
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
BUILD  := build

CONFIG  = signoff/$(NAME).toml

BENCHES = $(shell sed -n '/^\[\[bench\]\]/{n;s/^name *= *"\(.*\)"/\1/p}' $(CONFIG))

.PHONY: layout ringcheck stress sizing drc lvs pex bench mc signoff test

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

layout:
	$(PYTHON) blocks/$(NAME).py $(BUILD)
	$(PYTHON) -m roadbed.netcheck $$(cat $(BUILD)/$(NAME).list)

# Check the built GDS as it stands, so a damaged layout is never rebuilt first
ringcheck:
	$(PYTHON) -m roadbed.ringcheck --list $(BUILD)/$(NAME).rings

stress:
	$(PYTHON) -m roadbed.stress --list $(BUILD)/$(NAME).stress

# ----------------------------------------------------------------------------
# Sizing study
# ----------------------------------------------------------------------------
# Tables and runs stay in build/sizing; the sizes and the datasheet are written
# into blocks/ and doc/.

sizing:
	$(PYTHON) -m roadbed.sizing $(BUILD)/sizing

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

drc lvs pex: layout
	signoff run $(CONFIG) --only $@

bench: layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --at vdd=$(VDD)

mc: layout
	signoff sim $(CONFIG) $(BENCHES) --samples $(RUNS) --seed $(SEED)

signoff: layout
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests
