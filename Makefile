RTL := $(wildcard rtl/*.sv)
RTL_TESTS := $(wildcard tests/rtl/*.sv)
COSIM := build/cosim
LOGIC := build/logic

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
RESULTS := build/results

.PHONY: all build cosim ring loop mmd detector model results unit-test rtl-test rtl-synth test corners plots regulator dip \
	wire-study crossings technique flow ratio20

all: results

build: cosim

ring:
	mkdir -p $(RESULTS)
	python3 benches/ring.py --corner $(CORNER) | tee $(RESULTS)/ring.$(CORNER).txt

loop: cosim
	mkdir -p $(RESULTS)
	python3 benches/loop.py --corner $(CORNER) | tee $(RESULTS)/loop.$(CORNER).txt

# the whole loop at tt through a 10 mV supply step in the tracking gear, outside CI (about 70 CPU minutes)
.PHONY: loop-supply-step
loop-supply-step: cosim
	mkdir -p $(RESULTS)
	python3 benches/loop.py --corner tt --supply-step > $(RESULTS)/loop_supply_step.tt.log 2>&1 \
		|| { tail -n 5 $(RESULTS)/loop_supply_step.tt.log; false; }
	cat $(RESULTS)/loop_supply_step.tt.log

# the whole loop at tt at ratio 20 (5.0 GHz), outside CI
.PHONY: loop-ratio20
loop-ratio20: cosim
	mkdir -p $(RESULTS)
	python3 benches/loop.py --corner tt --ratio 20 > $(RESULTS)/loop.tt_20.log 2>&1 \
		|| { tail -n 5 $(RESULTS)/loop.tt_20.log; false; }
	cat $(RESULTS)/loop.tt_20.log

# the whole loop at tt at ratios 12, 14, 18 and 20, side by side, outside CI; each run's log ends with its exit
# status, and the table, failures too, goes to doc/loop_ratios.md (make fails if a run failed); RUN names the run
LOOP_RATIOS := 12 14 18 20
.PHONY: loop-ratios
loop-ratios: cosim
	$(MAKE) -j4 $(addprefix $(RESULTS)/loop.tt_,$(addsuffix .log,$(LOOP_RATIOS)))
	python3 benches/ratios.py $(if $(RUN),--run="$(RUN)") $(addprefix $(RESULTS)/loop.tt_,$(addsuffix .log,$(LOOP_RATIOS))) > doc/loop_ratios.md

.PHONY: $(RESULTS)/loop.tt_%.log
$(RESULTS)/loop.tt_%.log:
	mkdir -p $(RESULTS)
	python3 benches/loop.py --corner tt --ratio $* > $@ 2>&1; echo "exit $$?" >> $@

mmd:
	mkdir -p $(RESULTS)
	python3 benches/mmd.py --corner $(CORNER) | tee $(RESULTS)/mmd.$(CORNER).txt

detector:
	mkdir -p $(RESULTS)
	python3 benches/bbpd.py --corner $(CORNER) | tee $(RESULTS)/bbpd.$(CORNER).txt

model: cosim
	mkdir -p $(RESULTS)
	python3 benches/model.py --corner $(CORNER) | tee $(RESULTS)/model.$(CORNER).txt

results: ring loop
	python3 benches/results.py $(RESULTS)

# every bench at every corner, outside CI
corners:
	for corner in tt ss_hot ff_cold; do $(MAKE) ring mmd detector CORNER=$$corner || exit 1; done

# studies outside CI, each writing its table under doc/
wire-study: cosim
	python3 benches/study.py wire

crossings: cosim
	python3 benches/study.py crossings

# the ring supply regulator's loop gain, running and stopped, at the corners and crossings, one point a core
regulator:
	python3 benches/regulator.py --cores 7

# the dco through a 1 us dip of the supply to 0.4 V with rst_n high, on transistors, outside CI
dip:
	python3 benches/dip.py --corner tt | tee build/dip.tt.log

# the ring at 5.0 GHz (ratio 20) at the three corners, two side by side
ratio20:
	python3 benches/ratio20.py --jobs 2

# the fine bank against single-type banks at the three corners and both supply ends, one point a core
technique:
	python3 benches/technique.py --jobs 5 --pairs 4:6

unit-test: cosim
	python3 -m pytest -q tests

# the unit tests and the logic tests, each on one core, side by side before the sign-off
test: build
	$(MAKE) -j2 unit-test rtl-test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

cosim: $(COSIM)/menhir_cosim.so

# vlnggen names its library after a .v source and finds none here, so it
# writes .so in its work folder, which is renamed
$(COSIM)/menhir_cosim.so: $(RTL)
	rm -rf $(COSIM)/work
	mkdir -p $(COSIM)/work
	cd $(COSIM)/work && ngspice vlnggen -- --top-module menhir_cosim $(abspath $(RTL)) > vlnggen.log 2>&1
	test -f $(COSIM)/work/.so || { cat $(COSIM)/work/vlnggen.log; false; }
	mv $(COSIM)/work/.so $@

# module checks first, then the whole logic around the behavioural dco
rtl-test: $(RTL) $(RTL_TESTS)
	mkdir -p $(LOGIC)
	for top in unit_test rtl_test; do \
		iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC)/$$top.vvp -s $$top $(RTL_TESTS) $(RTL) || exit 1; \
		vvp -N $(LOGIC)/$$top.vvp || exit 1; \
	done

rtl-synth: $(RTL)
	mkdir -p $(LOGIC)
	yosys -q -l $(LOGIC)/synth.log -p "read_slang --top menhir_logic $(RTL); synth -top menhir_logic; check -assert; stat"

# the logic's layout through the stock openroad flow
flow:
	tclsh flow/flow.tcl
