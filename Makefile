# LIPCOM build, typical-corner run and sign-off
IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build
JOBS     ?= 2
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CROSSINGS := ss_hot_high:1.32 ff_cold_high:1.32 ss_passives_low:1.08 ff_passives_high:1.08

.PHONY: all rtl test check layout rules crossings crosstalk8 flow flow8 logic8 model datasheet sigma whole8
all: rtl layout
	signoff sim signoff/lipcom.toml whole --corner tt

rtl: $(BUILD)/lipcom_trim.vvp $(BUILD)/lipcom8_trim.vvp

# Icarus images loaded by ngspice d_cosim (simulation = "ivlng")
$(BUILD)/lipcom_trim.vvp: rtl/lipcom_trim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

$(BUILD)/lipcom8_trim.vvp: rtl/lipcom8_trim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# Array search around eight real-number models, results in build/logic8
logic8:
	SIGNOFF_DIR=$(BUILD)/logic8 $(PYTHON) scripts/logic8_bench.py

# Model parameters of the typical corner where the model looks by default, and the model
# compiled beside the search
model: layout
	signoff sim signoff/lipcom.toml model --corner tt -j $(JOBS) --out $(BUILD)/sim_model
	mkdir -p $(BUILD)/model
	cp $(BUILD)/sim_model/spec/model/tt/lipcom_model.txt $(BUILD)/model/lipcom_model.txt
	$(IVERILOG) -g2012 -Wall -o $(BUILD)/model/lipcom_model.vvp rtl/lipcom_model.sv rtl/lipcom_trim.sv

# Leaf layouts from the kit's device generators, one Magic script a leaf. Magic leaves
# out EXTBlock, so a second step adds it.
LEAVES := $(patsubst layout/%.tcl,%,$(filter layout/lipcom_%.tcl,$(wildcard layout/*.tcl)))

layout:
	mkdir -p $(BUILD)/layout
	for leaf in $(LEAVES); do \
	  rm -f $(BUILD)/layout/$$leaf.gds; \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$leaf.tcl </dev/null >$(BUILD)/layout/$$leaf.log 2>&1; \
	  test -s $(BUILD)/layout/$$leaf.gds || { tail -20 $(BUILD)/layout/$$leaf.log; exit 1; }; \
	  $(KLAYOUT_PYTHON) layout/add_extblock.py $(BUILD)/layout/$$leaf.gds || exit 1; \
	done

# Own measurement of LU.b and the wide-metal spacing on every drawn leaf
rules: layout
	for leaf in $(LEAVES); do $(KLAYOUT_PYTHON) scripts/layout_rules.py $(BUILD)/layout/$$leaf.gds || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

# Trim search through the stock OpenROAD flow, from scratch into build/flow
flow:
	NUM_CORES=$(JOBS) sh flow/run.sh

# Array search through the same flow into build/flow_lipcom8
flow8:
	NUM_CORES=$(JOBS) sh flow/run.sh lipcom8

# Every configuration is run even after one fails; the pending list is printed last.
check:
	rm -rf $(BUILD)
	$(MAKE) rtl layout rules test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Datasheet plots from the last sign-off run of signoff/lipcom.toml (matplotlib) and the leaf pictures
RUN ?= $(BUILD)/signoff/lipcom
datasheet: layout
	$(PYTHON) scripts/datasheet.py $(RUN) doc
	for leaf in $(LEAVES); do $(KLAYOUT_PYTHON) layout/render.py $(BUILD)/layout/$$leaf.gds doc/$${leaf}_layout.png || exit 1; done

# Each block's shortest bench and the headroom bench at the crossings of the ranges, without
# mismatch, then the step over mismatch at the two crossings that signoff/lipcom_crossings.toml
# leaves out; outside CI, results in build/crossings/
MISMATCH_CROSSINGS := ss_passives_low:1.08 ff_passives_high:1.08
crossings: rtl layout
	mkdir -p $(BUILD)/crossings
	for crossing in $(CROSSINGS); do \
	  signoff sim crossings/lipcom.toml delay hysteresis startup step headroom --corner $${crossing%:*} \
	    --at vdd=$${crossing#*:} --samples 0 -j $(JOBS) --out $(BUILD)/crossings/$${crossing%:*} | tee $(BUILD)/crossings/$${crossing%:*}.txt; \
	done
	for crossing in $(MISMATCH_CROSSINGS); do \
	  signoff sim crossings/lipcom.toml step --corner $${crossing%:*} --at vdd=$${crossing#*:} -j $(JOBS) \
	    --out $(BUILD)/crossings/$${crossing%:*}_mismatch | tee $(BUILD)/crossings/$${crossing%:*}_mismatch.txt; \
	done

# Array crosstalk with a single aggressor at every corner and both thresholds, outside CI;
# results in build/crosstalk8/
CROSSTALK_CORNERS := tt slow_cold fast_hot
crosstalk8: layout
	mkdir -p $(BUILD)/crosstalk8
	for corner in $(CROSSTALK_CORNERS); do \
	  signoff sim signoff/lipcom8.toml crosstalk --corner $$corner --at aggressors=1 -j $(JOBS) \
	    --out $(BUILD)/crosstalk8/$$corner >$(BUILD)/crosstalk8/$$corner.txt; status=$$?; \
	  cat $(BUILD)/crosstalk8/$$corner.txt; [ $$status = 0 ] || exit 1; \
	done

# Untrimmed offset at tt over mismatch samples, extracted and schematic, outside CI.
# SIGMA_SEED names another draw of samples.
SIGMA_SAMPLES ?= 100
SIGMA_SEED ?= 1
SIGMA_OUT := $(BUILD)/sigma/seed$(SIGMA_SEED)
sigma: rtl layout
	for view in extracted schematic; do \
	  signoff sim records/lipcom.toml offset --corner tt --samples $(SIGMA_SAMPLES) --seed $(SIGMA_SEED) -j $(JOBS) \
	    $$( [ $$view = schematic ] && echo --schematic ) --out $(SIGMA_OUT)/$$view || exit 1; \
	done
	$(PYTHON) scripts/sigma.py $(SIGMA_SAMPLES) extracted=$(SIGMA_OUT)/extracted schematic=$(SIGMA_OUT)/schematic \
	  >$(SIGMA_OUT)/sigma.txt
	cat $(SIGMA_OUT)/sigma.txt

# The whole array with the array search in the loop at tt, two mismatch samples with the leaves
# extracted, outside CI, one thread a sample (the one run so far did not finish in 2.5 hours)
WHOLE8_SEED ?= 1
whole8: rtl layout
	mkdir -p $(BUILD)
	signoff sim records/lipcom8.toml whole8 --corner tt --samples 2 --seed $(WHOLE8_SEED) -j 2 \
	  --out $(BUILD)/whole8 | tee $(BUILD)/whole8.txt
