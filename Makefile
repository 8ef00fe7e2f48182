CORNER ?= tt
CONFIG := signoff/watrail.toml
BENCHES := alias1g alias100m trackbw holdnoise wakeup powerdown power pedestal supplyorder bufloop biasstart driver
PYTHON ?= python3

.PHONY: all rtl test test-meas test-rtl signoff ci clean $(BENCHES)

all: rtl

rtl: build/rtl/watrail_seq.vvp

build/rtl/watrail_seq.vvp: rtl/watrail_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/watrail_seq_test.vvp: rtl/watrail_seq.sv tests/rtl/watrail_seq_test.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# one bench at one corner, e.g. make alias1g CORNER=ss_cold
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: test-meas test-rtl

test-meas:
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/watrail_seq_test.vvp
	vvp -n $< | tee build/rtl/watrail_seq_test.log
	grep -q "^seq_test: [0-9]* passed, 0 failed" build/rtl/watrail_seq_test.log

signoff: rtl
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
