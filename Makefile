.SECONDEXPANSION:
CORNER ?= tt
CONFIG := signoff/watrail.toml
BENCHES := alias1g ground1g model model_divider alias100m ground100m release trackbw trackbw_project groundbw groundbw_project holdstep holdnoise wakeup powerdown power pedestal supplyorder bufloop biasstart driver seqbench seqreset seqflow
CROSSINGS := ss_hot_low_supply,ff_hot_low_supply_low_rail,ff_hot_low_supply_high_rail,ff_cold_high_supply,ss_cold_high_supply,ss_passives_low,ff_passives_high
CROSSING_BENCHES := trackbw trackbw_project groundbw groundbw_project holdstep wakeup driver bufloop biasstart pedestal powerdown
PYTHON ?= python3
PYTHON_EXE ?= python3
LAYOUTS := watrail_sampler watrail_buffer watrail_bias watrail_decap watrail_divider watrail_gdivider watrail_clkdrv
LEAVES := watrail_divider watrail_gdivider watrail_clkdrv watrail_sampler watrail_buffer watrail_bias watrail_decap
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl layout pictures test test-meas test-rtl signoff crossings model-sweep model-droop model-plots datasheet-plots ci clean $(BENCHES)

all: rtl layout

rtl: build/rtl/watrail_seq.vvp

build/rtl/watrail_seq.vvp: rtl/watrail_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/watrail_seq_test.vvp: rtl/watrail_seq.sv tests/rtl/watrail_seq_test.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# each drawn block in its own folder, as .mag cells and one GDS, and the project's
# extraction of it, which the sign-off simulates
layout: $(foreach cell,$(LAYOUTS),build/layout/$(cell)/$(cell).gds build/layout/$(cell)/$(cell).extracted.spice)

build/layout/%.gds: layout/$$(notdir $$*).tcl
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) $(CURDIR)/$< < /dev/null > magic.log 2>&1
	test -s $@ || { cat $(dir $@)magic.log; exit 1; }

# the macro from the drawn leaves, with its LEF, and its schematic for LVS: every leaf and
# the top level without the wire estimates, which the macro's extraction replaces
layout: build/layout/watrail/watrail.gds build/netlist/watrail.spice

build/layout/watrail/watrail.gds: $(foreach cell,$(LAYOUTS),build/layout/$(cell)/$(cell).gds)

build/netlist/watrail.spice: netlist/watrail.spice $(foreach cell,$(LEAVES),netlist/$(cell).spice)
	mkdir -p $(dir $@)
	{ cat $(foreach cell,$(LEAVES),netlist/$(cell).spice); grep -v '^cwire_' netlist/watrail.spice; } > $@

build/layout/%.extracted.spice: build/layout/%.gds tools/watrail_extract.py netlist/$$(notdir $$*).spice
	$(PYTHON) tools/watrail_extract.py $(notdir $*) $(dir $@) netlist/$(notdir $*).spice > $(dir $@)extract.txt

# the layout pictures of the documents
pictures: layout
	$(PYTHON_EXE) -c "import matplotlib" 2>/dev/null || $(PYTHON_EXE) -m pip install -q --disable-pip-version-check matplotlib
	for cell in $(LAYOUTS); do $(PYTHON_EXE) tools/layout_png.py build/layout/$$cell/$$cell.gds doc/$$cell.png 480 || exit 1; done
	$(PYTHON_EXE) tools/layout_png.py build/layout/watrail/watrail.gds doc/watrail.png 720

# one bench at one corner, e.g. make alias1g CORNER=ss_cold
$(BENCHES): rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: test-meas test-rtl

test-meas:
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/watrail_seq_test.vvp
	vvp -n $< | tee build/rtl/watrail_seq_test.log
	grep -q "^seq_test: [0-9]* passed, 0 failed" build/rtl/watrail_seq_test.log

signoff: rtl layout
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: rtl layout
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings

# records of the model at tt, outside CI, and their pictures in doc/
model-sweep: rtl layout
	signoff sim bench/model_records.toml model_sweep --corner tt -j 1 --out build/model/sweep

model-droop: rtl layout
	signoff sim bench/model_records.toml model_droop --corner tt -j 1 --out build/model/droop

# datasheet curves from the last whole sign-off run
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py build/signoff/watrail/spec doc

model-plots:
	$(PYTHON_EXE) -c "import matplotlib" 2>/dev/null || $(PYTHON_EXE) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON_EXE) tools/model_plots.py build/model/sweep/spec/model_sweep/tt/sweep.csv build/model/droop/spec/model_droop/tt/droop.csv doc

ci:
	bash .ci/run

clean:
	rm -rf build
