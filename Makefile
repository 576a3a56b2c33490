# badger-trim build, tests and design runs

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/badger_trim.toml
BUILD    := build
COSIM    := $(BUILD)/cosim/sar_sequencer_cosim.so
RTL      := rtl/sar_sequencer.sv rtl/sar_sequencer_cosim.sv rtl/trim_table.svh
CORNER   ?= tt

.PHONY: all cosim test adc signoff sim dac-weights trim-table gate-charge headroom trim-wire plots clean

all: cosim

# Verilator model of the sequencer for d_cosim
cosim: $(COSIM)

# vlnggen names its output after a .v source only, so the .sv build leaves a bare .so to rename
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- -I../../rtl --top-module sar_sequencer_cosim \
	    ../../rtl/sar_sequencer_cosim.sv ../../rtl/sar_sequencer.sv > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@

# unit tests of the measurements and the sequencer testbenches
test: cosim
	$(PYTHON) -m pytest -q tests

# main job: the whole ADC at one corner, printing the trim word and the 8 codes
adc: cosim
	$(SIGNOFF) sim $(CONFIG) adc --corner $(CORNER)

# one bench at one corner: make sim BENCH=power CORNER=ss_cold
sim: cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

# design runs outside CI, recorded in the design review record
dac-weights:
	$(SIGNOFF) sim benches/design_runs.toml dac_weights --corner $(CORNER)
	$(PYTHON) scripts/dac_figures.py --corner $(CORNER) \
	    $(BUILD)/signoff/design_runs.sim.dac_weights/spec/dac_weights/$(CORNER)/run.log data/dac_weights_$(CORNER).txt

trim-table:
	$(PYTHON) scripts/trim_table.py --figures data/dac_weights_tt.txt rtl/trim_table.svh

gate-charge: cosim
	$(SIGNOFF) sim benches/design_runs.toml gate_charge --corner $(CORNER)

headroom:
	$(SIGNOFF) sim benches/design_runs.toml comparator_headroom --corner ss_cold

trim-wire: cosim
	$(SIGNOFF) sim benches/design_runs.toml trim_wire_plus --corner tt
	$(SIGNOFF) sim benches/design_runs.toml trim_wire_minus --corner tt

# datasheet plots from the DAC figures and the adc run at tt of the last signoff run
plots:
	$(PYTHON) scripts/plots.py --adc-log $(BUILD)/signoff/badger_trim/spec/adc/tt/run.log

clean:
	rm -rf $(BUILD)
