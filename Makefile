# ============================================================================
# Makefile  build, simulate and test pirogue-rect
# ============================================================================

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CONFIG   := signoff/pirogue_rect.toml

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists sim test plots clean

all: netlists

# ---------------------------------------------------------------------------
# Leaf netlists from the schematics
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, and parallel
# starts need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------

sim: netlists
	signoff sim $(CONFIG) rect --corner tt

test: netlists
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
