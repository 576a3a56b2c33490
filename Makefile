# badger-trim build, tests and design runs

PYTHON   ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF  ?= signoff
CONFIG   := signoff/badger_trim.toml
BUILD    := build
COSIM    := $(BUILD)/cosim/sar_sequencer_cosim.so
RTL      := rtl/sar_sequencer.sv rtl/clock_gate.sv rtl/sar_sequencer_cosim.sv rtl/trim_table.svh
MODEL    := $(BUILD)/model/model_tb
MODEL_SV := model/sar_adc_model.sv model/model_tb.sv
ARRAYS   := $(BUILD)/layout/main_dac.gds $(BUILD)/layout/cal_dac.gds
CORNER   ?= tt

.PHONY: all setup cosim model model-die test adc signoff sim flow dac-weights trim-searches trim-table gate-charge headroom trim-wire plate-leak dnl-unit plots layout layout-plots rules clean

all: setup cosim model

# the Python packages that the benches, scripts and tests import, installed once where missing
setup: $(BUILD)/python.stamp

$(BUILD)/python.stamp:
	$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib
	mkdir -p $(BUILD) && touch $@

# Verilator model of the sequencer for d_cosim
cosim: $(COSIM)

# vlnggen names its output after a .v source only, so the .sv build leaves a bare .so to rename
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- -I../../rtl --top-module sar_sequencer_cosim \
	    ../../rtl/sar_sequencer_cosim.sv ../../rtl/sar_sequencer.sv ../../rtl/clock_gate.sv > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@

# real-number model with the sequencer, for the model bench's long records
model: $(MODEL)

# C++ at -O2 rather than Verilator's -Os: the same records of 20 dies in about two thirds of the time
$(MODEL): $(MODEL_SV) $(RTL)
	rm -rf $(BUILD)/model && mkdir -p $(BUILD)/model
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -Irtl --top-module model_tb \
	    -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	    -Mdir $(BUILD)/model/obj --build-jobs 2 -o ../model_tb $(MODEL_SV) rtl/sar_sequencer.sv rtl/clock_gate.sv \
	    > $(BUILD)/model/verilator.log 2>&1 || { tail -20 $(BUILD)/model/verilator.log; exit 1; }

# unit tests of the measurements and the sequencer testbenches
test: setup cosim model
	$(PYTHON) -m pytest -q tests

# main job: the whole ADC at one corner, printing the trim word and the 8 codes
adc: setup cosim layout
	$(SIGNOFF) sim $(CONFIG) adc --corner $(CORNER)

# one bench at one corner: make sim BENCH=power CORNER=ss_cold
sim: setup cosim model layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup cosim model layout
	$(SIGNOFF) run $(CONFIG)

# the sequencer through the kit's stock OpenROAD flow, into build/flow/
flow:
	scripts/flow.sh

# design runs outside CI, recorded in the design review record
dac-weights: layout
	$(SIGNOFF) sim benches/design_runs.toml dac_weights --corner $(CORNER)
	$(PYTHON) scripts/dac_figures.py --corner $(CORNER) \
	    $(BUILD)/signoff/design_runs.sim.dac_weights/spec/dac_weights/$(CORNER)/run.log data/dac_weights_$(CORNER).txt

# the die of the sequencer's testbenches, fitted to the model bench's block runs at tt
model-die: model layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PYTHON) python/badger_trim/model_fit.py $(BUILD)/signoff/badger_trim.sim.model/spec/model/tt/measured.txt \
	    $(BUILD)/signoff/badger_trim.sim.model/spec/model/tt/cells.spice tests/cases/model_die_tt.txt

# trim searches of 100,000 model dies at one corner, from the parameters and log of the last
# model bench run there (make sim BENCH=model CORNER=...) unless given
MODEL_RUN        ?= $(BUILD)/signoff/badger_trim.sim.model/spec/model/$(CORNER)
MODEL_PARAMETERS ?= $(MODEL_RUN)/model/model_parameters.txt
MODEL_LOG        ?= $(MODEL_RUN)/command.log

trim-searches: model
	$(PYTHON) scripts/trim_searches.py data/trim_searches_$(CORNER).txt --corner $(CORNER) \
	    --parameters $(MODEL_PARAMETERS) --log $(MODEL_LOG)

trim-table:
	$(PYTHON) scripts/trim_table.py rtl/trim_table.svh \
	    --searches data/trim_searches_tt.txt data/trim_searches_ss_cold.txt data/trim_searches_ff_hot.txt

gate-charge: cosim layout
	$(SIGNOFF) sim benches/design_runs.toml gate_charge --corner $(CORNER)

headroom: layout
	$(SIGNOFF) sim benches/design_runs.toml comparator_headroom --corner ss_cold

# floated cal plates over 1,001 conversions at ff_hot, with and without the re-drive at clock 0
plate-leak: layout
	$(SIGNOFF) sim benches/design_runs.toml plate_leak --corner ff_hot

# DNL and INL over the model's 1,000 drawn dies with every capacitor 1, 2 and 3 times its area, and
# with the MSB-side unit twice its area and the bridge resized, from the parameters of the last
# model bench run at the corner (make sim BENCH=model CORNER=...)
DNL_PARAMETERS = $(BUILD)/signoff/badger_trim.sim.model/spec/model/$(CORNER)/model/model_parameters.txt

dnl-unit: model
	for k in 1 2 3; do $(PYTHON) scripts/dnl_unit_size.py $(DNL_PARAMETERS) \
	    $(BUILD)/dnl_unit/$(CORNER)_x$$k --scale $$k || exit 1; done
	$(PYTHON) scripts/dnl_unit_size.py $(DNL_PARAMETERS) $(BUILD)/dnl_unit/$(CORNER)_msb2 --msb-unit 2

trim-wire: cosim layout
	$(SIGNOFF) sim benches/design_runs.toml trim_wire_plus --corner tt
	$(SIGNOFF) sim benches/design_runs.toml trim_wire_minus --corner tt

# capacitor arrays from the kit's cap_cmim generator, into build/layout/
layout: $(ARRAYS)

$(ARRAYS) &: layout/arrays.tcl spice/main_dac.spice spice/cal_dac.spice
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    layout/arrays.tcl > $(BUILD)/layout/magic.log 2>&1 < /dev/null || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

# datasheet plots from the DAC figures and the runs of the last signoff run
plots:
	$(PYTHON) scripts/plots.py --run $(BUILD)/signoff/badger_trim/spec

# layout pictures for the datasheet, from the GDS of make layout
layout-plots: layout
	klayout -zz -r scripts/layout_png.py

# latch-up LU.b and wide-line spacing on the drawn arrays, measured with KLayout's Python
rules: layout
	$(PYTHON_EXE) scripts/rule_check.py $(BUILD)/layout/main_dac.gds $(BUILD)/layout/cal_dac.gds

clean:
	rm -rf $(BUILD)
