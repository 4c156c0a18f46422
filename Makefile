# ratio-sar build and checks

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
LOGIC := build/logic
CONFIG := signoff/sar_adc.toml

WAKE_PORTS := clk en gclk rst_n sleep fast
CORE_PORTS := gclk rst_n cmpp cmpn track track_top run cmp_clk dacp dacn data done

# A level in the middle of code 566
LEVEL ?= 0.10645

.PHONY: all logic test pytest signoff convert-typical sleep-no-header step convert-en-late clean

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
	python3 scripts/netlist_spice.py $< $(KIT_SPICE) $@ --ports "$(CORE_PORTS)"

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# The whole sign-off; the verdict is its last line
signoff: logic
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# One conversion at the typical corner
convert-typical: logic
	signoff sim $(CONFIG) convert --corner typical --samples 0 -j 1 --at vin=$(LEVEL)

# Recorded runs outside CI; results go to runs/
sleep-no-header: logic
	sh scripts/experiment.sh tests/experiments/no_header.patch sleep fast | tee runs/sleep_no_header.txt

step: logic
	signoff sim runs/experiments.toml step --corner typical --samples 0 -j 1 | tee runs/step.txt

convert-en-late: logic
	signoff sim runs/experiments.toml convert_en_late --corner typical --samples 0 -j 1 \
	    --at vin=$(LEVEL) | tee runs/convert_en_late.txt

clean:
	rm -rf build
