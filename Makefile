# Polstep: build, test and run the benches
CORNER ?= tt_1v20_27
CONFIG := signoff/polstep.toml
PYTHON ?= python3

.PHONY: all test stage wake staircase bench crossings signoff layout clean

all: logic

include logic/logic.mk
include tools.mk
include model.mk

test: logic
	$(PYTHON) -m pytest tests -q
	$(MAKE) logic-test

# one bench at one corner
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

stage:
	signoff sim $(CONFIG) stage --corner $(CORNER)

# the staircase deck with four levels: starts in power-down and releases pd PD_LEAD
# before a rising clk edge (negative: after it)
PD_LEAD ?= 2n
wake: logic
	signoff sim $(CONFIG) staircase --corner $(CORNER) --at levels=4 --at pd_lead=$(PD_LEAD)

staircase: logic
	signoff sim $(CONFIG) staircase --corner $(CORNER)

# each block's shortest bench at the crossings that the sign-off corners leave out
CROSSINGS := ss_1v26_m40,ff_1v14_85,tt_1v20_27_wcs,tt_1v20_27_bcs,ss_1v14_85_bcs,ff_1v26_85_wcs
CROSSING_BENCHES := comparator headroom startup phases loop stage logic_cells

crossings: logic
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings

# drawn cells of the first MDAC stage, into build/layout
layout:
	$(PYTHON) layout/draw.py build/layout

signoff: logic
	signoff run $(CONFIG)

clean:
	rm -rf build spec
