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
include reference/reference.mk

# Name each bench program
TEST_smoke := 0
TEST_pattern := 1
TEST_search := 2
TEST_energy := 3
TEST_retention := 4
TEST_wakeup := 5
TEST_skew := 6
PROGRAMS := $(patsubst TEST_%,build/benches/%.vvp,$(filter TEST_%,$(.VARIABLES)))

.PHONY: all rtl programs demo test sequencer logic model model_corners skew flow gate minutes datasheet datasheet_runs clean

all: cells layout rtl programs reference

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

# Characterise the model's blocks at the gate-level run's two macro corners, one corner at a time,
# and keep the parameters that each run wrote
# The parameters come from the block deck; a missed row of the model's own comparison is reported
# by signoff and does not stop the keep, but a run that wrote no file does.
MODEL_CORNERS := ss_cold ff_hot
model_corners: all
	@for corner in $(MODEL_CORNERS); do \
	    written=build/model_$$corner/spec/model/$$corner/pulkey_model_params.svh; \
	    rm -f $$written; \
	    echo "signoff sim $(CONFIG) model --corner $$corner --out build/model_$$corner"; \
	    signoff sim $(CONFIG) model --corner $$corner --out build/model_$$corner; \
	    test -s $$written || { echo "model_corners: no $$written"; exit 1; }; \
	    cp $$written model/pulkey_model_params_$$corner.svh; \
	done

# Sweep key-to-sen skew against the timer margin
SKEWS := -0.3e-9,-0.2e-9,-0.1e-9,0,0.1e-9,0.2e-9,0.3e-9
skew: all
	signoff sim $(CONFIG) skew --corner tt --at skew=$(SKEWS) -j $(JOBS)
	signoff sim $(CONFIG) skew --corner ff_hot --at skew=$(SKEWS) -j $(JOBS)

# Take the sequencer through the stock OpenROAD flow on two threads, time it at the slow and fast corners,
# and run the routed netlist with its delays around the model
flow:
	bash flow/run.sh

# Run the routed netlist of the last flow run around the model at the slow and fast corners
gate:
	bash flow/gate_level.sh

# Regenerate the datasheet's results table, the README's table and the plots from a sign-off run
# The supply sweep and the wake-up waveform come from design runs of their own (make datasheet_runs).
VALUES ?= build/signoff/pulkey/spec/values.csv
ARRAY_VALUES ?= $(subst /pulkey/spec/,/pulkey_array/spec/,$(VALUES))
SUPPLY_VALUES ?= build/datasheet/supply/spec/values.csv
WAKEUP_WAVE ?= build/datasheet/wakeup/spec/wakeup/tt/wakeup_wave.txt
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)
RUN ?= sign-off run of $(COMMIT)
DESIGN_RUN ?= design run of $(COMMIT)
datasheet:
	@python3 -c "import matplotlib" 2>/dev/null || { echo "datasheet: needs matplotlib (python3 -m pip install matplotlib)"; exit 1; }
	python3 doc/plots/results_table.py $(VALUES) $(ARRAY_VALUES) --run "$(RUN)" --readme README.md
	python3 doc/plots/delay_corners.py $(VALUES) --run "$(RUN)"
	python3 doc/plots/energy_split.py $(VALUES) --run "$(RUN)"
	python3 doc/plots/energy_reference.py $(VALUES) --run "$(RUN)"
	python3 doc/plots/delay_supply.py $(SUPPLY_VALUES) --run "$(DESIGN_RUN)"
	python3 doc/plots/wakeup_wave.py $(WAKEUP_WAVE) --run "$(DESIGN_RUN)"

# Sweep the search over the specified supply at tt, and save a wake-up waveform at tt
# Each run holds about 3.1 GB, so the sweep runs two at once.
# The sweep misses rows that are set at other corners (capture_margin_slow at tt), and signoff then exits 1,
# so its exit is ignored and the values it wrote are checked instead.
datasheet_runs: all
	-signoff sim $(CONFIG) search --corner tt --at vdd=1.62,1.71,1.8,1.89,1.98 -j 2 --out build/datasheet/supply
	test -s $(SUPPLY_VALUES) || { echo "datasheet_runs: no $(SUPPLY_VALUES)"; exit 1; }
	signoff sim $(CONFIG) wakeup --corner tt --out build/datasheet/wakeup

clean:
	rm -rf build

# Report each bench run's minutes from the last sign-off logs: each deck's run.log, and the ngspice logs
# of the energy bench's two decks and of the reference's search
# Each run is one ngspice thread on a core of its own, so its elapsed time is its CPU time; the total
# divided by the cores gives the bench time on a smaller machine.
minutes:
	@awk 'function report() {if (run == "") return; if (seconds == "") {print run ": no time in the log"; failed = 1; return} \
	        printf "%-50s %6.1f min\n", run, seconds / 60; total += seconds / 60} \
	  FNR == 1 {report(); run = FILENAME; sub(/^build\/signoff\//, "", run); sub(/\/run\.log$$/, "", run); seconds = ""} \
	  /^Total elapsed time/ {seconds = $$NF} \
	  END {report(); printf "%-50s %6.1f min\n", "total", total; exit failed}' $(wildcard build/signoff/*/spec/*/*/run.log build/signoff/*/spec/*/*/*_energy.log \
	    build/signoff/*/spec/*/*/reference_search.log)
