PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
SAMPLES ?= 300
JOBS ?=
export PDK_ROOT

# Project Python
# A PYTHON given on the command line or in the environment is used as it is,
# without the venv. We export the default as an absolute path because the fault
# tests and signoff run make again in a copy of the project, and that make must
# reuse this venv rather than look for constraints.txt there.
ifeq ($(origin PYTHON),undefined)
PYTHON := $(CURDIR)/.venv/bin/python
VENV := .venv/.installed
endif
export PYTHON

# cores this make was given (taskset and cgroups count), for pytest's workers; signoff reads them itself
CORES := $(shell nproc)

SIZES := design/sizes.toml
CELLS := lo_polyphase
NETLISTS := $(CELLS:%=cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: help venv size check netlist layout build extract test signoff crosscheck trial mc crossings sequencer sequencer-icarus sequencer-signoff clean

help:
	@echo "make size       size the polyphase, the mixer core and its bias block from design/spec.toml"
	@echo "make check      compare every equation of the tool with its small circuit"
	@echo "make test       build netlists and layouts, extract them and run the tests"
	@echo "make netlist    write cells/, benches/quad_load.spice and benches/shm_core_noise.spice from $(SIZES)"
	@echo "make layout     draw build/gds/ with KLayout"
	@echo "make build      netlist and layout"
	@echo "make extract    extract the built layouts"
	@echo "make signoff    run signoff on signoff/polyphase.toml and signoff/mixer.toml"
	@echo "make crosscheck hold the figures of the last make signoff against their second estimates"
	@echo "make trial      simulate one candidate of the search on the full circuit, outside CI (about 4 minutes)"
	@echo "make mc         run SAMPLES mismatch samples of the iq bench (default $(SAMPLES))"
	@echo "make crossings  run the iq, op, cg, ifbw, p1db, startup and pd benches at the crossings of the operating range"
	@echo "make sequencer  run the ORFS flow of the power-down sequencer into build/sequencer/flow"
	@echo "make sequencer-icarus  run the sequencer's testbench on Icarus"
	@echo "make sequencer-signoff  run signoff on signoff/sequencer.toml after make sequencer"
	@echo "make venv       create or update .venv from constraints.txt"
	@echo "make clean      remove build/"
	@echo "make help       print this list"

# Venv
# pip's -c does not reach the isolated build of the editable install, so the
# constraints go in through PIP_CONSTRAINT to pin setuptools there as well.
.venv/.installed: constraints.txt pyproject.toml
	@echo "installing .venv from constraints.txt, which takes about 45 s and prints nothing more"
	test -x .venv/bin/python || python3 -m venv .venv
	PIP_CONSTRAINT=$(CURDIR)/constraints.txt .venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

venv: .venv/.installed

# Sizing and netlists
# JOBS sets the ngspice runs at once of size and check (default: the core count).
size: $(VENV)
	$(PYTHON) -m marginsizer.cli size$(if $(JOBS), --jobs $(JOBS))

check: $(VENV)
	$(PYTHON) -m marginsizer.cli check$(if $(JOBS), --jobs $(JOBS))

netlist: $(VENV)
	$(PYTHON) -m marginsizer.cli netlist --sizes $(SIZES)

# Layout
# The kit's PCell library writes its preprocessed modules under fixed names in the
# temp folder, so layouts drawn at once (the fault builds run side by side) each get
# a temp folder of their own.
build/gds/%.gds: layout/%.py $(SIZES)
	@mkdir -p $(@D)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	    $(KLAYOUT) -zz -r $< -rd sizes=$(SIZES) -rd gds=$@; status=$$?; rm -rf "$$tmp"; exit $$status

layout: $(LAYOUTS)

build: netlist layout

# Checks
extract: build
	signoff extract signoff/polyphase.toml $(CELLS)

test: extract $(VENV)
	$(PYTHON) -m pytest -q -n $(CORES)

signoff: build $(VENV)
	signoff run signoff/polyphase.toml
	signoff run signoff/mixer.toml

# second estimates of the figures that the last make signoff left in build/signoff/
crosscheck: $(VENV)
	$(PYTHON) -m pytest -q -n $(CORES) tests/crosscheck

# one candidate of the search simulated on the full circuit, outside CI
trial: $(VENV)
	$(PYTHON) -m pytest -q tests/trial

mc: build $(VENV)
	signoff sim signoff/polyphase.toml iq --samples $(SAMPLES)

crossings: extract $(VENV)
	$(PYTHON) benches/crossings.py

# Sequencer
# ORFS runs from the project root with its work folder under build/. Yosys's abc
# can hang when TMPDIR is long and TERM is unset, as in CI, so TMPDIR is unset and
# the tools take their own short default.
SEQUENCER_FLOW := build/sequencer/flow
SEQUENCER_RUNS := test=order test=toggle test=reset test=clock test=random\ +seed=1 test=idle
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

sequencer:
	rm -rf $(SEQUENCER_FLOW)
	mkdir -p $(SEQUENCER_FLOW)
	env -u TMPDIR $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/sequencer/config.mk \
	    SEQUENCER_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/$(SEQUENCER_FLOW) NUM_CORES=$(CORES) \
	    > $(SEQUENCER_FLOW)/flow.txt 2>&1 || { tail -40 $(SEQUENCER_FLOW)/flow.txt; exit 1; }
	@sed -n '/^Log /,$$p' $(SEQUENCER_FLOW)/flow.txt

# Icarus reads the kit's own model of sg13g2_lgcp_1. Its complaints about the
# kit's specify blocks go to compile.txt.
sequencer-icarus:
	mkdir -p build/sequencer/icarus
	iverilog -g2012 -s sequencer_tb -o build/sequencer/icarus/bench.vvp tb/sequencer_tb.sv rtl/sequencer.v \
	    $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v \
	    > build/sequencer/icarus/compile.txt 2>&1 || { cat build/sequencer/icarus/compile.txt; exit 1; }
	@for run in $(SEQUENCER_RUNS); do \
	    vvp -n build/sequencer/icarus/bench.vvp +$$run +period_ns=20 > build/sequencer/icarus/run.txt 2>&1; \
	    last=$$(grep -v '\$$finish called' build/sequencer/icarus/run.txt | tail -1); \
	    echo "icarus +$$run: $$last"; \
	    [ "$$last" = "BENCH PASS" ] || { cat build/sequencer/icarus/run.txt; exit 1; }; \
	done

sequencer-signoff:
	signoff run signoff/sequencer.toml

clean:
	rm -rf build
