# ----------------------------------------------------------------------------
# Makefile : Cacmar netlists, logic, benches and checks
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/cacmar.toml
CONFIGS  := $(CONFIG) signoff/input_stage.toml signoff/dac_array.toml
BUILD    := build
CORNERS  := tt_1v80_27 ss_1v62_m20 ff_1v98_85

SCH      := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCH))
VVP      := $(BUILD)/rtl/search.vvp
OSDI     := $(BUILD)/model/cacmar.osdi
REDUCED   = $(patsubst $(BUILD)/layout/%.gds,$(BUILD)/reduced/%.spice,$(CORE_GDS))
CORE_GDS := $(BUILD)/layout/dac_array.gds $(BUILD)/layout/input_stage.gds

PYTHON_EXE ?= python3

SENSOR   ?= 20k
CORNER   ?= tt_1v80_27

.PHONY: all build netlists cosim typ cal crossed results test unit signoff pending \
        core antenna antenna-fault model model-noise model-linearity model-sensors logic reset \
        flow datasheet clean

all: build

build: netlists cosim $(OSDI) $(CORE_GDS) $(REDUCED)

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

# The undo setting keeps parallel xschem runs from colliding on ~/.xschem.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

# ----------------------------------------------------------------------------
# Search logic for d_cosim
# ----------------------------------------------------------------------------
cosim: $(VVP)

$(VVP): rtl/search.sv rtl/search_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# ----------------------------------------------------------------------------
# Search logic: bench, reset test and stock flow
# ----------------------------------------------------------------------------
RESET_VVP := $(BUILD)/rtl/search_reset.vvp

# The logic bench runs the reset test itself and prints unknown_outputs.
logic: cosim $(OSDI) flow
	signoff sim $(CONFIG) logic --corner tt_1v80_27

$(RESET_VVP): rtl/search.sv benches/search_reset.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

reset: $(RESET_VVP)
	vvp -n $< | tee $(BUILD)/rtl/search_reset.log
	@grep -qx 'reset test complete' $(BUILD)/rtl/search_reset.log
	@grep -qx 'unknown_outputs = 0' $(BUILD)/rtl/search_reset.log

# flow/ is a folder, so the target is phony
flow:
	@mkdir -p $(BUILD)/flow
	SIGNOFF_DIR=$(abspath $(BUILD)/flow) tclsh flow/flow.tcl

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------
$(OSDI): model/cacmar.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------------
$(BUILD)/layout/%.gds: layout/core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	CORE_CELLS=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	@test -s $@ || { echo "core.tcl wrote no $@"; exit 1; }

# The channel's transients simulate the core with parallel devices merged and
# capacitors under 1 fF dropped, from signoff's own extraction.
$(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice
	signoff extract signoff/$*.toml $*

$(BUILD)/reduced/%.spice: $(BUILD)/extracted/%.spice scripts/netlist_reduce.tcl
	@mkdir -p $(@D)
	tclsh scripts/netlist_reduce.tcl $< $@

# Draws both core cells, checks them (antennas, DRC, LVS) and extracts them,
# then plots them.
core: $(CORE_GDS) netlists antenna
	signoff run signoff/dac_array.toml --only drc,lvs,pex
	signoff run signoff/input_stage.toml --only drc,lvs,pex
	$(PYTHON_EXE) scripts/layout_plot.py $(BUILD)/layout/dac_array.gds doc/plots/dac_array.png
	$(PYTHON_EXE) scripts/layout_plot.py $(BUILD)/layout/input_stage.gds doc/plots/input_stage.png

# Magic's antenna check of each core cell. A report is kept only when the
# cell is clean, so a failed check runs again next time.
ANTENNA_REPORTS := $(patsubst $(BUILD)/layout/%.gds,$(BUILD)/antenna/%.txt,$(CORE_GDS))

antenna: $(ANTENNA_REPORTS)

$(BUILD)/antenna/%.txt: $(BUILD)/layout/%.gds scripts/antenna_check.tcl
	@mkdir -p $(@D)
	tclsh scripts/antenna_check.tcl $< $* $(BUILD)/antenna/$* | tee $@.part
	@mv $@.part $@

# The planted antenna fault goes onto a copy of the tree in a temporary
# folder. The target passes only when the check there reports violations,
# all of them on the line whose diode the patch removes.
ANTENNA_FAULT     := tests/faults/dac_array_antenna_diode.patch
ANTENNA_FAULT_NET := code0

antenna-fault:
	@work=$$(mktemp -d /tmp/antenna-fault.XXXXXX) && trap 'rm -rf "$$work"' EXIT && \
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C "$$work" && \
	cd "$$work" && patch -p1 --batch --quiet < $(ANTENNA_FAULT) && \
	$(MAKE) --no-print-directory build/layout/dac_array.gds > draw.log 2>&1 || \
	  { tail -5 draw.log; echo "antenna-fault: the patched array was not drawn"; exit 1; }; \
	status=0; \
	tclsh scripts/antenna_check.tcl build/layout/dac_array.gds dac_array build/antenna/dac_array \
	  > report.txt 2>&1 || status=$$?; \
	cat report.txt; \
	found=$$(grep -c ' pass .* net ' report.txt); \
	others=$$(grep ' pass .* net ' report.txt | grep -vc ' net $(ANTENNA_FAULT_NET) '); \
	if [ $$status -ne 1 ] || [ $$found -eq 0 ] || [ $$others -ne 0 ]; then \
	  echo "antenna-fault: not caught (exit $$status, $$found violations, $$others off $(ANTENNA_FAULT_NET))"; \
	  exit 1; \
	fi; \
	echo "antenna-fault: caught, $$found violations on $(ANTENNA_FAULT_NET)"

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
typ: build
	signoff sim $(CONFIG) channel --corner tt_1v80_27 --at rsensor=20e3 \
	  | tee $(BUILD)/typ.log
	tclsh scripts/channel_report.tcl $(BUILD)/signoff/cacmar.sim.channel/spec/channel \
	  doc/plots/channel_typ.png

# The arguments are checked before the build, which takes minutes.
cal:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "cal: unknown corner '$(CORNER)'; corners are $(CORNERS)"; exit 2;; esac
	@tclsh scripts/sensor_value.tcl $(SENSOR) >/dev/null || exit 2
	$(MAKE) build
	signoff sim $(CONFIG) calibration --corner $(CORNER) \
	  --at rsensor=$$(tclsh scripts/sensor_value.tcl $(SENSOR))

# Each block's shortest bench and the calibration bench at the crossed
# corners, outside CI. The logs are recorded in the note on crossed corners.
CROSSED_CORNERS := ff_1v62_85 ss_1v98_m20 ss_rclow_1v62_m20 ff_rchigh_1v98_85
CROSSED_BENCHES := startup dac dac_noise noise stability second_stage comparator calibration
CROSSED_LOGS    := $(foreach bench,$(CROSSED_BENCHES),\
                     $(foreach corner,$(CROSSED_CORNERS),$(BUILD)/crossed/$(bench).$(corner).log))

CROSSED_AT_calibration := --at rsensor=10e3,20e3,40e3

crossed: $(CROSSED_LOGS)
	@grep -h -E '^row' $^

$(BUILD)/crossed/%.log: | build
	@mkdir -p $(@D)
	signoff sim benches/crossed.toml $(firstword $(subst ., ,$*)) --samples 0 \
	  $(CROSSED_AT_$(firstword $(subst ., ,$*))) \
	  --corner $(lastword $(subst ., ,$*)) --out $(BUILD)/crossed/$* > $@ 2>&1

# The result table of the README, from the last signoff run.
RUN_NAME ?= signoff run of $(shell date +%Y-%m-%d)
results:
	tclsh scripts/results_table.tcl -runs $(BUILD)/signoff/cacmar/spec \
	  $(BUILD)/signoff/cacmar/spec/values.csv \
	  "signoff/cacmar.limits.toml signoff/cacmar.toml" "$(RUN_NAME)" README.md

# ----------------------------------------------------------------------------
# Continuous integration
# ----------------------------------------------------------------------------
test: unit build antenna antenna-fault signoff

unit:
	tclsh tests/run_all.tcl

# Every configuration runs, and the target fails if any of them failed.
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Model parameters and records
# ----------------------------------------------------------------------------
# The model bench simulates the blocks at one corner, writes the model card
# and compares the model's gain at 10 kHz with the transistor channel's.
MODEL_CARDS := $(foreach corner,$(CORNERS),$(BUILD)/model/$(corner)/cacmar_model.sp)
MODEL_RUN   ?= make $@ of commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown), $(shell date +%Y-%m-%d), model parameters from the model bench at each corner

model: $(BUILD)/model/$(CORNER)/cacmar_model.sp
	@cat $(BUILD)/model/bench.$(CORNER)/spec/model/$(CORNER)/command.log
	@grep '^row' $(BUILD)/model/$(CORNER)/model.log

$(BUILD)/model/%/cacmar_model.sp: | build
	@mkdir -p $(@D)
	signoff sim $(CONFIG) model --corner $* --out $(BUILD)/model/bench.$* \
	  > $(@D)/model.log
	cp $(BUILD)/model/bench.$*/spec/model/$*/cacmar_model.sp $@

model-noise model-linearity model-sensors: model-%: $(MODEL_CARDS)
	tclsh scripts/model_records.tcl $* $(abspath $(BUILD)/model) "$(MODEL_RUN)"

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# Runs and records already in the build folder are used as they are. A run
# whose rows fail still leaves its figures, which the datasheet shows as not met.
SIGNOFF_VALUES := $(foreach config,cacmar input_stage dac_array,$(BUILD)/signoff/$(config)/spec/values.csv)
MODEL_RECORDS  := $(foreach record,band_noise linearity sensors,$(BUILD)/model/$(record).csv)

$(BUILD)/signoff/%/spec/values.csv: | build
	signoff run signoff/$*.toml || test -s $@

$(BUILD)/model/band_noise.csv: ; $(MAKE) model-noise
$(BUILD)/model/linearity.csv: ; $(MAKE) model-linearity
$(BUILD)/model/sensors.csv: ; $(MAKE) model-sensors

datasheet: $(SIGNOFF_VALUES) $(CROSSED_LOGS) $(MODEL_RECORDS)
	tclsh scripts/datasheet.tcl -commit $(shell git rev-parse --short HEAD) \
	  -crossed-benches "$(CROSSED_BENCHES)" -crossed-corners "$(CROSSED_CORNERS)" \
	  doc/datasheet.md

clean:
	rm -rf $(BUILD)
