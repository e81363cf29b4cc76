# Jalcyc build and test targets
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jalcyc.toml
CORNER ?= tt
VIN ?= 0.2
COSIM := build/cosim

.PHONY: all cosim walk test unit convert sim signoff check plots clean

all: cosim

# Sequencer as a d_cosim library. vlnggen names its output after the one .v source, so the
# SystemVerilog files are joined into one.
cosim: $(COSIM)/sequencer.so

$(COSIM)/sequencer.so: rtl/sequencer.sv rtl/sequencer_cosim.sv
	rm -rf $(COSIM)/sequencer_obj_dir && mkdir -p $(COSIM)
	cat $^ > $(COSIM)/sequencer.v
	cd $(COSIM) && ngspice -- vlnggen -sv --top-module sequencer_cosim sequencer.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(COSIM)/vlnggen.log; exit 1; }

$(COSIM)/walk.so: tests/cases/walk_cosim.sv
	rm -rf $(COSIM)/walk_obj_dir && mkdir -p $(COSIM)
	cp $< $(COSIM)/walk.v
	cd $(COSIM) && ngspice -- vlnggen -sv --top-module sequencer_cosim walk.v > walk.log 2>&1 || { cat walk.log; exit 1; }
	test -f $@ || { cat $(COSIM)/walk.log; exit 1; }

# Walking one through every cosim output, on a test wrapper whose ports match the product's
walk: $(COSIM)/sequencer.so $(COSIM)/walk.so
	cmp $(COSIM)/sequencer_obj_dir/outputs.h $(COSIM)/walk_obj_dir/outputs.h
	cmp $(COSIM)/sequencer_obj_dir/inputs.h $(COSIM)/walk_obj_dir/inputs.h
	mkdir -p build/walk && cd build/walk && ngspice -b ../../tests/cases/walking_one.sp > walking_one.log 2>&1 || { cat walking_one.log; exit 1; }
	$(PYTHON) tests/check_walk.py build/walk/walk.txt

unit:
	$(PYTHON) -m pytest -q tests

test: cosim walk unit

# One transistor conversion of a DC input on the drawn stage, then the model's code for the same
# input and netlist, for example make convert VIN=0.2
convert: cosim layout
	@echo "convert: one transistor conversion of vin = $(VIN) V at $(CORNER), residue stage extracted, then the model's code; about 3 minutes"
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER) --at vin=$(VIN) --out build/convert

# Datasheet plots (doc/img), from one conversion at tt and from the model
plots: cosim layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --at vin=0.2 --out build/plots_conversion
	$(SIGNOFF) sim $(CONFIG) ota_dc --corner tt --out build/plots_ota_dc
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/plots_model
	$(PYTHON) doc/plots.py build/plots_conversion build/plots_ota_dc build/plots_model

sim: cosim layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim_$(BENCH)

# Every configuration in signoff/, the drawn residue stage's included; the GDS is built, never committed.
# The stage's configuration runs beside the converter's, since its DRC, LVS and extraction leave most
# cores idle, and its report is printed after the converter's.
signoff: cosim layout
	mkdir -p build
	status=0; \
	$(SIGNOFF) run signoff/residue_stage.toml > build/residue_stage_signoff.log 2>&1 & stage=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$stage || status=1; \
	cat build/residue_stage_signoff.log; \
	exit $$status

# The CI check: short tests, then the whole sign-off run
check: test signoff

clean:
	rm -rf build

# Residue stage layout (build/layout/residue_stage.gds) and its picture. The kit's PCells load only
# inside KLayout, so the script runs there rather than under Python.
.PHONY: layout
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/residue_stage.py

# Each block's shortest bench once at the crossings of the specification's ranges, outside CI,
# for example make crossings CROSSINGS_JOBS=2
CROSSINGS_OUT ?= build/crossings
CROSSINGS_JOBS ?= 1
.PHONY: crossings
crossings: cosim layout
	CROSSINGS_JOBS=$(CROSSINGS_JOBS) bash crossings/run.sh $(CROSSINGS_OUT)
