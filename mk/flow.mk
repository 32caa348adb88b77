# OPENROAD FLOW OF THE SEQUENCER

FLOW_RESULTS := build/flow/results/ihp-sg13g2/selftest_seq/base
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: flow gates

# the stock flow on ihp-sg13g2, run in build/flow
flow:
	flow/run.sh build/flow

# The routed netlist as a SPICE subcircuit on the kit's cell netlists, for the power-down
# bench. The flow reruns when the RTL or its settings change.
gates: build/gates/selftest_gates.spice

$(FLOW_RESULTS)/6_final.v: rtl/selftest_seq.sv flow/config.mk flow/selftest_seq.sdc flow/run.sh \
		flow/make_tracks.tcl flow/fastroute.tcl flow/sta.tcl
	flow/run.sh build/flow

build/gates/selftest_gates.spice: $(FLOW_RESULTS)/6_final.v dablna/gates.py build/venv/.done
	@test -n "$(PDK_ROOT)" || { echo "gates: PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON) -m dablna.gates $< $(STDCELL_SPICE) $@
