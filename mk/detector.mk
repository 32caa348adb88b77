# DETECTOR AND COMPARATOR BENCHES
# Block benches outside sign-off. make det-cross CORNER=ss_hot, IB=8u for an
# ideal ibias in place of lna_bias, SAMPLES=8 for fixed-seed mismatch at the
# corner given. make -j3 detector runs them all.

DET_CONFIG := benches/blocks/detector.toml
DET_BENCHES := det_op det_cap det_cmp det_noise det_az det_gain det_track det_cross
DET_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DET_OUT := build/blocks/detector
DET_SIM = signoff sim $(DET_CONFIG) $(1) --corner $(2) --out $(DET_OUT)/$(1)-$(2)$(3) $(4) > $(DET_OUT)/$(1)-$(2)$(3).txt 2>&1

IB ?=
SAMPLES ?=
det_extra = $(if $(IB),--at ib=$(IB)) $(if $(SAMPLES),--samples $(SAMPLES))

.PHONY: detector det-op det-cap det-cmp det-noise det-az det-gain det-track det-cross

det-op det-cap det-cmp det-noise det-az det-gain det-track det-cross:
	@mkdir -p $(DET_OUT)
	signoff sim $(DET_CONFIG) $(subst -,_,$@) --corner $(CORNER) $(det_extra) --out $(DET_OUT)/$(subst -,_,$@)-$(CORNER)

# every bench at every corner, the crossing at an ideal 8 and 12 uA, mismatch at tt, and the
# held level at the self-test deck's tolerance
DET_RUNS := $(foreach b,$(DET_BENCHES),$(foreach c,$(DET_CORNERS),$(DET_OUT)/$(b)-$(c).txt)) \
	$(DET_OUT)/det_cross-tt-ib8.txt $(DET_OUT)/det_cross-tt-ib12.txt \
	$(DET_OUT)/det_cmp-tt-mm.txt $(DET_OUT)/det_az-tt-mm.txt $(DET_OUT)/det_cross-tt-mm.txt \
	$(DET_OUT)/det_track-ss_cold-tol5e-4.txt $(DET_OUT)/det_track-ss_cold-tol1e-3.txt

detector: build/blocks/detector.txt

build/blocks/detector.txt: $(DET_RUNS)
	cat $^ > $@

$(DET_OUT)/%-tt-ib8.txt:
	@mkdir -p $(@D)
	$(call DET_SIM,$*,tt,-ib8,--at ib=8u)

$(DET_OUT)/%-tt-ib12.txt:
	@mkdir -p $(@D)
	$(call DET_SIM,$*,tt,-ib12,--at ib=12u)

$(DET_OUT)/det_track-ss_cold-tol%.txt:
	@mkdir -p $(@D)
	$(call DET_SIM,det_track,ss_cold,-tol$*,--at tol=$*)

$(DET_OUT)/%-tt-mm.txt:
	@mkdir -p $(@D)
	$(call DET_SIM,$*,tt,-mm,--samples 8)

$(DET_OUT)/%.txt:
	@mkdir -p $(@D)
	$(call DET_SIM,$(word 1,$(subst -, ,$*)),$(word 2,$(subst -, ,$*)),,)
