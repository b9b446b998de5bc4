# ------------------------------------------------------------------------------
# flow.mk  the sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------
.PHONY: flow

flow:
	flow/seq_flow.sh build/flow
