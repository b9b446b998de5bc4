# ------------------------------------------------------------------------------
# testmode.mk  held gains of the test mode and their mismatches
# ------------------------------------------------------------------------------
# Not part of CI. Twelve held transients (six states, two mismatch samples) at tt, about
# 1.5 to 2 CPU-minutes each, then the solver on each sample's six gains.

TESTMODE_OUT     ?= build/testmode
TESTMODE_JOBS    ?= 2
TESTMODE_SAMPLES := 1 2

.PHONY: testmode

testmode: setup build
	signoff sim benches/testmode.toml testmode --corner tt --samples 2 \
		--at state=1,2,3,4,5,6 -j $(TESTMODE_JOBS) --out $(TESTMODE_OUT)/sim
	set -e; for sample in $(TESTMODE_SAMPLES); do \
		echo "sample $$sample"; \
		python python/ppp_solver.py --values $(TESTMODE_OUT)/sim/spec/values.csv --sample $$sample; \
	done
