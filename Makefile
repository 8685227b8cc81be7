# Pulkey build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG := signoff/pulkey.toml
ARRAY_CONFIG := signoff/pulkey_array.toml
# Each macro run holds about 3.1 GB, so six run at once on a 24 GB machine.
JOBS ?= 6

# Build everything by default; the included makefiles bring targets of their own
.DEFAULT_GOAL := all

include cells/cells.mk
include cells/layout.mk

# Name each bench program
TEST_smoke := 0
TEST_pattern := 1
TEST_search := 2
TEST_energy := 3
TEST_retention := 4
TEST_wakeup := 5
TEST_skew := 6
PROGRAMS := $(patsubst TEST_%,build/benches/%.vvp,$(filter TEST_%,$(.VARIABLES)))

.PHONY: all rtl programs demo test sequencer logic model skew flow minutes clean

all: cells layout rtl programs

# Compile the sequencer
rtl: build/rtl/pulkey_seq.vvp

build/rtl/pulkey_seq.vvp: rtl/pulkey_seq.sv rtl/check_seq.sh
	bash rtl/check_seq.sh

# Compile each bench program with the sequencer
programs: $(PROGRAMS)

build/benches/%.vvp: benches/pulkey_program.sv benches/presets.svh rtl/pulkey_seq.sv
	@mkdir -p build/benches
	@echo "compile $* program"
	iverilog -g2012 -Wall -I benches -Ppulkey_program.TEST=$(TEST_$*) -o $@ benches/pulkey_program.sv rtl/pulkey_seq.sv

# Search at typical
demo: all
	signoff sim $(CONFIG) smoke --corner tt

# Test the bench scripts, then sign off the drawn array and the macro
test: all sequencer
	python3 -m pytest -q tests
	signoff run $(ARRAY_CONFIG) -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

# Check the sequencer against a stand-in macro
sequencer: rtl
	ngspice -b tests/cases/seq_cosim.cir

# Run the sequencer testbench and reset test around the model
logic:
	bash tests/logic/run.sh

# Characterise the model's blocks at typical, compare the model with the extracted transistors,
# and keep the parameters that the run wrote
model: all
	signoff sim $(CONFIG) model --corner tt --out build/model
	cp build/model/spec/model/tt/pulkey_model_params.svh model/pulkey_model_params.svh

# Sweep key-to-sen skew against the timer margin
SKEWS := -0.3e-9,-0.2e-9,-0.1e-9,0,0.1e-9,0.2e-9,0.3e-9
skew: all
	signoff sim $(CONFIG) skew --corner tt --at skew=$(SKEWS) -j $(JOBS)
	signoff sim $(CONFIG) skew --corner ff_hot --at skew=$(SKEWS) -j $(JOBS)

# Take the sequencer through the stock OpenROAD flow on two threads and time it at the slow and fast corners
flow:
	bash flow/run.sh

clean:
	rm -rf build

# Report each bench run's minutes from the last sign-off logs
# Each run is one ngspice thread on a core of its own, so its elapsed time is its CPU time; the total
# divided by the cores gives the bench time on a smaller machine.
minutes:
	@awk 'function report() {if (run == "") return; if (seconds == "") {print run ": no time in the log"; failed = 1; return} \
	        printf "%-50s %6.1f min\n", run, seconds / 60; total += seconds / 60} \
	  FNR == 1 {report(); run = FILENAME; sub(/^build\/signoff\//, "", run); sub(/\/run\.log$$/, "", run); seconds = ""} \
	  /^Total elapsed time/ {seconds = $$NF} \
	  END {report(); printf "%-50s %6.1f min\n", "total", total; exit failed}' build/signoff/*/spec/*/*/run.log
