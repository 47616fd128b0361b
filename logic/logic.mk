# Correction logic: Icarus image, synthesis, SPICE netlist and tests
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/polstep_dec.sv
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
RESET_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(LOGIC_BUILD))

# Icarus parses the kit's specify blocks and warns once for every ifnone edge path, so
# those lines are dropped from its log; every other message is shown.
ICARUS_NOISE := sorry: ifnone with an edge-sensitive path is not supported
IVERILOG = iverilog -g2012

# $(call icarus,TOP,OUTPUT,SOURCES)
define icarus
@mkdir -p $(dir $(2))
@$(IVERILOG) -s $(1) -o $(2) $(3) $(STDCELL_VERILOG) > $(2).log 2>&1 \
	|| { grep -v '$(ICARUS_NOISE)' $(2).log >&2; rm -f $(2); exit 1; }
@grep -v '$(ICARUS_NOISE)' $(2).log >&2 || true
endef

# $(call run_bench,IMAGE,SUMMARY[,PLUSARGS]): fails on a non-zero exit, on any error or
# failure line, and when the summary line the bench ends with is missing
define run_bench
@cd $(dir $(1)) && vvp -n $(notdir $(1)) $(3) > $(notdir $(1:.vvp=.out)) 2>&1; status=$$?; \
	cat $(notdir $(1:.vvp=.out)); \
	if [ $$status -ne 0 ] \
		|| grep -Eq '^(ERROR|FATAL|FAIL|VVP error)' $(notdir $(1:.vvp=.out)) \
		|| ! grep -Eq '^$(2)$$' $(notdir $(1:.vvp=.out)); then \
		echo "$(notdir $(1:.vvp=)): failed" >&2; exit 1; \
	fi
endef

.PHONY: logic logic-test logic-reset logic-bench

FLOW_BUILD := build/flow
FLOW_NETLIST := $(FLOW_BUILD)/results/ihp-sg13g2/polstep_dec/base/6_final.v

logic: $(LOGIC_BUILD)/polstep_dec.vvp $(LOGIC_BUILD)/polstep_dec.v $(LOGIC_BUILD)/polstep_dec.sp \
	$(LOGIC_BUILD)/polstep_dec_routed.sp

# image for d_cosim
$(LOGIC_BUILD)/polstep_dec.vvp: $(LOGIC_RTL) logic/polstep_dec_cosim.sv
	$(call icarus,polstep_dec_cosim,$@,$^)

# synthesis
$(LOGIC_BUILD)/polstep_dec.v: $(LOGIC_RTL) logic/synth.tcl
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl

# standard-cell subcircuit
$(LOGIC_BUILD)/polstep_dec.sp: $(LOGIC_BUILD)/polstep_dec.v logic/netlist_spice.py
	python3 logic/netlist_spice.py --cells $(STDCELL_SPICE) --switched polstep_dec_datapath $< $@

# routed netlist from the stock flow, in the synthesis netlist's port order
$(LOGIC_BUILD)/polstep_dec_routed.v: $(LOGIC_RTL) logic/flow.sh logic/flow/config.mk logic/flow/polstep_dec.sdc \
		logic/flow/pre_cts.tcl
	logic/flow.sh $(FLOW_BUILD)
	@mkdir -p $(LOGIC_BUILD)
	cp $(FLOW_NETLIST) $@

$(LOGIC_BUILD)/polstep_dec_routed.sp: $(LOGIC_BUILD)/polstep_dec_routed.v $(LOGIC_BUILD)/polstep_dec.v logic/netlist_spice.py
	python3 logic/netlist_spice.py --cells $(STDCELL_SPICE) --switched polstep_dec_datapath \
		--ports-like $(LOGIC_BUILD)/polstep_dec.v $< $@

# testbenches
$(LOGIC_BUILD)/tests/reset_tb.vvp: $(LOGIC_RTL) tests/logic/reset_tb.sv
	$(call icarus,reset_tb,$@,$^)

$(LOGIC_BUILD)/tests/dec_tb.vvp: $(LOGIC_RTL) tests/logic/dec_tb.sv
	$(call icarus,dec_tb,$@,$^)

$(LOGIC_BUILD)/tests/model_dec_tb.vvp: rtl/model/polstep_model.sv $(LOGIC_RTL) tests/logic/model_dec_tb.sv
	$(call icarus,model_dec_tb,$@,$^)

# nominal model parameters, under which the model is ideal
$(LOGIC_BUILD)/tests/nominal.txt: polstep/model.py
	@mkdir -p $(dir $@)
	$(PYTHON) -c "from polstep.model import NOMINAL, write_params; write_params(NOMINAL, '$@')"

logic-test: $(LOGIC_BUILD)/tests/reset_tb.vvp $(LOGIC_BUILD)/tests/dec_tb.vvp \
		$(LOGIC_BUILD)/tests/model_dec_tb.vvp $(LOGIC_BUILD)/tests/nominal.txt
	$(call run_bench,$(LOGIC_BUILD)/tests/reset_tb.vvp,reset_unknown = 0)
	$(call run_bench,$(LOGIC_BUILD)/tests/dec_tb.vvp,failures = 0)
	$(call run_bench,$(LOGIC_BUILD)/tests/model_dec_tb.vvp,failures = 0,+params=nominal.txt +noise=0)

# figures for signoff: one line from each bench, and a non-zero exit only when a
# simulation did not run to its end
logic-bench: logic-reset
	$(call icarus,model_dec_tb,$(RESET_DIR)/model_dec_tb.vvp,rtl/model/polstep_model.sv $(LOGIC_RTL) tests/logic/model_dec_tb.sv)
	@$(PYTHON) -c "from polstep.model import NOMINAL, write_params; write_params(NOMINAL, '$(RESET_DIR)/nominal.txt')"
	@cd $(RESET_DIR) && vvp -n model_dec_tb.vvp +params=nominal.txt +noise=0 > model_dec_tb.out 2>&1; \
	if grep -Eq '^(ERROR|FATAL|VVP error)' model_dec_tb.out || ! grep -Eq '^failures = [0-9]+$$' model_dec_tb.out; then \
		cat model_dec_tb.out >&2; echo "model_dec_tb did not run to its end" >&2; exit 1; \
	fi; \
	grep -E '^failures = [0-9]+$$' model_dec_tb.out

# reset figure: one line, and a non-zero exit only when the simulation did not run
logic-reset:
	$(call icarus,reset_tb,$(RESET_DIR)/reset_tb.vvp,$(LOGIC_RTL) tests/logic/reset_tb.sv)
	@cd $(RESET_DIR) && vvp -n reset_tb.vvp > reset_tb.out 2>&1; \
	if grep -Eq '^(ERROR|VVP error)' reset_tb.out || ! grep -Eq '^reset_unknown = [0-9]+$$' reset_tb.out; then \
		cat reset_tb.out >&2; echo "reset_tb did not run to its end" >&2; exit 1; \
	fi; \
	grep -E '^reset_unknown = [0-9]+$$' reset_tb.out
