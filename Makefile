# ------------------------------------------------------------------------------
# Makefile  build, tests, demo and sign-off of skylark-trio
# ------------------------------------------------------------------------------
# Each target sets up the Python venv in build/venv that it needs. ngspice, Verilator,
# Icarus, Magic, OpenROAD with its flow scripts, Yosys and signoff must already be
# installed on the machine.

SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt

.PHONY: all setup build test demo signoff blocks clean

all: build

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

include mk/seq.mk
include mk/layout.mk
include mk/seq_bench.mk
include mk/flow.mk
include mk/sweeps.mk
include mk/testmode.mk

build: setup seq held layout

test: setup build
	python -m pytest -q tests
	$(MAKE) --no-print-directory tb

demo: setup build
	rm -rf build/demo
	signoff sim signoff/skylark_trio.toml dem --corner tt --samples 0 --at cmtop=0 --out build/demo/sim
	python python/plot_dem.py build/demo/sim build/demo/dem_cycle.png "extracted core"

signoff: setup build
	signoff run signoff/ppp_core.toml
	signoff run signoff/skylark_trio.toml
	signoff run signoff/crossings.toml

BLOCK_BENCHES := bias:bias bias:bias_su core:gm_dc core:az_tran core:az_loops \
	out:out_loop out:cmfb_ac out:out_hold out:out_idd out:out_held seq:ls_cross seq:seq_tran

blocks: setup build
	set -e; for cb in $(BLOCK_BENCHES); do c=$${cb%%:*}; b=$${cb#*:}; \
	  signoff sim benches/blocks/$$c.toml $$b --corner $(CORNER) -j 1 --out build/sim/blk_$$b; done

clean:
	rm -rf build
