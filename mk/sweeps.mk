# ------------------------------------------------------------------------------
# sweeps.mk  model sweeps and datasheet curves (outside CI)
# ------------------------------------------------------------------------------
.PHONY: sweeps datasheet-plots

# About an hour of CPU: three sweep decks and six model-bench runs, four at a time.
sweeps: setup build
	python python/sweeps.py

# CI_RUN: a finished signoff run of skylark_trio.toml (its build/signoff/skylark_trio).
CI_RUN ?= build/signoff/skylark_trio
datasheet-plots: setup
	python python/plot_datasheet.py $(CI_RUN) doc
