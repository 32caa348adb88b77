# SEQUENCER RTL

IVERILOG ?= iverilog
VVP ?= vvp
IVERILOG_FLAGS ?= -g2012 -Wall -Wno-timescale

RTL_SOURCES := rtl/selftest_seq.sv
RTL_TESTBENCH := tests/rtl/selftest_seq_tb.sv
RTL_RESET_TEST := tests/rtl/selftest_seq_reset_tb.sv
RTL_CASES := build/rtl/logic_cases.txt

.PHONY: rtl test-rtl logic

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

build/rtl/selftest_seq_reset_tb.vvp: $(RTL_RESET_TEST) $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s selftest_seq_reset_tb -o $@ $^

# cases from the model of the self-test path
$(RTL_CASES): dablna/logic_cases.py dablna/model.py build/venv/.done
	@mkdir -p $(@D)
	$(PYTHON) -m dablna.logic_cases $@

test-rtl: build/rtl/selftest_seq_tb.vvp build/rtl/selftest_cosim_tb.vvp \
          build/rtl/selftest_seq_reset_tb.vvp $(RTL_CASES)
	$(VVP) -n build/rtl/selftest_seq_tb.vvp +cases=$(RTL_CASES)
	$(VVP) -n build/rtl/selftest_cosim_tb.vvp +cases=$(RTL_CASES)
	$(VVP) -n build/rtl/selftest_seq_reset_tb.vvp

# the logic bench of signoff, run in build/logic
logic: build/venv/.done
	tests/rtl/logic_bench.sh build/logic

TEST_TARGETS += test-rtl
