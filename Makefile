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
	families sweep sweep-compare settings-check benchmark crossings model-codes layout layout-check layout-png clean

all: logic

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

test: pytest layout-check signoff

pytest:
	python3 -m pytest -q tests

# The whole sign-off, one verdict a configuration on its last line
signoff: logic layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/cdac.toml
	signoff run $(CONFIG)

# One conversion at the typical corner
convert-typical: logic layout
	signoff sim $(CONFIG) convert --corner typical --samples 0 -j 1 --at vin=$(LEVEL)

# Recorded runs outside CI; results go to runs/
sleep-no-header: logic layout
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
crossings:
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

# The project's own LU.b and wide-metal spacing checks of the drawn cdac
layout-check: layout
	$(PYTHON_EXE) layout/checks.py build/layout/cdac.gds --top cdac

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/cdac.gds doc/cdac_layout.png

clean:
	rm -rf build
