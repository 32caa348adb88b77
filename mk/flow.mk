# OPENROAD FLOW OF THE SEQUENCER

.PHONY: flow

# the stock flow on ihp-sg13g2, run in build/flow
flow:
	flow/run.sh build/flow
