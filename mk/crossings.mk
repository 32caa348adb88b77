# CROSSINGS
# Every block's shortest bench once at the crossings of process, supply, temperature and passives
# that the sign-off corners leave out. Figures go to build/blocks/crossings.txt.

CROSS_CONFIG := benches/blocks/crossings.toml
CROSS_BENCHES := sparam noise startup servo powerdown tp_atten tp_pad tp_switch tp_term tp_drivers tp_rfpad det_cross det_cmp
CROSS_CORNERS := ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
CROSS_OUT := build/blocks/crossings
CROSS_JOBS ?= 4

.PHONY: crossings

# A bench whose log holds no figure stops the record.
crossings: setup rtl layout pex
	signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --out $(CROSS_OUT) -j $(CROSS_JOBS) \
		> $(CROSS_OUT).log 2>&1 || true
	@rm -f build/blocks/crossings.txt
	@for bench in $(CROSS_BENCHES); do \
	  for corner in $(subst $(testpath_comma),$(testpath_space),$(CROSS_CORNERS)); do \
	    echo "# $$bench $$corner" >> build/blocks/crossings.txt; \
	    log=$(CROSS_OUT)/spec/$$bench/$$corner; \
	    cat $$log/run.log $$log/post.log 2>/dev/null | grep -hE '^[A-Za-z0-9_]+ = ' >> build/blocks/crossings.txt \
	      || { echo "$$bench at $$corner printed no figure; see $$log"; exit 1; }; \
	  done; \
	done
	@echo "figures in build/blocks/crossings.txt"
