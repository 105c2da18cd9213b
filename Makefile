# cavity-tracker build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK
CORNER ?= typ
BUILD ?= build
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XHOME := $(abspath $(BUILD))/xschem_home

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN_CELLS := opamp trim_dac
BUILT_CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(BUILT_CELLS:%=$(BUILD)/netlist/%.spice)
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: model sweep-eff crossings all netlist logic logic-bench flow tb-typ corners blocks block sim cal test clean opamp-layout opamp-pex

all: netlist logic

logic: $(BUILD)/cal_sar.vvp

$(BUILD)/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

netlist: $(NETLISTS)

# Netlist one leaf
# xschem needs its own HOME folder and in-memory undo, or parallel runs lose netlists.
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XHOME)/.xschem
	@rm -rf $(BUILD)/netlist/tmp_$*; mkdir -p $(BUILD)/netlist/tmp_$*
	@echo "netlisting $<"
	@HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(BUILD))/netlist/tmp_$* $< > $@.log 2>&1 \
	  || { echo "netlist of $* failed, see $@.log"; exit 1; }
	@grep -q '^\.subckt $* ' $(BUILD)/netlist/tmp_$*/$*.spice || { echo "netlist of $* failed, see $@.log"; exit 1; }
	@mv $(BUILD)/netlist/tmp_$*/$*.spice $@; rm -rf $(BUILD)/netlist/tmp_$*

# Run every block bench at one corner
blocks: netlist
	@for bench in $(BLOCK_BENCHES); do $(MAKE) --no-print-directory sim BENCH=$$bench || exit 1; done

# Run one bench at one corner, SEED=N for a mismatch sample
block: sim
sim: logic
	@$(MAKE) -k --no-print-directory netlist >/dev/null 2>&1 || echo "warning: some cells failed to netlist"
	@run=$(BUILD)/runs/$(BENCH)_$(CORNER)$(if $(SEED),_seed$(SEED)); rm -rf $$run; mkdir -p $$run; \
	sed -e 's|@PDK_ROOT@|$(PDK_ROOT)|' -e 's|@MISMATCH@|$(if $(SEED),_mismatch)|' \
	  -e 's|@SEED@|$(if $(SEED),$(SEED),1)|' benches/corners/$(CORNER).spice > $$run/corner.spice; \
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $$run/; \
	for f in $(BUILD)/netlist/*.spice; do \
	  cell=$$(basename $$f .spice); extracted=build/merged/$$cell.spice; \
	  if [ -f benches/$(BENCH).sp ] && [ $$extracted -nt cells/$$cell.sch ] && [ $$extracted -nt scripts/opamp_layout.tcl ]; then \
	    echo "extracted $$cell" >&2; cat $$extracted; \
	  else cat $$f; fi; echo; \
	done > $$run/cells.spice; \
	deck=$$(ls benches/$(BENCH).sp benches/blocks/$(BENCH).sp 2>/dev/null | head -1); \
	{ head -1 $$deck; echo ".include corner.spice"; echo ".include cells.spice"; \
	  tail -n +2 $$deck | sed -e 's|\$$ROOT/build/cal_sar.vvp|$(abspath $(BUILD))/cal_sar.vvp|' -e 's|\$$ROOT|$(CURDIR)|g'; } > $$run/deck.sp; \
	echo "running $(BENCH) at $(CORNER) in $$run"; \
	cd $$run && ngspice -b deck.sp > run.log 2>&1; status=$$?; \
	grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+' run.log; exit $$status

# Every block bench, the loop, noise, stop, envelope and offset benches at the sign-off corners and the crossings
# The offset bench also runs 8 mismatch samples at each of them.
# JOBS=8 runs eight benches at a time; the envelope runs take about six minutes each.
CROSSINGS := typ slow fast slow_hot fast_hot_low fast_cold slow_bcs fast_wcs
CROSSING_BENCHES := $(BLOCK_BENCHES) loop noise stop envelope offset
CROSSING_SAMPLED := offset
CROSSING_SEEDS := 1 2 3 4 5 6 7 8
JOBS ?= 1
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),crossing.$(corner).$(bench))) \
  $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_SAMPLED),$(foreach seed,$(CROSSING_SEEDS),crossing.$(corner).$(bench).$(seed))))

crossings: netlist logic
	@$(MAKE) --no-print-directory -k -j$(JOBS) $(CROSSING_RUNS); \
	tclsh scripts/crossings.tcl $(BUILD)/runs doc/crossings.md "$(CROSSINGS)" "$(CROSSING_BENCHES)" \
	  "$(CROSSING_SAMPLED)" "$(CROSSING_SEEDS)"

# One crossing run, crossing.CORNER.BENCH or crossing.CORNER.BENCH.SEED
crossing.%:
	@$(MAKE) --no-print-directory sim CORNER=$(word 2,$(subst ., ,$@)) BENCH=$(word 3,$(subst ., ,$@)) \
	  $(if $(word 4,$(subst ., ,$@)),SEED=$(word 4,$(subst ., ,$@))) > /dev/null 2>&1 \
	  || echo "$(word 3,$(subst ., ,$@)) at $(word 2,$(subst ., ,$@))$(if $(word 4,$(subst ., ,$@)), seed $(word 4,$(subst ., ,$@))) failed"

# Envelope bench at typical
# The cells' source is taken from the sim recipe's own "extracted CELL" lines, so that both always agree.
tb-typ: all
	@echo "tb-typ runs the envelope bench at typ for about five minutes, its log is $(BUILD)/runs/envelope_typ/run.log"
	@tclsh scripts/tb_typ.tcl "$(DRAWN_CELLS)" $(MAKE) --no-print-directory sim BENCH=envelope CORNER=typ

# Envelope bench at one corner with a mismatch sample
corners: all
	@$(MAKE) --no-print-directory sim BENCH=envelope CORNER=$(CORNER) SEED=$(or $(SEED),1)

# Offset bench over mismatch samples, two at a time, recorded in doc/offset_stats.md
OFFSET_SEEDS ?= $(shell seq 1 30)
.PHONY: offset-stats
offset-stats: netlist logic
	@[ -n "$(RUN)" ] || { echo 'name the run, for example make offset-stats RUN="a run of the working tree of 2026-12-21 on the 8-core machine"'; exit 1; }
	@$(MAKE) --no-print-directory -j2 $(OFFSET_SEEDS:%=offset-seed.%)
	tclsh scripts/offset_stats.tcl $(BUILD)/runs $(CORNER) "$(OFFSET_SEEDS)" doc/offset_stats.md "$(RUN)"

offset-seed.%:
	@$(MAKE) --no-print-directory sim BENCH=offset CORNER=$(CORNER) SEED=$* > /dev/null 2>&1 \
	  && echo "offset at $(CORNER), seed $* done" || echo "offset at $(CORNER), seed $* failed"

# Calibration logic through the OpenROAD flow
flow:
	tclsh scripts/flow.tcl

# Draw the op-amp and trim DAC in Magic
opamp-layout: netlist
	@mkdir -p $(BUILD)/layout
	LAYOUT_NETLIST=$(BUILD)/netlist LAYOUT_OUT=$(BUILD)/layout \
	  magic -dnull -noconsole -rcfile $(MAGICRC) scripts/opamp_layout.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@for cell in $(DRAWN_CELLS); do \
	  [ -f $(BUILD)/layout/$$cell.gds ] || { echo "no layout of $$cell, see $(BUILD)/layout/magic.log"; exit 1; }; \
	done

# Check the drawn cells against their schematics and extract them, capacitance only
# The fingers of each extracted transistor are merged, for a tenfold faster simulation.
# signoff reads the layout from build/layout under the folder it runs in, so another BUILD runs it
# in a folder of its own that links that BUILD's layout there.
PEX_ROOT := $(abspath $(BUILD))/pex_root
opamp-pex: opamp-layout
ifeq ($(abspath $(BUILD)),$(CURDIR)/build)
	signoff extract signoff/opamp_core.toml $(DRAWN_CELLS)
else
	@rm -rf $(PEX_ROOT); mkdir -p $(PEX_ROOT)/signoff $(PEX_ROOT)/build
	@ln -s $(CURDIR)/signoff/opamp_core.toml $(PEX_ROOT)/signoff/
	@ln -s $(abspath $(BUILD))/layout $(PEX_ROOT)/build/layout
	cd $(PEX_ROOT) && signoff extract signoff/opamp_core.toml -D netlist=$(abspath $(BUILD))/netlist \
	  --to $(abspath $(BUILD))/extracted --out $(abspath $(BUILD))/signoff/opamp_core $(DRAWN_CELLS)
endif
	@mkdir -p $(BUILD)/merged
	@for cell in $(DRAWN_CELLS); do \
	  tclsh scripts/merge_fingers.tcl $(BUILD)/extracted/$$cell.spice $(BUILD)/netlist/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; \
	done

# Project tests, then sign-off of every configuration
test: all flow opamp-pex
	tclsh tests/run.tcl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)

# Calibration in Icarus, then inside the whole circuit at one corner
cal: logic-bench
	@$(MAKE) --no-print-directory sim BENCH=offset CORNER=$(CORNER)

# Calibration logic testbench in Icarus
logic-bench: $(BUILD)/cal_sar_tb.vvp
	vvp -n $< | grep -v '\$$finish'

$(BUILD)/cal_sar_tb.vvp: rtl/cal_sar.sv benches/logic/cal_sar_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Fit the averaged model from block runs at one corner, into $(BUILD)/model/CORNER
model: netlist logic
	tclsh scripts/model.tcl fit $(CORNER) $(BUILD)

# Sweep the model over load and output level at three corners, with transistor checks at typ
sweep-eff: netlist logic
	tclsh scripts/sweep_eff.tcl $(BUILD)

# Sweep the op-amp's tracking currents, the switch width and the hysteresis band on the model at three corners
.PHONY: sweep-design
sweep-design: netlist logic
	tclsh scripts/sweep_design.tcl $(BUILD)

# Datasheet plots and rows
# make plots reads the runs of the same BUILD: make tb-typ for the envelope, make sweep-eff for the
# efficiency and make opamp-layout for the drawn core. It runs the output impedance bench itself.
MATPLOTLIB_VERSION := 3.10.3
VENV := $(BUILD)/venv
ALL_PLOTS := efficiency envelope zout layout
PLOT_NAMES := $(or $(PLOTS),$(ALL_PLOTS))

.PHONY: plots datasheet

# Install matplotlib in the build's own venv
# HOME may be empty in CI, so pip keeps no cache and matplotlib keeps its own config folder.
$(VENV)/matplotlib-$(MATPLOTLIB_VERSION):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q matplotlib==$(MATPLOTLIB_VERSION)
	@touch $@

# Write the datasheet plots into doc/plots, PLOTS="envelope zout" for a few
plots: $(VENV)/matplotlib-$(MATPLOTLIB_VERSION)
	@mkdir -p $(BUILD)/plots
ifneq ($(filter zout,$(PLOT_NAMES)),)
	@$(MAKE) --no-print-directory sim BENCH=opamp_zout CORNER=typ
endif
ifneq ($(filter layout,$(PLOT_NAMES)),)
	@for cell in $(DRAWN_CELLS); do \
	  [ -f build/layout/$$cell.gds ] || { echo "build/layout/$$cell.gds is missing; make opamp-layout writes it"; exit 1; }; \
	done
	klayout -zz -r scripts/layout_picture.py -rd out=$(BUILD)/plots/layout_picture.png > $(BUILD)/plots/layout_picture.log 2>&1 \
	  || { cat $(BUILD)/plots/layout_picture.log; exit 1; }
endif
	MPLCONFIGDIR=$(abspath $(BUILD))/mplconfig $(VENV)/bin/python scripts/plots.py \
	  --build $(BUILD) --out doc/plots $(PLOT_NAMES)

# Write the specification rows of a sign-off run into the datasheet
datasheet:
	@[ -n "$(RUN)" ] || { echo 'name the sign-off run, for example make datasheet RUN="clean-clone .ci/run of commit abc1234"'; exit 1; }
	tclsh scripts/datasheet_table.tcl "$(RUN)"
	tclsh scripts/datasheet_sweep.tcl
