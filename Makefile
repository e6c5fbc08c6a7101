# Kolvi benches, tests and sign-off

CONFIG := signoff/kolvi.toml
# every drawn leaf's own configuration, held alone to DRC, LVS, extraction and its row
LEAF_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1v80_27c
BENCHES := ota_ac ota_loop startup powerup supply passband range250 range100 sequence sequence100 model \
  agreement logic flow
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell nproc)
# One job a core. Two jobs a core (commits 03c2506 to e1d69fd) started the longest whole-filter runs
# sooner, but a run's CPU grows when the cores are shared (doc/design_notes.md, CI's CPU time), and
# CI's budget is CPU. A run with the logic as events takes about 0.3 GB and one with its
# transistors about 1.1 GB.
SIGNOFF_JOBS ?= $(shell nproc)

LEAVES := $(patsubst layout/%.tcl,%,$(wildcard layout/kolvi_*.tcl))
LAYOUT_GDS := $(patsubst %,build/layout/%.gds,$(LEAVES))
# leaves whose resistor chains the whole-filter rows simulate lumped to their ends (layout/lump_chains.py)
LUMPED_LEAVES := kolvi_clkgen kolvi_prefilter
LUMPED := $(patsubst %,build/lumped/%.spice,$(LUMPED_LEAVES))
FLOW_NETLIST := build/flow/results/sky130hd/kolvi_ctrl/base/6_final.v
EVENTS := build/events/kolvi_ctrl.vvp
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all check test signoff pending layout flow events full-scale response plots datasheet-plots clean

# typical-corner benches and their table, after the drawn OTA and the event view that they run
all: $(LAYOUT_GDS) $(LUMPED) $(EVENTS)
	signoff sim $(CONFIG) $(BENCHES) --corner $(TYPICAL) --samples 0 -j $(JOBS) --out build/typical
	cat build/typical/spec/table.md

check: pending layout flow events signoff test

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# drawn leaves from the kit's generators and cells, each into build/layout/CELL.gds with its
# Magic files in build/layout/CELL
layout:
	mkdir -p build/layout
	for leaf in $(LEAVES); do \
	  echo "drawing $$leaf (log in build/layout/$$leaf.log)"; \
	  rm -f build/layout/$$leaf.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$leaf.tcl < /dev/null > build/layout/$$leaf.log 2>&1 \
	    || { tail -20 build/layout/$$leaf.log; exit 1; }; \
	  test -s build/layout/$$leaf.gds || { tail -20 build/layout/$$leaf.log; echo "error: layout/$$leaf.tcl wrote no GDS" >&2; exit 1; }; \
	done
	# a layout that signoff extract refuses (one that does not match its schematic, as a planted fault
	# draws) leaves no lumped view, so a whole-filter check that needs it fails; its own LVS says why
	for leaf in $(LUMPED_LEAVES); do \
	  rm -f build/lumped/$$leaf.spice; \
	  if signoff extract signoff/$$leaf.toml $$leaf; then \
	    $(PYTHON) layout/lump_chains.py build/extracted/$$leaf.spice build/lumped/$$leaf.spice || exit 1; \
	  else \
	    echo "warning: no lumped view of $$leaf: signoff extract refused its layout" >&2; \
	  fi; \
	done

# Magic's extraction of a leaf (signoff extract, against the leaf's own configuration) with its
# resistor chains' capacitance moved to their ends: the view that the whole-filter rows simulate
build/lumped/%.spice: build/layout/%.gds layout/lump_chains.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/lump_chains.py build/extracted/$*.spice $@

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*.log; echo "error: $< wrote no GDS" >&2; exit 1; }

# kolvi_ctrl through the stock OpenROAD flow into build/flow, read by the flow and logic benches, the
# event view and the test of spice/kolvi_ctrl.spice
flow:
	bash flow/run_flow.sh

$(FLOW_NETLIST): rtl/kolvi_ctrl.sv flow/config.mk flow/constraint.sdc flow/run_flow.sh
	$(MAKE) flow

# event view of kolvi_ctrl for the whole-filter benches: the flow's final netlist on the kit's
# functional cell models, one unit delay a cell
events: $(FLOW_NETLIST)
	mkdir -p build/events
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s kolvi_ctrl_events -o $(EVENTS) \
	  $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v $(FLOW_NETLIST) \
	  spice/kolvi_ctrl_events.sv

$(EVENTS): $(FLOW_NETLIST) spice/kolvi_ctrl_events.sv
	$(MAKE) events

# each drawn leaf alone, then the whole filter on their extracted netlists; every configuration runs
# even when one before it fails
signoff:
	status=0; \
	for config in $(LEAF_CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS) || status=1; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

# full-scale 490 Hz tone at ss 1.62 V 0 C, both integrators' peak swing; too long for CI
full-scale:
	signoff sim $(CONFIG) full_scale --corner ss_1v62_0c -j 1 --out build/full_scale

clean:
	rm -rf build

# transistor points of the datasheet's response plot, the three ranges at tt; too long for CI
response:
	signoff sim $(CONFIG) response_1k response_250 response_100 --corner $(TYPICAL) --samples 0 -j 3 \
	  --out build/response

# datasheet plots from the fitted model at tt and the response records (make response), and the
# OTA layout plot; RUN names the runs in the captions
MODEL_FIT ?= build/signoff/kolvi/spec/model/$(TYPICAL)/model_fit.json
RESPONSE_RECORDS ?= build/response

plots: datasheet-plots
	for leaf in $(LEAVES); do \
	  $(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/$$leaf.gds doc/$${leaf}_layout.png || exit 1; \
	done

datasheet-plots:
	@test -n "$(RUN)" || { echo "error: RUN must name the runs for the captions" >&2; exit 1; }
	$(PYTHON) model/plot_datasheet.py $(MODEL_FIT) --run "$(RUN)" --out doc
	$(PYTHON) model/plot_response.py $(MODEL_FIT) --records $(RESPONSE_RECORDS) --run "$(RUN)" --out doc/response.png

# records kept outside CI: corner crossings and the mismatch spread
CROSSINGS := ss_1v62_0c_rclow ff_1v62_70c ff_1v98_70c_rchigh ss_1v62_70c ff_1v98_0c
CROSSING_BENCHES := startup clkgen ota_ac ota_loop powerup
PASSBAND_CROSSINGS := ss_1v62_0c_rclow ff_1v62_70c
MISMATCH_BENCHES := ota_ac startup passband
SAMPLES ?= 30
RECORD_JOBS ?= 3

.PHONY: crossings mismatch thd-transistors convergence cpu powerup-views

# Each run logs its command, output and exit status, and a failed run does not stop
# the others, so that the summary can record every failure.
crossings: $(LAYOUT_GDS) $(LUMPED) $(EVENTS)
	rm -rf build/crossings
	$(PYTHON) records/summarise.py stamp build/crossings/logs/stamp --command "make crossings"
	for corner in $(CROSSINGS); do \
	  benches="$(CROSSING_BENCHES)"; \
	  case " $(PASSBAND_CROSSINGS) " in *" $$corner "*) benches="$$benches passband" ;; esac; \
	  command="signoff sim records/crossings.toml $$benches --corner $$corner --samples 0 -j $(RECORD_JOBS) --out build/crossings/$$corner"; \
	  { echo "$$ $$command"; $$command 2>&1; echo "exit $$?"; } | tee build/crossings/logs/$$corner.log; \
	done
	$(PYTHON) records/summarise.py crossings records/crossings.toml build/crossings --out doc/crossings.md

mismatch: $(LAYOUT_GDS) $(LUMPED) $(EVENTS)
	rm -rf build/mismatch
	$(PYTHON) records/summarise.py stamp build/mismatch/logs/stamp --command "make mismatch SAMPLES=$(SAMPLES)"
	command="signoff sim records/mismatch.toml $(MISMATCH_BENCHES) --corner $(TYPICAL) --samples $(SAMPLES) -j $(RECORD_JOBS) --out build/mismatch/runs"; \
	{ echo "$$ $$command"; $$command 2>&1; echo "exit $$?"; } | tee build/mismatch/logs/sim.log
	$(PYTHON) records/summarise.py mismatch records/mismatch.toml build/mismatch --out doc/mismatch.md

# whole-filter THD at 1.2 Vpp and 200 Hz on transistors under two time-step settings beside the
# model's, written to doc/thd_transistors.md
THD_CORNERS := tt_1v80_27c ss_1v62_0c ff_1v98_70c
THD_JOBS ?= 3

thd-transistors: $(LAYOUT_GDS) $(LUMPED)
	rm -rf build/thd
	-signoff sim records/thd.toml thd_transistors thd_transistors_tight --corner $(shell echo $(THD_CORNERS) | tr ' ' ',') -j $(THD_JOBS) --out build/thd
	$(PYTHON) model/thd_transistors.py --record build/thd --corners $(THD_CORNERS) --command "make thd-transistors"

# passband, range100, sequence and sequence100 at tt under CI's solver options beside reltol 1e-4,
# written to doc/convergence.md
convergence: $(LAYOUT_GDS) $(LUMPED) $(EVENTS)
	$(PYTHON) records/convergence.py --command "make convergence"

# CPU per ms of circuit of a 0.5 ms run at tt with each view of the logic, one after the other
cpu: $(LAYOUT_GDS) $(LUMPED) $(EVENTS)
	signoff sim records/cpu.toml cpu --corner $(TYPICAL) --samples 0 -j 1 --out build/cpu

# powerup with the logic's transistors beside its event view at tt, ss and ff, written to
# doc/powerup_views.md; run again whenever the logic changes
powerup-views: $(LAYOUT_GDS) $(LUMPED) $(EVENTS)
	$(PYTHON) records/powerup_views.py --command "make powerup-views"
