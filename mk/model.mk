# MODEL RECORDS
# The model bench of signoff/dablna.toml once per corner with its longer options, one ngspice run
# at a time. model-band writes S21 and NF over the band, model and transistors, to
# build/model/band-CORNER.csv; model-selftest writes the model's codes against tone level and VTH
# to build/model/selftest-CORNER.csv. The figures of every corner go to build/model/band.txt and
# build/model/selftest.txt.

MODEL_CONFIG := signoff/dablna.toml
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
MODEL_OUT := build/model

.PHONY: model-band model-selftest

# $(1) record, $(2) bench options, $(3) file that the bench writes in its run folder
define model_record
	@mkdir -p $(MODEL_OUT)
	@rm -f $(MODEL_OUT)/$(1).txt
	@for corner in $(MODEL_CORNERS); do \
	  run=$(MODEL_OUT)/$(1)-$$corner; \
	  signoff sim $(MODEL_CONFIG) model --corner $$corner --samples 0 -D model_options="$(2)" \
	    --out $$run > $$run.log 2>&1 || true; \
	  log=$$run/spec/model/$$corner/command.log; \
	  echo "# $$corner" >> $(MODEL_OUT)/$(1).txt; \
	  grep -hE '^[A-Za-z0-9_]+ = ' $$log >> $(MODEL_OUT)/$(1).txt \
	    || { echo "model at $$corner printed no figure; see $$log"; exit 1; }; \
	  cp $$run/spec/model/$$corner/$(3) $(MODEL_OUT)/$(1)-$$corner.csv \
	    || { echo "model at $$corner wrote no $(3); see $$log"; exit 1; }; \
	done
	@echo "figures in $(MODEL_OUT)/$(1).txt"
endef

model-band: setup
	$(call model_record,band,--band,model_band.csv)

model-selftest: setup
	$(call model_record,selftest,--selftest-sweep,model_selftest.csv)
