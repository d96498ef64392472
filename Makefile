# LIPCOM build, typical-corner run and sign-off
IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build
JOBS     ?= 2
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSINGS := ss_hot_high:1.32 ff_cold_high:1.32 ss_passives_low:1.08 ff_passives_high:1.08

.PHONY: all rtl test check crossings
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

# Each block's shortest bench at the crossings of the ranges, outside CI; results in build/crossings/
crossings: rtl
	mkdir -p $(BUILD)/crossings
	for crossing in $(CROSSINGS); do \
	  signoff sim crossings/lipcom.toml delay hysteresis startup step --corner $${crossing%:*} \
	    --at vdd=$${crossing#*:} -j $(JOBS) --out $(BUILD)/crossings/$${crossing%:*} | tee $(BUILD)/crossings/$${crossing%:*}.txt; \
	done
