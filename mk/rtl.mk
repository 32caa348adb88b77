# SEQUENCER RTL

IVERILOG ?= /usr/local/bin/iverilog
VVP ?= /usr/local/bin/vvp
IVERILOG_FLAGS ?= -g2012 -Wall -Wno-timescale

RTL_SOURCES := rtl/selftest_seq.sv
RTL_TESTBENCH := tests/rtl/selftest_seq_tb.sv

.PHONY: rtl test-rtl

rtl: build/rtl/selftest_cosim.vvp

# The wrapper goes first so that the sequencer takes its timescale.
build/rtl/selftest_cosim.vvp: rtl/selftest_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s selftest_cosim -o $@ $^

build/rtl/selftest_seq_tb.vvp: $(RTL_TESTBENCH) $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s selftest_seq_tb -o $@ $^

# the same testbench through the co-simulation wrapper, whose bit order ngspice sees
build/rtl/selftest_cosim_tb.vvp: $(RTL_TESTBENCH) rtl/selftest_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -DTHROUGH_COSIM -s selftest_seq_tb -o $@ $^

test-rtl: build/rtl/selftest_seq_tb.vvp build/rtl/selftest_cosim_tb.vvp
	$(VVP) -n build/rtl/selftest_seq_tb.vvp
	$(VVP) -n build/rtl/selftest_cosim_tb.vvp

TEST_TARGETS += test-rtl
