GMID_DIR := $(BUILD)/gmid
GMID_CORNERS ?= tt

# Tables are build output and are never committed
gmid:
	bash tools/gmid/sweep.sh $(GMID_DIR) $(GMID_CORNERS)
