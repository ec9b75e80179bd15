# ---------------------------------------------------------------------------
# Makefile: builds every view of PATIQ
# ---------------------------------------------------------------------------
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl "set top_is_subckt 1; set undo_type memory"

export PDK ?= ihp-sg13g2

.PHONY: all help netlists layout flow plots datasheet setup test loop fits crossings times clean

all: netlists layout flow plots

help:
	@echo "make setup      install the Python packages that the model, benches and tests import"
	@echo "make netlists   netlist every xschem cell into build/netlist (needed before any signoff sim)"
	@echo "make layout     draw cml_div2 in Magic and write build/gds/cml_div2.gds for sign-off"
	@echo "make flow       patiq_ctrl through the stock OpenROAD flow into build/flow (before the bench flow)"
	@echo "make plots      draw doc/plots/layout_cml_div2.png from that GDS; with RUN=folder of a signoff run"
	@echo "                (and RUN_NAME=\"CI run of commit ...\") also doc/plots/noise_typical.png"
	@echo "make datasheet  RUN=folder of a signoff run of signoff/patiq.toml and RUN_NAME=\"CI run of commit ...\":"
	@echo "                the row tables of doc/datasheet.rst, section 6 (DIVIDER=folder adds cml_div2's run)"
	@echo "make test       setup, netlists and the unit tests (the command CI calls)"
	@echo "make loop       closed loop on transistors at typical, its plot, and the rows that miss"
	@echo "make fits       model bench at the three corners, writing model/fits and the model plots"
	@echo "make crossings  each block's short bench at the four corner crossings, table in doc/blocks.rst"
	@echo "make times      RUN=folder of a signoff run: wall and CPU minutes of every bench and corner"
	@echo "make clean      remove build/"

# Python packages that the model, benches and tests import
setup: build/.setup

build/.setup: pyproject.toml Makefile
	@mkdir -p $(@D)
	python3 -m pip install -q numpy scipy matplotlib pytest cocotb
	@touch $@

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) "$$HOME/.xschem"
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

netlist/%: build/netlist/%.spice ;

# ---------------------------------------------------------------------------
# Layout of cml_div2
# ---------------------------------------------------------------------------
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/gds/cml_div2.gds build/extracted/cml_div2.lumped.spice

# Magic writes rppd without EXTBlock, so the signed-off GDS is the one with it added
build/gds/cml_div2.gds: layout/cml_div2.tcl layout/extblock.py
	@mkdir -p $(@D)
	$(MAGIC) layout/cml_div2.tcl > build/gds/cml_div2.magic.log 2>&1 || { tail -20 build/gds/cml_div2.magic.log; exit 1; }
	@test -s build/gds/cml_div2_magic.gds || { echo "no GDS from Magic"; tail -20 build/gds/cml_div2.magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/gds/cml_div2_magic.gds $@

# The models configuration simulates Magic's extraction with the fingers of each device
# grouped: the same waveform from 13 MOSFET instances in place of 79.
build/extracted/cml_div2.spice: build/gds/cml_div2.gds build/netlist/cml_div2.spice signoff/cml_div2.toml
	signoff extract signoff/cml_div2.toml cml_div2

build/extracted/cml_div2.lumped.spice: build/extracted/cml_div2.spice layout/lumped.py
	python3 layout/lumped.py $< $@

# ---------------------------------------------------------------------------
# Stock OpenROAD flow of patiq_ctrl
# ---------------------------------------------------------------------------
FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/patiq_ctrl/base
FLOW_INPUTS  := rtl/patiq_ctrl.sv $(wildcard flow/*)

flow: $(FLOW_RESULTS)/6_final.odb

# ORFS does not follow a change of its settings, so every run starts from an empty
# folder. A failed run leaves no final ODB behind.
$(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/1_2_yosys.v &: $(FLOW_INPUTS)
	@test -d "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set to the flow's folder"; exit 1; }
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@start=$$(date +%s); \
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) \
	  FLOW_VARIANT=base finish > $(FLOW_WORK)/flow.log 2>&1 || \
	  { tail -30 $(FLOW_WORK)/flow.log; rm -f $(FLOW_RESULTS)/6_final.odb; exit 1; }; \
	echo "flow: done in $$(( $$(date +%s) - start )) s, log in $(FLOW_WORK)/flow.log"

plots: doc/plots/layout_cml_div2.png

doc/plots/layout_cml_div2.png: build/gds/cml_div2.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# Phase noise by source at typical, from the model and vco_pn benches of a finished run
RUN      ?=
RUN_NAME ?= $(notdir $(abspath $(RUN)))

ifneq ($(RUN),)
plots: doc/plots/noise_typical.png

doc/plots/noise_typical.png: $(RUN)/spec/model/typical/fit.json $(RUN)/spec/vco_pn/typical/command.log \
                             bench/patiq_bench/plots.py model/patiq/noise.py
	PYTHONPATH=model:bench python3 -m patiq_bench.plots noise $(RUN) $@ "$(RUN_NAME)"
endif

# Row tables of the datasheet, section 6, from a finished signoff run. signoff/cml_div2.toml
# leaves its own run beside it in CI, and its row joins the tables when that run is there.
DIVIDER ?= $(patsubst %/report.json,%,$(wildcard $(RUN)/../cml_div2/report.json))

datasheet:
	@test -n "$(RUN)" || { echo "datasheet: give RUN=folder of a signoff run and RUN_NAME=\"CI run of commit ...\""; exit 1; }
	PYTHONPATH=model:bench python3 -m patiq_bench.datasheet $(RUN) --run "$(RUN_NAME)" $(if $(DIVIDER),--divider $(DIVIDER))

test: setup netlists
	python3 -m pytest -q tests

# Closed loop at typical in its full form, the whole transistor deck settling a 100 ps error
# (CI runs the bench's two-run form), then its lock-transient plot and the rows that miss. signoff
# runs in the background, where the shell makes it ignore Ctrl-C, so the trap sends it SIGTERM.
# signoff then stops the bench's process group and its ngspice runs.
LOOP_RUN := build/signoff/patiq.sim.loop
LOOP_LOG := $(LOOP_RUN)/spec/loop/typical/command.log

loop: setup netlists layout flow
	@rm -rf $(LOOP_RUN) build/loop.log
	@echo "loop: measuring the corner, then the lock and in-phase runs on transistors on two cores (about 50 minutes of CPU)"
	@trap 'kill -TERM $$job 2>/dev/null; wait $$job; echo "loop: stopped"; exit 130' INT TERM HUP; \
	LOOP_FORM=full signoff sim signoff/patiq.toml loop --corner typical > build/loop.log 2>&1 & job=$$!; \
	tail -F -s 5 --pid=$$job $(LOOP_LOG) 2>/dev/null; wait $$job; \
	trap - INT TERM HUP; \
	grep -v '^\*' build/loop.log; \
	plotted=0; \
	PYTHONPATH=model:bench python3 -m patiq_bench.plots lock $(LOOP_RUN) doc/plots/lock_typical.png && \
	  echo "loop: plot in doc/plots/lock_typical.png" || plotted=1; \
	PYTHONPATH=model:bench python3 -m patiq_bench.verdict build/loop.log && exit $$plotted

# model bench at each corner; its fits feed the logic's bench. A missed row does not
# stop the copy, but a run that wrote no fit does, since every run empties its folder.
fits: setup netlists layout
	@mkdir -p model/fits
	for corner in typical slow fast; do \
	  signoff sim signoff/patiq.toml model --corner $$corner; \
	  cp build/signoff/patiq.sim.model/spec/model/$$corner/fit.json model/fits/$$corner.json || exit 1; \
	  cp build/signoff/patiq.sim.model/spec/model/$$corner/command.log build/model_$$corner.log || exit 1; \
	  PYTHONPATH=model:bench python3 -m patiq_bench.plots model build/signoff/patiq.sim.model/spec/model/$$corner \
	    doc/plots/model_$$corner.png || exit 1; \
	done

# each block's short bench at the four corner crossings of crossings/crossings.toml, one
# simulation at a time, then the generated table in doc/blocks.rst. Never part of CI.
# BENCHES="cp pfd" reruns some benches and keeps the others' last runs.
crossings: setup netlists layout
	PYTHONPATH=model:bench python3 -m patiq_bench.crossings run $(foreach bench,$(BENCHES),--bench $(bench))
	PYTHONPATH=model:bench python3 -m patiq_bench.crossings table

# wall and CPU minutes of every bench and corner of a finished signoff run
times:
	@test -n "$(RUN)" || { echo "times: give RUN=folder of a signoff run, for example build/signoff/patiq"; exit 1; }
	@PYTHONPATH=model:bench python3 -m patiq_bench.times $(RUN)

clean:
	rm -rf build
