# LAYOUT
# The drawn divider. gdstk lives in build/venv, which tools/venv.sh makes and .ci/run calls.
LAYOUT_PYTHON := $(BUILD)/venv/bin/python
LAYOUT_READY := $(LAYOUT_PYTHON) -c "import gdstk" 2>/dev/null \
	|| { echo "the layout needs gdstk in $(BUILD)/venv: run bash tools/venv.sh once" >&2; exit 1; }
DIVQ_GDS := $(BUILD)/gds/samdip_divq.gds

.PHONY: gds layout-plot

gds: $(DIVQ_GDS)

$(DIVQ_GDS): layout/samdip_divq.py
	@$(LAYOUT_READY)
	@mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/samdip_divq.py $@

layout-plot: $(DIVQ_GDS)
	@mkdir -p $(BUILD)/layout
	$(LAYOUT_PYTHON) layout/plot_samdip_divq.py $(DIVQ_GDS) $(BUILD)/layout/samdip_divq.png
	@echo "layout plot: $(BUILD)/layout/samdip_divq.png"
