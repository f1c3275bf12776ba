# ============================================================================
# Makefile  build, simulate and test pirogue-rect
# ============================================================================

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CONFIG   := signoff/pirogue_rect.toml

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
COSIM    := build/cosim/rect_cal_cosim.vvp
LOGIC_TB := build/logic/rect_cal_tb.vvp

.PHONY: all netlists sim test logic-sim logic-synth plots clean

all: netlists

# ---------------------------------------------------------------------------
# Leaf netlists from the schematics
# ---------------------------------------------------------------------------

netlists: $(NETLISTS) $(COSIM)

# xschem exits 1 with no netlist where HOME has no .xschem, and parallel
# starts need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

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

# Synthesis with no latch
logic-synth:
	yosys -q -p "read_slang rtl/rect_cal.sv; synth -top rect_cal; check -assert; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH*"

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------

sim: netlists
	signoff sim $(CONFIG) rect --corner tt

test: netlists logic-synth logic-sim
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Datasheet plots, from the tables of the last signoff run
# ---------------------------------------------------------------------------

RECT_TT := build/signoff/pirogue_rect/spec/rect/tt_vpk_3.0/rect.txt

plots:
	$(PYTHON) -m pirogue_meas.plot $(RECT_TT) doc/rect_tt.png \
	  --title "rect bench, tt, 3.0 V peak, schematic, codes 4 and 1"

clean:
	rm -rf build
