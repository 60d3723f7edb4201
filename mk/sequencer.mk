# Test-mode sequencer: kit-cell netlist and logic tests

SEQUENCER_LIB_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER_LIB_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQUENCER_SOURCES = rtl/test_sequencer.sv scripts/map_sequencer.tcl

.PHONY: test-rtl test-gates

build/test_sequencer.json build/test_sequencer_gates.v &: $(SEQUENCER_SOURCES)
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/test_sequencer.yosys.log -c scripts/map_sequencer.tcl

build/test_sequencer.sp: build/test_sequencer.json scripts/sequencer_to_spice.py
	python3 scripts/sequencer_to_spice.py build/test_sequencer.json $(SEQUENCER_LIB_SPICE) $@

# RTL for ngspice's d_cosim (Icarus through ivlng); the testmode bench runs it
build/test_sequencer.vvp: rtl/test_sequencer.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# Icarus prints "sorry" for the kit models' edge-sensitive ifnone paths, which it ignores, so the
# compile log goes to a file.
test-rtl: tests/test_sequencer_tb.sv rtl/test_sequencer.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o build/test_sequencer_tb.vvp tests/test_sequencer_tb.sv rtl/test_sequencer.sv
	vvp -n build/test_sequencer_tb.vvp

test-gates: tests/test_sequencer_tb.sv build/test_sequencer_gates.v
	iverilog -g2012 -o build/test_sequencer_gates_tb.vvp tests/test_sequencer_tb.sv build/test_sequencer_gates.v \
		$(SEQUENCER_LIB_VERILOG)/sg13g2_stdcell.v $(SEQUENCER_LIB_VERILOG)/sg13g2_udp.v \
		2> build/test_sequencer_gates_tb.log || { cat build/test_sequencer_gates_tb.log; exit 1; }
	vvp -n build/test_sequencer_gates_tb.vvp
