# ------------------------------------------------------------------------------
# seq_bench.mk  sequencer bench (Verilator) and reset test (Icarus)
# ------------------------------------------------------------------------------
#   make seq_bench   the RTL against the model's sequence at every half tick
#   make seq_reset   unknown outputs of ppp_seq from reset on
# Both build from the sources of the tree they run in, into $SIGNOFF_DIR under signoff
# and build/seq_bench or build/seq_reset otherwise. Nothing built is reused between runs,
# so a planted fault's patched copy is what gets tested.

SEQ_BENCH_SRC := model/ppp_sequence.sv rtl/ppp_seq.sv rtl/ppp_seq_cosim.sv tb/seq_bench.sv
SEQ_RESET_SRC := rtl/ppp_seq.sv tb/seq_reset.sv

.PHONY: seq_bench seq_reset

seq_bench:
	d=$${SIGNOFF_DIR:-build/seq_bench}/seq_bench_obj; \
	rm -rf $$d && mkdir -p $$d && \
	{ verilator --binary --timing -j 2 --top-module seq_bench --Mdir $$d -o seq_bench \
	    $(SEQ_BENCH_SRC) > $$d/build.log 2>&1 || { tail -30 $$d/build.log >&2; exit 1; }; } && \
	$$d/seq_bench +verilator+quiet

seq_reset:
	d=$${SIGNOFF_DIR:-build/seq_reset}/seq_reset_obj; \
	rm -rf $$d && mkdir -p $$d && \
	iverilog -g2012 -Wall -o $$d/seq_reset.vvp $(SEQ_RESET_SRC) && \
	vvp -n $$d/seq_reset.vvp
