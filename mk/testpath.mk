# SELF-TEST PATH BLOCK BENCHES

TESTPATH_CONFIG := benches/blocks/testpath.toml
TESTPATH_BENCHES := tp_atten tp_pad tp_switch tp_term tp_drivers tp_rfpad tp_path
TESTPATH_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
TESTPATH_OUT := build/blocks/testpath

testpath_comma := ,
testpath_empty :=
testpath_space := $(testpath_empty) $(testpath_empty)

.PHONY: tp-atten tp-pad tp-switch tp-term tp-drivers tp-rfpad tp-path testpath

# signoff sim shortens its summary line, so the figures are read back from the run's log
define testpath_bench
$(1):
	signoff sim $$(TESTPATH_CONFIG) $(2) --corner $$(CORNER) --out build/blocks/$(2)
	grep -hE '^[A-Za-z0-9_]+ = ' build/blocks/$(2)/spec/$(2)/$$(CORNER)/run.log
endef

$(eval $(call testpath_bench,tp-atten,tp_atten))
$(eval $(call testpath_bench,tp-pad,tp_pad))
$(eval $(call testpath_bench,tp-switch,tp_switch))
$(eval $(call testpath_bench,tp-term,tp_term))
$(eval $(call testpath_bench,tp-drivers,tp_drivers))
$(eval $(call testpath_bench,tp-rfpad,tp_rfpad))
$(eval $(call testpath_bench,tp-path,tp_path))

# A bench whose log holds no figure stops the record.
testpath:
	signoff sim $(TESTPATH_CONFIG) $(TESTPATH_BENCHES) --corner $(subst $(testpath_space),$(testpath_comma),$(TESTPATH_CORNERS)) --out $(TESTPATH_OUT) -j 1
	@rm -f build/blocks/testpath.txt
	@for bench in $(TESTPATH_BENCHES); do \
	  for corner in $(TESTPATH_CORNERS); do \
	    echo "# $$bench $$corner: signoff sim $(TESTPATH_CONFIG) $$bench --corner $$corner" >> build/blocks/testpath.txt; \
	    grep -hE '^[A-Za-z0-9_]+ = ' $(TESTPATH_OUT)/spec/$$bench/$$corner/run.log >> build/blocks/testpath.txt || exit 1; \
	  done; \
	done
	@echo "figures in build/blocks/testpath.txt"
