# LIPCOM build
IVERILOG ?= iverilog
BUILD    := build

.PHONY: rtl
rtl: $(BUILD)/lipcom_trim.vvp

# Icarus image loaded by ngspice d_cosim (simulation = "ivlng")
$(BUILD)/lipcom_trim.vvp: rtl/lipcom_trim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<
