# ============================================================================
# Makefile  build, simulate and test pirogue-rect
# ============================================================================

XSCHEMRC ?= xschem/xschemrc
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP      ?= $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PYTHON   ?= python3
CONFIG   := signoff/pirogue_rect.toml

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
COSIM    := build/cosim/rect_cal_cosim.vvp
MODEL    := build/model/pirogue_rect.osdi
LOGIC_TB := build/logic/rect_cal_tb.vvp
RESET_TB := build/logic/rect_cal_reset_tb.vvp

.PHONY: all netlists model layout extracted picture sim test logic-sim logic-reset logic-synth logic-flow \
        plots crossings rect-crossings rect-seeds pce-codes clean

all: netlists layout extracted

# ---------------------------------------------------------------------------
# Leaf netlists from the schematics
# ---------------------------------------------------------------------------

netlists: $(NETLISTS) $(COSIM) $(MODEL)

build/xschem/half_core.spice: $(wildcard xschem/*.sym)

# xschem exits 1 with no netlist where HOME has no .xschem, and parallel
# starts need the undo buffer in memory. A leaf's port order comes from its
# own symbol where one exists, so the symbols are prerequisites too.
.SECONDEXPANSION:
build/xschem/%.spice: xschem/%.sch $$(wildcard xschem/$$*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# ---------------------------------------------------------------------------
# Switch-delay model, compiled for ngspice
# ---------------------------------------------------------------------------

model: $(MODEL)

$(MODEL): model/pirogue_rect.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ---------------------------------------------------------------------------
# Drawn half core
# ---------------------------------------------------------------------------

layout: build/layout/half_core.gds

build/layout/half_core.gds: layout/half_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/half_core.log 2>&1
	@grep "^half_core:" build/layout/half_core.log
	@test -s $@

# Magic's extraction with each device's fingers merged into one device
extracted: build/extracted/half_core_merged.spice build/probes/rect_supply.spice

build/extracted/half_core_merged.spice: build/layout/half_core.gds layout/merge_fingers.py $(NETLISTS)
	signoff extract signoff/half_core.toml half_core
	$(PYTHON) layout/merge_fingers.py build/extracted/half_core.spice $@ \
	  $(addprefix build/xschem/,$(addsuffix .spice,comparator offset_ladder_on offset_ladder_off gate_driver power_nmos))

# Device currents of the control supply that the rect bench saves
build/probes/rect_supply.spice: build/extracted/half_core_merged.spice spice/pirogue_rect.spice spice/rect_half.spice \
                                pirogue_meas/supply.py $(NETLISTS)
	$(PYTHON) -m pirogue_meas.supply spice/pirogue_rect.spice spice/rect_half.spice \
	  $(filter-out build/xschem/half_core.spice,$(NETLISTS)) $< --out $@

# Datasheet picture, committed with this rule
picture: doc/half_core_layout.png

doc/half_core_layout.png: build/layout/half_core.gds layout/half_core_png.py
	klayout -zz -rd gds=$< -rd png=$@ -rd lyp=$(LYP) -r layout/half_core_png.py

# ---------------------------------------------------------------------------
# Calibration logic
# ---------------------------------------------------------------------------

# Image that d_cosim loads in the rect and wake benches
$(COSIM): rtl/rect_cal.sv benches/rect_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(LOGIC_TB): rtl/rect_cal.sv tests/logic/rect_cal_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic-sim: $(LOGIC_TB)
	vvp -n $(LOGIC_TB)

$(RESET_TB): rtl/rect_cal.sv tests/logic/rect_cal_reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Prints unknown_outputs for the reset row
logic-reset: $(RESET_TB)
	vvp -n $(RESET_TB)

# Stock OpenROAD flow on sky130hd, slow and fast views, in build/flow/orfs
logic-flow:
	bash flow/run_flow.sh

# Synthesis with no latch
logic-synth:
	yosys -q -p "read_slang rtl/rect_cal.sv; synth -top rect_cal; check -assert; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH*"

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------

# One calibrated rect run at tt and 3.0 V peak. signoff judges only a
# stretch row here, and the figures come from the run's own table.
SIM_RUN := build/sim/spec/rect/tt_vpk_3.0

sim: netlists layout extracted
	signoff sim benches/typical.toml rect --corner tt --out build/sim
	$(PYTHON) -m pirogue_meas.rect $(SIM_RUN)/rect.txt --vpk 3.0 --thresholds $(SIM_RUN)/thresholds.txt

test: netlists layout extracted logic-synth logic-sim
	$(PYTHON) -m pytest -q tests
	signoff run signoff/half_core.toml
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ---------------------------------------------------------------------------

CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := ss_cold_3v6 ff_hot_2v8 ss_passive_low_2v8 ss_passive_low_3v6 \
                    ff_passive_high_2v8 ff_passive_high_3v6
CROSSING_BENCHES := comparator sequencer gate_driver sampling bias level_up power_stage

# Each bench runs alone, so its folder under build/signoff holds every corner's
# table once the loop has passed it; failures are kept in the log, not fatal.
crossings: netlists
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    echo "== $$bench $$corner"; \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 || echo "signoff sim exited $$?"; \
	  done; \
	done 2>&1 | tee build/crossings/crossings.log

# ---------------------------------------------------------------------------
# Calibrated rect runs outside CI, failures kept in the log and the table
# ---------------------------------------------------------------------------

# Every parameter that a row of the rect bench sets is fixed here, so each
# corner or sample gives exactly one calibrated run at its own input peak.
RECT_CALIBRATED       := --at cal=1 --at code_on=4 --at code_off=3 --at code_on_b=-1 --at code_off_b=-1 --at busy=-1 --at tstop=7.0u --at rload=1000
RECT_CROSSING_CORNERS := $(CROSSING_CORNERS) ss_hot_passive_low_3v6
RECT_SEED_CORNERS     := ss_hot ss_cold ff_hot
RECT_SEED_SAMPLES     := 10
RECT_SEED             := 2
RECT_JOBS             := 2

rect-crossings: netlists layout extracted
	@mkdir -p build/rect_crossings
	@for corner in $(RECT_CROSSING_CORNERS); do \
	  vpk=$$(echo $$corner | sed 's/.*_\([0-9]\)v\([0-9]\)$$/\1.\2/'); \
	  echo "== rect $$corner $$vpk V"; \
	  signoff sim $(CROSSINGS) rect --corner $$corner --samples 0 --at vpk=$$vpk $(RECT_CALIBRATED) \
	    --out build/rect_crossings/$$corner -j 1 || echo "signoff sim exited $$?"; \
	done 2>&1 | tee build/rect_crossings/rect_crossings.log
	$(PYTHON) -m pirogue_meas.sweep_table $(addprefix build/rect_crossings/,$(RECT_CROSSING_CORNERS)) \
	  --out doc/rect_crossings.rst --command "make rect-crossings" \
	  --title "Calibrated rect runs at the crossings of the ranges"

rect-seeds: netlists layout extracted
	@mkdir -p build/rect_seeds
	@for corner in $(RECT_SEED_CORNERS); do \
	  echo "== rect $$corner, $(RECT_SEED_SAMPLES) samples, seed $(RECT_SEED)"; \
	  signoff sim $(CONFIG) rect --corner $$corner --samples $(RECT_SEED_SAMPLES) --seed $(RECT_SEED) \
	    --at vpk=3.0 $(RECT_CALIBRATED) --out build/rect_seeds/$$corner -j $(RECT_JOBS) || echo "signoff sim exited $$?"; \
	done 2>&1 | tee build/rect_seeds/rect_seeds.log
	$(PYTHON) -m pirogue_meas.sweep_table $(addprefix build/rect_seeds/,$(RECT_SEED_CORNERS)) \
	  --out doc/rect_seeds.rst --command "make rect-seeds" \
	  --title "Calibrated rect runs over further mismatch seeds"

# PCE against each half's codes around the searched codes at tt, ss_hot and
# ff_hot, one calibrated run and sixteen fixed-code runs a corner
pce-codes: netlists layout extracted
	@mkdir -p build/pce_codes
	$(PYTHON) -m pirogue_meas.code_pce --out doc/pce_codes.rst 2>&1 | tee build/pce_codes/pce_codes.log

# ---------------------------------------------------------------------------
# Datasheet plots and results, from the tables of the last signoff run
# ---------------------------------------------------------------------------

RECT_TT := build/signoff/pirogue_rect/spec/rect/tt_vpk_3.0/rect.txt

plots:
	$(PYTHON) -m pirogue_meas.plot $(RECT_TT) doc/rect_tt.png \
	  --title "rect bench, tt, 3.0 V peak, extracted half, after calibration"
	$(PYTHON) -m pirogue_meas.datasheet build/signoff/pirogue_rect

clean:
	rm -rf build
