# samdip_ctrl through the stock OpenROAD flow, alone, with the bench's figures
$(if $(BUILD),,$(error BUILD must be set before flow/flow.mk is included))

FLOW_RUN := $(BUILD)/flow

.PHONY: flow

flow:
	SIGNOFF_DIR=$(FLOW_RUN) bash benches/flow.sh
