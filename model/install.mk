# INSTALL
# One archive holds the model and the Verilated logic, so a testbench links a single
# library. PREFIX is taken from the command line alone, so a PREFIX left in the
# environment cannot send the files out of the tree.
ifneq ($(origin PREFIX),command line)
PREFIX := $(BUILD)/install
endif
DESTDIR ?=
INSTALL_ROOT = $(DESTDIR)$(abspath $(PREFIX))
INSTALL_ARCHIVE := $(BUILD)/obj/install/libsamdip_model.a
INSTALL_HEADERS := model/model.hpp model/logic.hpp model/synthesizer.hpp
INSTALL_VERSION = $(shell git describe --always --dirty 2>/dev/null || echo unknown)

.PHONY: install test-library

$(INSTALL_ARCHIVE): $(MODEL_LIBRARY) $(CTRL_LIB)
	@mkdir -p $(dir $@)
	rm -f $@
	printf 'create %s\naddlib %s\naddlib %s\nsave\nend\n' $@ $(MODEL_LIBRARY) $(CTRL_LIB) | $(AR) -M
	$(AR) s $@

install: $(INSTALL_ARCHIVE) model/samdip-model.pc.in
	install -d $(INSTALL_ROOT)/lib/pkgconfig $(INSTALL_ROOT)/include/samdip
	install -m 644 $(INSTALL_ARCHIVE) $(INSTALL_ROOT)/lib/
	install -m 644 $(INSTALL_HEADERS) $(INSTALL_ROOT)/include/samdip/
	sed -e 's|@PREFIX@|$(abspath $(PREFIX))|' -e 's|@VERSION@|$(INSTALL_VERSION)|' model/samdip-model.pc.in \
		> $(INSTALL_ROOT)/lib/pkgconfig/samdip-model.pc
	@echo "installed in $(INSTALL_ROOT)"

# The example start-up, built from an install under build/ by pkg-config alone, against
# samdip-model startup on the same file, and a staged install under DESTDIR
LIBRARY_RUN := $(BUILD)/library

test-library: $(MODEL_CLI)
	rm -rf $(LIBRARY_RUN)
	$(MAKE) --no-print-directory install PREFIX=$(abspath $(LIBRARY_RUN))/prefix
	$(MAKE) --no-print-directory install PREFIX=/opt/samdip DESTDIR=$(abspath $(LIBRARY_RUN))/stage
	bash examples/test_startup.sh $(LIBRARY_RUN) $(MODEL_CLI) tests/cases/model/tt.params
