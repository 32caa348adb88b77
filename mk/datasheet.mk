# DATASHEET
# The datasheet's table and plots, from the outputs of a whole sign-off run.
# RUN_CONTEXT names where the run was made, and RUN_DATE is its date (default: that of
# its report.json).

RUN ?= build/signoff/dablna
RUN_CONTEXT ?= a local checkout
RUN_DATE ?=

.PHONY: datasheet

datasheet: setup
	$(PYTHON) -m dablna.datasheet $(RUN) --context "$(RUN_CONTEXT)" $(if $(RUN_DATE),--date $(RUN_DATE))
