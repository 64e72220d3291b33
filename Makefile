RTL := $(wildcard rtl/*.sv)
RTL_TESTS := $(wildcard tests/rtl/*.sv)
COSIM := build/cosim
LOGIC := build/logic

.PHONY: cosim rtl-test rtl-synth

cosim: $(COSIM)/menhir_cosim.so

# vlnggen names its library after a .v source and finds none here, so it
# writes .so in its work folder, which is renamed
$(COSIM)/menhir_cosim.so: $(RTL)
	rm -rf $(COSIM)/work
	mkdir -p $(COSIM)/work
	cd $(COSIM)/work && ngspice vlnggen -- --top-module menhir_cosim $(addprefix ../../../,$(RTL)) > vlnggen.log 2>&1
	test -f $(COSIM)/work/.so || { cat $(COSIM)/work/vlnggen.log; false; }
	mv $(COSIM)/work/.so $@

rtl-test: $(RTL) $(RTL_TESTS)
	mkdir -p $(LOGIC)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC)/rtl_test.vvp -s rtl_test $(RTL_TESTS) $(RTL)
	vvp -N $(LOGIC)/rtl_test.vvp

rtl-synth: $(RTL)
	mkdir -p $(LOGIC)
	yosys -q -l $(LOGIC)/synth.log -p "read_slang --top menhir_logic $(RTL); synth -top menhir_logic; check -assert; stat"
