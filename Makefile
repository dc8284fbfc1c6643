SIGNOFF_CONFIG := signoff/kowhai_radix.toml
CORNER ?= tt_1v80_27C
EDGE_CORNERS := tt_1v80_27C ss_1v62_m40C ff_1v98_85C
PYTHON ?= python3

.PHONY: all rtl netlists test convert signoff sim edges clean

all: rtl netlists

rtl: build/rtl/cosim.vvp

build/rtl/cosim.vvp: rtl/seq.sv benches/cosim.sv
	mkdir -p build/rtl
	verilator --lint-only -Wall rtl/seq.sv
	iverilog -g2012 -o $@ benches/cosim.sv rtl/seq.sv

netlists: spice/capbank.spice

spice/capbank.spice: spice/capbank.py
	$(PYTHON) spice/capbank.py

test:
	$(PYTHON) -m pytest -q tests

convert: rtl
	signoff sim $(SIGNOFF_CONFIG) convert --corner $(CORNER) --schematic

sim: rtl
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER) --schematic

# break-before-make margins of clkgen's switch edges, which no row of the specification holds
edges:
	for corner in $(EDGE_CORNERS); do \
	    signoff sim benches/edges.toml edges --corner $$corner --schematic --samples 0 || exit 1; \
	done

signoff: all
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
