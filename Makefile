# Polstep: build, test and run the benches
CORNER ?= tt_1v20_27
CONFIG := signoff/polstep.toml
PYTHON ?= python3

.PHONY: all test stage wake staircase bench signoff clean

all: logic

include logic/logic.mk
include tools.mk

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

signoff: logic
	signoff run $(CONFIG)

clean:
	rm -rf build spec
