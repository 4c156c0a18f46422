# ratio-sar build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
LOGIC := build/logic
CONFIG := signoff/sar_adc.toml
PYTHON_EXE ?= python3

WAKE_PORTS := clk en gclk rst_n sleep fast
CORE_PORTS := gclk rst_n cmpp cmpn track track_top run cmp_clk dacp dacn data done

# A level in the middle of code 566
LEVEL ?= 0.10645

# Levels of the settings check and the CPU benchmark
CHECK_LEVELS := -0.73730,0.95020
JOBS ?= 8

.PHONY: all logic test pytest signoff convert-typical sleep-no-header step convert-en-late \
	families sweep sweep-compare settings-check benchmark crossings model-codes layout layout-check layout-png \
	datasheet-plots datasheet-comparator datasheet-wake datasheet-model flow flow-netlists clean

all: logic flow-netlists

logic: $(LOGIC)/sar_wake.sp $(LOGIC)/sar_core.sp

$(LOGIC)/%.json: rtl/%.sv scripts/synth.ys.in
	mkdir -p $(LOGIC)
	sed -e 's#@TOP@#$*#g' -e 's#@LIB@#$(LIBERTY)#g' -e 's#@OUT@#$(LOGIC)/$*#g' \
	    scripts/synth.ys.in > $(LOGIC)/$*.ys
	TMPDIR=/tmp yosys -q -l $(LOGIC)/$*.log -s $(LOGIC)/$*.ys

$(LOGIC)/sar_wake.sp: $(LOGIC)/sar_wake.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(KIT_SPICE) $@ --ports "$(WAKE_PORTS)"

$(LOGIC)/sar_core.sp: $(LOGIC)/sar_core.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(KIT_SPICE) $@ --ports "$(CORE_PORTS)" \
	    --buffer gclk=sg13g2_buf_8 --buffer rst_n=sg13g2_buf_4

# The stock flow on both blocks, and its final netlists as SPICE for the transistor runs.
# write_verilog leaves the physical-only cells (fill, tap, decap) out of 6_final.v.
FLOW := build/flow
PORTS_sar_wake := $(WAKE_PORTS)
PORTS_sar_core := $(CORE_PORTS)
ROUTED := $(FLOW)/sar_wake_routed.sp $(FLOW)/sar_core_routed.sp $(FLOW)/sar_adc_routed.sp

flow: $(FLOW)/flow.txt

flow-netlists: $(ROUTED)

$(FLOW)/flow.txt: $(LOGIC)/sar_wake.json $(LOGIC)/sar_core.json $(wildcard scripts/flow/*) \
		benches/flow.py ratio_sar/flow.py
	mkdir -p $(FLOW)
	python3 benches/flow.py --build > $@.partial
	mv $@.partial $@

$(FLOW)/%_routed.sp: $(FLOW)/flow.txt scripts/netlist_spice.py
	yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $(FLOW)/$*/results/ihp-sg13g2/$*/base/6_final.v; \
	    hierarchy -top $*; write_json $(FLOW)/$*.json"
	python3 scripts/netlist_spice.py $(FLOW)/$*.json $(KIT_SPICE) $@ --ports "$(PORTS_$*)" --name $*_routed

# The top level with the flow's logic in place of the Yosys netlists
$(FLOW)/sar_adc_routed.sp: circuits/sar_adc.sp
	mkdir -p $(FLOW)
	{ echo "* sar_adc with the flow's logic; generated from circuits/sar_adc.sp by the Makefile"; \
	  sed -e 's/^\.subckt sar_adc /.subckt sar_adc_routed /' -e 's/^\.ends sar_adc$$/.ends sar_adc_routed/' \
	      -e 's/ sar_wake$$/ sar_wake_routed/' -e 's/ sar_core$$/ sar_core_routed/' $<; } > $@

test: pytest layout-check signoff

pytest:
	python3 -m pytest -q tests

# The whole sign-off, one verdict a configuration on its last line
signoff: logic layout flow-netlists
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/cdac.toml
	signoff run $(CONFIG)

# One conversion at the typical corner
convert-typical: logic layout
	signoff sim $(CONFIG) convert --corner typical --samples 0 -j 1 --at vin=$(LEVEL)

# Recorded runs outside CI; results go to runs/
sleep-no-header: logic layout flow-netlists
	sh scripts/experiment.sh tests/experiments/no_header.patch sleep fast | tee runs/sleep_no_header.txt

step: logic
	signoff sim runs/experiments.toml step --corner typical --samples 0 -j 1 | tee runs/step.txt

convert-en-late: logic
	signoff sim runs/experiments.toml convert_en_late --corner typical --samples 0 -j 1 \
	    --at vin=$(LEVEL) | tee runs/convert_en_late.txt

# Short runs around each recorded simulator stop, under today's and the chosen setting
SETTINGS ?= today chgtol_mid shunt12
families: logic layout
	bash scripts/families.sh $(JOBS) $(SETTINGS)

# Simulator settings of the convert runs: every candidate at every level and corner
CANDIDATES ?= shunt12 shunt12_tight
sweep: logic layout
	for candidate in $(CANDIDATES); do sh scripts/sweep.sh $$candidate $(JOBS); done

# The chosen setting's codes against the tight reference's, run by run
CHOSEN ?= shunt12
REFERENCE ?= shunt12_tight
sweep-compare:
	bash scripts/compare_codes.sh $(CHOSEN) $(REFERENCE) 2>&1 | tee runs/sweep_compare.txt

# The chosen settings against half their reltol and maximum step, at the slow corner
settings-check: logic layout
	{ signoff sim signoff/sar_adc.toml convert --corner slow --samples 0 -j 2 \
	      --at vin=$(CHECK_LEVELS) --out build/settings/chosen; \
	  signoff sim runs/experiments.toml settings_half_shunt12 --corner slow --samples 0 -j 2 \
	      --at vin=$(CHECK_LEVELS) --out build/settings/half; \
	  grep -H "^conversion" build/settings/*/spec/*/*/command.log; } 2>&1 | tee runs/settings_check.txt

# The model's codes against the recorded sweep, from model runs at the three corners
model-codes: logic layout
	signoff sim $(CONFIG) model --corner typical,slow,fast --samples 0 -j 3 --out build/model_codes
	python3 scripts/model_codes.py runs/sweep_shunt12.txt build/model_codes 2>&1 | \
	    { echo "model_codes against sweep_shunt12, $$(date -u +%Y-%m-%d), $$(git rev-parse --short HEAD)"; cat; } | \
	    tee runs/model_codes.txt

# CPU of one convert run at each corner, one run a core
benchmark: logic layout
	signoff sim signoff/sar_adc.toml convert --corner typical,slow,fast --samples 0 -j 3 \
	    --at vin=$(LEVEL) --out build/benchmark 2>&1 | tee runs/benchmark.txt

# Block benches at the crossings of the corner ranges
CROSSINGS := fast_low_vdd,slow_bcs,fast_wcs
CROSSING_BENCHES := comparator sample_boot cdac_settle cdac_transfer topswitch vcm_wake sleep
crossings: logic layout flow-netlists
	{ echo "crossings, $$(date -u +%Y-%m-%d), $$(git rev-parse --short HEAD)$$(git diff --quiet -- . ':!runs' || echo ' with local changes')"; \
	  for bench in $(CROSSING_BENCHES); do \
	      signoff sim runs/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 3 \
	          --out build/crossings/$$bench || true; \
	  done; } 2>&1 | tee runs/crossings.txt

# The drawn cdac, from the kit's device generators in Magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/cdac.gds

build/layout/cdac.gds: layout/cdac.tcl layout/row_cells.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cdac.tcl cdac.gds \
	    > magic.log 2>&1 < /dev/null
	test -s $@

# The project's own LU.b, wide-metal spacing and common-centroid checks of the drawn cdac
layout-check: layout
	$(PYTHON_EXE) layout/checks.py build/layout/cdac.gds --top cdac --centroid

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/cdac.gds doc/cdac_layout.png --width 1000 --height 780

# Datasheet curves in doc/, each drawn from the run just made (make -j 2 runs them side by side).
# A convert or model run still draws its curve when one of its rows is unmet or unmeasured, and
# the plot script fails on a run that did not go through.
DATASHEET := build/datasheet
SIM_UNMET_OK = signoff sim $(1); status=$$?; \
	if [ $$status -eq 1 ]; then echo "datasheet-plots: a row is unmet or unmeasured (see above)"; \
	elif [ $$status -ne 0 ]; then exit $$status; fi
datasheet-plots: datasheet-comparator datasheet-wake datasheet-model

datasheet-comparator:
	signoff sim runs/datasheet.toml comparator_overdrive --corner slow --samples 0 -j 1 \
	    --out $(DATASHEET)/comparator
	python3 scripts/datasheet_plots.py comparator $(DATASHEET)/comparator doc/comparator_delay.png

datasheet-wake: logic layout
	$(call SIM_UNMET_OK,$(CONFIG) convert --corner typical --samples 0 -j 1 --at vin=$(LEVEL) \
	    --out $(DATASHEET)/wake)
	python3 scripts/datasheet_plots.py wake $(DATASHEET)/wake doc/wake_sequence.png

datasheet-model: logic layout
	$(call SIM_UNMET_OK,$(CONFIG) model --corner typical --samples 0 -j 1 --out $(DATASHEET)/model)
	python3 scripts/datasheet_plots.py model $(DATASHEET)/model doc/model

clean:
	rm -rf build
