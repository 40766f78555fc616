# DIVIDER, SCHEMATIC AGAINST EXTRACTED
# Every corner in both views with the input frequency sweep, three runs at a time. signoff sim exits 1
# on any unmet row, so each run's status is dropped and the table writer fails on a missing figure.
DIVQ_COMPARE := $(BUILD)/divq_compare
DIVQ_CORNERS := tt ss_hot ff_cold
DIVQ_VIEWS ?= schematic extracted
DIVQ_PYTHON := /usr/bin/python3

.PHONY: divq-compare

divq-compare: measure $(if $(filter extracted,$(DIVQ_VIEWS)),gds)
	@for view in $(DIVQ_VIEWS); do case $$view in schematic | extracted) ;; \
		*) echo "DIVQ_VIEWS takes schematic and extracted, not $$view" >&2; exit 1 ;; esac; done
	rm -rf $(DIVQ_COMPARE)
	mkdir -p $(DIVQ_COMPARE)
	for view in $(DIVQ_VIEWS); do for corner in $(DIVQ_CORNERS); do echo $$view $$corner; done; done \
		| xargs -P 3 -L 1 sh -c 'DIVQ_FMAX=1 signoff sim signoff/samdip_divq.toml divq --corner $$1 \
			$$(test $$0 = schematic && echo --schematic) --out $(DIVQ_COMPARE)/$$0_$$1 \
			> $(DIVQ_COMPARE)/$$0_$$1.log 2>&1 || true'
	$(DIVQ_PYTHON) benches/divq/compare_table.py --out $(DIVQ_COMPARE)/table.md \
		--host "$$(uname -n), $$(grep -m 1 '^model name' /proc/cpuinfo | cut -d : -f 2 | sed 's/^ *//')" \
		$(foreach view,$(DIVQ_VIEWS),$(foreach corner,$(DIVQ_CORNERS),\
			--run $(view) $(corner) $(DIVQ_COMPARE)/$(view)_$(corner)/spec/divq/$(corner)/command.log))
