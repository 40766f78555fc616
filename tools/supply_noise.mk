# SUPPLY NOISE
# The datasheet's supply noise figures in doc/supply_noise.md, from the vco bench at tt and
# ss_hot, the committed parameter files of those corners, and ss_hot again on a regulated
# supply 0.2 V below its own. make -j2 supply-noise runs two benches side by side and then
# the table. make supply-noise-table SUPPLY_COMMIT=C writes the table again from the runs
# already in SUPPLY_RUN, made at commit C. signoff sim exits 1 on any unmet row of the
# bench, so its status is left to the generator, which fails on a missing figure.
SUPPLY_RUN := $(BUILD)/supply_noise
SUPPLY_CORNERS := tt ss_hot
SUPPLY_REGULATED_V := 1.51
SUPPLY_COMMIT ?=

.PHONY: supply-noise supply-noise-table supply-run-regulated $(SUPPLY_CORNERS:%=supply-run-%)

$(SUPPLY_CORNERS:%=supply-run-%): supply-run-%: all
	rm -rf $(SUPPLY_RUN)/$*
	@mkdir -p $(SUPPLY_RUN)
	signoff sim signoff/samdip.toml vco --corner $* --out $(SUPPLY_RUN)/$* > $(SUPPLY_RUN)/$*.log 2>&1 || true

supply-run-regulated: all
	rm -rf $(SUPPLY_RUN)/regulated
	@mkdir -p $(SUPPLY_RUN)
	signoff sim signoff/samdip.toml vco --corner ss_hot --at vdd=$(SUPPLY_REGULATED_V) --out $(SUPPLY_RUN)/regulated \
		> $(SUPPLY_RUN)/regulated.log 2>&1 || true

supply-noise: $(SUPPLY_CORNERS:%=supply-run-%) supply-run-regulated
	@commit=$$(git rev-parse --short HEAD) || exit 1; \
	git diff --quiet HEAD -- . ':!doc/supply_noise.md' || commit="$$commit with uncommitted changes"; \
	$(MAKE) --no-print-directory supply-noise-table SUPPLY_COMMIT="$$commit"

supply-noise-table: $(MODEL_CLI)
	@test -n "$(SUPPLY_COMMIT)" || { echo "supply-noise-table: set SUPPLY_COMMIT to the commit of the runs in $(SUPPLY_RUN)" >&2; exit 1; }
	$(PLOT_PYTHON) tools/supply_noise.py --commit "$(SUPPLY_COMMIT)" --model $(MODEL_CLI) --limits signoff/samdip.limits.toml \
		--work $(SUPPLY_RUN) --regulated $(SUPPLY_RUN)/regulated/spec/vco/ss_hot_vdd_$(SUPPLY_REGULATED_V) $(SUPPLY_REGULATED_V) \
		$(foreach corner,$(SUPPLY_CORNERS),$(corner) $(SUPPLY_RUN)/$(corner)/spec/vco/$(corner) tests/cases/model/$(corner).params) \
		> $(SUPPLY_RUN)/supply_noise.md
	mv $(SUPPLY_RUN)/supply_noise.md doc/supply_noise.md
	@echo "doc/supply_noise.md"

# The generator's test runs the model
test-benches: $(MODEL_CLI)
