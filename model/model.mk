# Verilog-A model of hw_rx and its records

PYTHON ?= python3
SIGNOFF ?= signoff
OPENVAF ?= openvaf
MODEL_BUILD := build/model
MODEL_OSDI := $(MODEL_BUILD)/hw_rx_model.osdi
MODEL_CONFIG := signoff/homingwake.toml
MODEL_SENS_RUN := build/signoff/homingwake.sim.model_sens/spec/model_sens/tt

.PHONY: model model-sens model-records

model: $(MODEL_OSDI)

# Compile the model for OSDI
# OpenVAF targets the host CPU by default, so it is told to build generic code.
$(MODEL_OSDI): model/hw_rx_model.va
	@mkdir -p $(MODEL_BUILD)
	$(OPENVAF) --target_cpu generic model/hw_rx_model.va -o $@

# Compare the model's burst sensitivity with the transistors at tt
model-sens: model layout
	$(SIGNOFF) sim $(MODEL_CONFIG) model_sens --corner tt -j 1

# Record frames on the model against amplitude, carrier and bit rate
# The parameters come from the model_sens run at tt, whose rows may fail without stopping the records.
model-records: model layout cosim
	-$(SIGNOFF) sim $(MODEL_CONFIG) model_sens --corner tt -j 1
	$(PYTHON) model/records.py --model $(MODEL_SENS_RUN)/hw_rx_model.spice --out model/records
