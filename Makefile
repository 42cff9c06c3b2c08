# ============================================================================
# Makefile    Layout, sign-off and tests of roadbed
# ============================================================================

NAME   ?= prims
CORNER ?= tt
VDD    ?= 1.08
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
BUILD  := build

CONFIG  = signoff/$(NAME).toml

.PHONY: layout drc lvs pex bench signoff test

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

layout:
	$(PYTHON) blocks/$(NAME).py $(BUILD)
	$(PYTHON) -m roadbed.netcheck $$(cat $(BUILD)/$(NAME).list)

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

drc lvs pex: layout
	signoff run $(CONFIG) --only $@

bench: layout
	@for bench in $$(sed -n '/^\[\[bench\]\]/{n;s/^name *= *"\(.*\)"/\1/p}' $(CONFIG)); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) --at vdd=$(VDD) || exit 1; \
	done

signoff: layout
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests
