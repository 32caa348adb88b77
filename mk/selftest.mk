# SELF-TEST MISMATCH AT THE FAST CORNERS
# Eight fixed-seed mismatch samples of the whole-IP self-test at ff_hot and at
# ff_cold, outside sign-off. The figures of every run are collected in
# build/sim/selftest_mismatch.txt.

SELFTEST_MM_OUT := build/sim/selftest_mismatch
SELFTEST_MM_JOBS ?= 3

.PHONY: selftest-mismatch

selftest-mismatch: setup rtl layout pex
	signoff sim signoff/dablna.toml selftest --corner ff_hot,ff_cold --samples 8 -j $(SELFTEST_MM_JOBS) --out $(SELFTEST_MM_OUT)
	@rm -f $(SELFTEST_MM_OUT).txt
	@for log in $$(find $(SELFTEST_MM_OUT)/spec/selftest -name post.log | sort); do \
	  run=$$(basename $$(dirname $$log)); \
	  echo "# $$run: $$(grep -hE '^[A-Za-z0-9_]+ = |^selftest: ' $$log | tr '\n' ' ')" >> $(SELFTEST_MM_OUT).txt; \
	done
	@cat $(SELFTEST_MM_OUT).txt
