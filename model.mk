# Real-number model: Icarus image and runs
MODEL_BUILD := build/model
MODEL_SOURCES := rtl/model/polstep_model.sv rtl/model/model_tb.sv $(LOGIC_RTL)
SAMPLES ?= 0

.PHONY: model-image model model-nominal

logic: model-image

model-image: $(MODEL_BUILD)/model_tb.vvp

$(MODEL_BUILD)/model_tb.vvp: $(MODEL_SOURCES)
	$(call icarus,model_tb,$@,$^)

# the model bench at one corner, with SAMPLES mismatch samples
model: logic
	signoff sim $(CONFIG) model --corner $(CORNER) --samples $(SAMPLES)

model-nominal: model-image
	$(PYTHON) -c "from polstep.model import NOMINAL, write_params; write_params(NOMINAL, '$(MODEL_BUILD)/nominal.txt')"
	$(PYTHON) -m polstep.model $(MODEL_BUILD)/nominal.txt
