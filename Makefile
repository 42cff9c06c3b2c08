# ============================================================================
# Makefile    Layout, sign-off and tests of roadbed
# ============================================================================

NAME      ?= prims
CORNER    ?= tt
VDD       ?= 1.08
RUNS      ?= 40
SEED      ?= 7
LONG_SEED ?= 11
PYTHON    ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
BUILD     := build

CONFIG  = signoff/$(NAME).toml
BENCHES = $(shell sed -n '/^\[\[bench\]\]/{n;s/^name *= *"\(.*\)"/\1/p}' $(CONFIG))

# Decks that step the code through the decoder under d_cosim need its library
DECKS       = $(shell sed -n 's/^deck *= *"\(.*\)"/\1/p' $(CONFIG))
COSIM       := $(BUILD)/cosim/code_sweep.so
COSIM_RTL   := benches/code_sweep.v rtl/thermometer_decoder.v
COSIM_NEEDS = $(if $(DECKS),$(shell grep -ls 'cosim/code_sweep.so' $(DECKS)))

# The Monte Carlo of a DAC runs its static bench alone, and ends with the
# yield summary of its samples
MC_BENCHES = $(or $(filter static,$(BENCHES)),$(BENCHES))
MC_FOLDER  = $(BUILD)/signoff/$(NAME).sim.$(subst $(eval) ,+,$(MC_BENCHES))/spec/static

# ----------------------------------------------------------------------------
# Configurations and blocks
# ----------------------------------------------------------------------------
# A configuration is signoff/NAME.toml; its block is built once blocks/NAME.py
# exists. A block without a generator stands as layout:NAME on signoff/pending.

CONFIGS := $(sort $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))))
BUILT   := $(foreach config,$(CONFIGS),$(if $(wildcard blocks/$(config).py),$(config)))
UNBUILT := $(filter-out $(BUILT),$(CONFIGS))

known       = $(and $(filter 1,$(words $(NAME))),$(filter $(NAME),$(CONFIGS)))
pending_row = $(or $(shell grep -m 1 -E '^layout:$(1)[[:space:]]' signoff/pending | tr -s ' '),no layout:$(1) row on signoff/pending)
no_config   = NAME=$(NAME) is not a configuration in signoff/; the names are $(CONFIGS)
no_block    = $(NAME) has no generator yet (blocks/$(NAME).py); pending: $(call pending_row,$(NAME))
no_layout   = $(NAME) has no layout to sign off yet (layout = "" in $(CONFIG)); pending: $(call pending_row,$(NAME))
unsigned    = $(shell grep -qE '^layout *= *""' $(CONFIG) 2>/dev/null && echo yes)

.PHONY: help name block drawn layout cosim ringcheck stress picture sizing loop drc lvs pex bench mc mc-long signoff test

# ----------------------------------------------------------------------------
# Help
# ----------------------------------------------------------------------------

help:
	@echo "Targets (NAME=$(NAME) CORNER=$(CORNER) VDD=$(VDD) RUNS=$(RUNS) SEED=$(SEED)):"
	@echo "  make layout NAME=...      generator, GDS, netlists, device check, and the d_cosim decoder if its decks use it"
	@echo "  make cosim                counter and decoder built by Verilator for d_cosim"
	@echo "  make ringcheck NAME=...   ring check of the built GDS"
	@echo "  make stress NAME=...      stress check of the built GDS"
	@echo "  make picture NAME=...     doc/NAME_layout.png from the built GDS"
	@echo "  make drc|lvs|pex NAME=... one check of signoff run"
	@echo "  make bench NAME=... CORNER=... VDD=...   every bench at one corner and supply"
	@echo "  make mc NAME=... RUNS=... SEED=...       every bench over mismatch samples"
	@echo "  make mc-long RUNS=400     Monte Carlo of every built block, seed $(LONG_SEED)"
	@echo "  make signoff NAME=...     the whole signoff run"
	@echo "  make sizing               sizing study, rewrites blocks/sizing.toml and doc/sizing.rst"
	@echo "  make loop                 common-mode loop study, rewrites doc/cmloop.rst"
	@echo "  make test                 the pytest suite, with the decoder in Icarus"
	@echo "Configurations in signoff/:"
	@$(foreach config,$(BUILT),printf '  %-10s built by blocks/%s.py\n' $(config) $(config);)
	@$(foreach config,$(UNBUILT),printf '  %-10s not built yet; %s\n' $(config) "$(call pending_row,$(config))";)

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# A bad NAME or a block without a generator stops before anything is run.

name:
	@$(if $(known),:,$(error $(no_config)))

block: name
	@$(if $(wildcard blocks/$(NAME).py),:,$(error $(no_block)))

# A block whose cells are placed but not wired has a schematic to simulate and
# no layout to check
drawn: block
	@$(if $(unsigned),$(error $(no_layout)),:)

layout: block $(if $(COSIM_NEEDS),$(COSIM))
	$(PYTHON) blocks/$(NAME).py $(BUILD)
	$(PYTHON) -m roadbed.checks.netlists $$(cat $(BUILD)/$(NAME).list)

# vlnggen exits 0 even when Verilator fails, so the library itself is checked
cosim: $(COSIM)

$(COSIM): $(COSIM_RTL)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(abspath $(COSIM_RTL)) > vlnggen.log 2>&1
	@test -f $@ || { cat $(@D)/vlnggen.log; echo "cosim: vlnggen did not write $@; see $(@D)/vlnggen.log"; exit 1; }

# Check the built GDS as it stands, so a damaged layout is never rebuilt first
ringcheck: block
	$(PYTHON) -m roadbed.checks.rings --list $(BUILD)/$(NAME).rings

stress: block
	$(PYTHON) -m roadbed.checks.stress --list $(BUILD)/$(NAME).stress

# The datasheet's picture of the built GDS
picture: drawn
	$(PYTHON) -m roadbed.picture $(BUILD)/$(NAME).gds doc/$(NAME)_layout.png

# ----------------------------------------------------------------------------
# Sizing study
# ----------------------------------------------------------------------------
# Tables and runs stay in build/sizing; the sizes and the datasheet are written
# into blocks/ and doc/.

sizing:
	$(PYTHON) -m roadbed.sizing $(BUILD)/sizing

loop:
	$(PYTHON) -m roadbed.sizing.loopstudy $(BUILD)/loop

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

drc lvs pex: drawn layout
	signoff run $(CONFIG) --only $@

bench: layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --at vdd=$(VDD)

mc: layout
	signoff sim $(CONFIG) $(MC_BENCHES) --samples $(RUNS) --seed $(SEED) --at vdd=$(VDD)
	$(if $(filter static,$(MC_BENCHES)),$(PYTHON) -m roadbed.measure.yieldsum $(MC_FOLDER) --samples $(RUNS))

# An unbuilt block is still judged, so that its run lists what is pending
signoff: name
	$(if $(wildcard blocks/$(NAME).py),$(MAKE) --no-print-directory layout,@echo "$(no_block)")
	signoff run $(CONFIG)

# The long run takes its own seed, so its samples differ from the sign-off's
mc-long: RUNS = 400
mc-long:
	@$(foreach config,$(BUILT),echo "mc-long: $(config), $(RUNS) samples, seed $(LONG_SEED), vdd $(VDD) V" && \
	    $(MAKE) --no-print-directory mc NAME=$(config) RUNS=$(RUNS) SEED=$(LONG_SEED) VDD=$(VDD) &&) :
	@$(foreach config,$(UNBUILT),echo "mc-long: $(config) not built yet; $(call pending_row,$(config))";)
	@$(if $(UNBUILT),echo "mc-long: $(words $(UNBUILT)) of $(words $(CONFIGS)) blocks not run" && exit 1,:)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests
