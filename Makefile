# LIPCOM build, typical-corner run and sign-off
IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test check
all: rtl
	signoff sim signoff/lipcom.toml whole --corner tt

rtl: $(BUILD)/lipcom_trim.vvp

# Icarus image loaded by ngspice d_cosim (simulation = "ivlng")
$(BUILD)/lipcom_trim.vvp: rtl/lipcom_trim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

# Every configuration is run even after one fails; the pending list is printed last.
check:
	rm -rf $(BUILD)
	$(MAKE) rtl test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status
