# ------------------------------------------------------------------------------
# seq.mk  sequencer library, held vectors and quick testbench
# ------------------------------------------------------------------------------
SEQ_RTL := rtl/ppp_seq.sv rtl/ppp_seq_cosim.sv

.PHONY: seq held tb

seq: build/seq/ppp_seq_cosim.so

# d_cosim library, about 20 s
# vlnggen names the library after the first *.v argument, so the wrapper is linked in
# as ppp_seq_cosim.v (Verilator reads it as SystemVerilog all the same). Decks load it
# from $ROOT, whose case ngspice lowers, so the project's path must have no capitals.
build/seq/ppp_seq_cosim.so: $(SEQ_RTL)
	rm -rf build/seq && mkdir -p build/seq
	ln -s ../../rtl/ppp_seq_cosim.sv build/seq/ppp_seq_cosim.v
	cd build/seq && ngspice vlnggen -- --top-module ppp_seq_cosim ../../rtl/ppp_seq.sv ppp_seq_cosim.v > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f $@ || { tail -20 build/seq/vlnggen.log; exit 1; }

# held phase vectors from the RTL, state_1 to state_6
held: build/held/state_1.spice

build/held/state_1.spice: $(SEQ_RTL) tb/ppp_seq_held.sv python/held_vectors.py
	python3 python/held_vectors.py build/held

# quick Icarus check of the sequence
tb: $(SEQ_RTL) tb/ppp_seq_tb.sv
	mkdir -p build/seq_tb
	iverilog -g2012 -Wall -o build/seq_tb/ppp_seq_tb.vvp $(SEQ_RTL) tb/ppp_seq_tb.sv
	vvp -n build/seq_tb/ppp_seq_tb.vvp
