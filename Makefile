CENTRAL_CELLS = dor4_1 dor8_1 dor16_2 dmux8_1
OTHER_CELLS =

CONFIG = signoff/frond_keeper.toml

# the corner whose tables give the Verilog models' specify delays
TIMING_CORNER = tt_025C_1v80

BASE_PYTHON = python3
VENV = build/venv
PYTHON = $(VENV)/bin/python
PIP = $(PYTHON) -m pip --disable-pip-version-check --no-input
JOBS := $(shell nproc)

# The command runs as a module from the project's root, not through the venv's
# frond-keeper script. signoff plants each fault in a copy of the project, and the
# copy's venv still holds an editable install of the original checkout. Only the
# current folder on the module path makes the copy build its own, patched source.
FROND_KEEPER = $(PYTHON) -m frond_keeper.cli

CELLS = $(CENTRAL_CELLS) $(OTHER_CELLS)

MAKEFLAGS += --no-print-directory

# Python's byte code goes under build/ with the rest of what the build writes. The path
# is relative, so a copy of the project that signoff makes writes into its own build/.
export PYTHONPYCACHEPREFIX := build/pycache

.PHONY: library views check install install-test test build-cells characterise constraints block signoff-run
.DELETE_ON_ERROR:

# Runs one stage and prints its elapsed time, also when it fails.
define timed
@echo '$(1): $(2)'; \
start=$$(date +%s); \
$(2); status=$$?; \
echo "time: $(1) $$(( $$(date +%s) - start )) s"; \
exit $$status
endef

library: install
	$(MAKE) build-cells CELLS="$(CENTRAL_CELLS)"
	$(if $(strip $(OTHER_CELLS)),$(MAKE) build-cells CELLS="$(OTHER_CELLS)")
	$(MAKE) characterise
	$(call timed,views ($(strip $(CELLS))),$(FROND_KEEPER) views --timing $(TIMING_CORNER) $(CELLS))

build-cells: install
	$(call timed,layout ($(strip $(CELLS))),$(FROND_KEEPER) layout $(CELLS))
	$(call timed,pins ($(strip $(CELLS))),$(FROND_KEEPER) pins --check $(CELLS))
	$(call timed,implants ($(strip $(CELLS))),$(FROND_KEEPER) implants $(patsubst %,build/gds/frond_keeper__%.gds,$(CELLS)))
	$(call timed,extract ($(strip $(CELLS))),signoff extract -j $(JOBS) --out build/extracted/logs $(CONFIG) $(addprefix frond_keeper__,$(CELLS)))

# Each corner is one session in a process of its own; both run side by side, and the stage
# fails when either does.
characterise: install
	$(call timed,characterise (tt and ss),$(FROND_KEEPER) characterise ss_100C_1v60 $(CELLS) > build/characterise.ss.txt & ss=$$!; $(FROND_KEEPER) characterise tt_025C_1v80 $(CELLS) > build/characterise.tt.txt; tt=$$?; wait $$ss; ss=$$?; cat build/characterise.tt.txt build/characterise.ss.txt; [ $$tt -eq 0 ] && [ $$ss -eq 0 ])

# setup and hold simulated again, at the middle of each table, which signoff does not do for
# a precharged cell
constraints: install
	$(call timed,constraints (tt and ss),$(FROND_KEEPER) constraints ss_100C_1v60 $(CELLS) > build/constraints.ss.txt & ss=$$!; $(FROND_KEEPER) constraints tt_025C_1v80 $(CELLS); tt=$$?; wait $$ss; ss=$$?; cat build/constraints.ss.txt; [ $$tt -eq 0 ] && [ $$ss -eq 0 ])

# The flow starts afresh each time, on two cores as in CI, with the router's seed fixed in
# block/config.mk. Its log stays in build/block/flow.log.
BLOCK = build/block
BLOCK_RUN = $(BLOCK)/orfs/results/sky130hd/read_port_central/base
BLOCK_LOGS = $(BLOCK)/orfs/logs/sky130hd/read_port_central/base

block: install
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	$(call timed,block flow,PYTHONPYCACHEPREFIX=$(abspath build/pycache) $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath block/config.mk) WORK_HOME=$(abspath $(BLOCK)/orfs) NUM_CORES=2 > $(BLOCK)/flow.log 2>&1 || { tail -n 40 $(BLOCK)/flow.log; false; })
	for suffix in odb gds def v sdc spef; do cp $(BLOCK_RUN)/6_final.$$suffix $(BLOCK)/ || exit 1; done
	cp $(BLOCK_LOGS)/5_2_route.log $(BLOCK)/
	$(call timed,taps,$(FROND_KEEPER) taps)
	$(call timed,implants,$(FROND_KEEPER) implants)
	$(call timed,block timing,$(FROND_KEEPER) block-timing)

views:
	cp build/views/cells/* cells/
	cp build/views/lef/* lef/
	cp build/views/reports/* reports/
	cp build/views/lib/* lib/

# pytest's exit code 5 (no tests collected) fails the check like any other.
check:
	@status=0; \
	$(MAKE) test && $(MAKE) library && $(MAKE) constraints && $(MAKE) block && $(MAKE) signoff-run || status=$$?; \
	echo; \
	if [ -f signoff/pending ]; then \
		echo "signoff/pending:"; cat signoff/pending; \
	else \
		echo "signoff/pending is missing"; status=1; \
	fi; \
	exit $$status

test: install-test
	$(call timed,pytest,$(PYTHON) -m pytest)

signoff-run:
	$(call timed,signoff run,signoff run $(CONFIG))

install: $(VENV)/installed

install-test: $(VENV)/installed-test

$(VENV)/installed: pyproject.toml
	$(call timed,install,$(BASE_PYTHON) -m venv $(VENV) && $(PIP) install -e . && touch $@)

$(VENV)/installed-test: pyproject.toml
	$(call timed,install,$(BASE_PYTHON) -m venv $(VENV) && $(PIP) install -e ".[test]" && touch $(VENV)/installed $@)
