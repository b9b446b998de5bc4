# The sequencer and its glue (included by the project's Makefile).
#   make seq   the d_cosim library build/seq/ppp_seq_cosim.so (Verilator through
#              `ngspice vlnggen`, about 20 s); decks load it as
#              "$ROOT/build/seq/ppp_seq_cosim.so" (spice/skylark_trio.spice), and ngspice
#              lowers the case of that path: keep the project's path free of capitals.
#   make held  build/held/state_1.spice .. state_6.spice, the held phase vectors from the RTL
#   make tb    the quick Icarus check of the sequence (tb/ppp_seq_tb.sv)

SEQ_RTL := rtl/ppp_seq.sv rtl/ppp_seq_cosim.sv

.PHONY: seq held tb

seq: build/seq/ppp_seq_cosim.so

# vlnggen names the library after the first *.v argument, so the wrapper is linked in
# as ppp_seq_cosim.v (Verilator reads it as SystemVerilog all the same).
build/seq/ppp_seq_cosim.so: $(SEQ_RTL)
	rm -rf build/seq && mkdir -p build/seq
	ln -s ../../rtl/ppp_seq_cosim.sv build/seq/ppp_seq_cosim.v
	cd build/seq && ngspice vlnggen -- --top-module ppp_seq_cosim ../../rtl/ppp_seq.sv ppp_seq_cosim.v > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f $@ || { tail -20 build/seq/vlnggen.log; exit 1; }

held: build/held/state_1.spice

build/held/state_1.spice: $(SEQ_RTL) tb/ppp_seq_held.sv python/held_vectors.py
	python3 python/held_vectors.py build/held

tb: $(SEQ_RTL) tb/ppp_seq_tb.sv
	mkdir -p build/seq_tb
	iverilog -g2012 -Wall -o build/seq_tb/ppp_seq_tb.vvp $(SEQ_RTL) tb/ppp_seq_tb.sv
	vvp -n build/seq_tb/ppp_seq_tb.vvp
