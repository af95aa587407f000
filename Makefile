# AlacrityRail build

PYTHON ?= python3
CORNER ?= typical
COSIM := build/cosim/controller.so
RTL := rtl/alacrityrail_controller.sv rtl/controller_cosim.sv
RTL_INCLUDES := rtl/alacrityrail_delays.sv
# ALACRITYRAIL_COSIM takes the delay cells out of the logic: ngspice runs them as transistors
VERILATOR_FLAGS := -Wno-fatal -Wno-MULTIDRIVEN -Wno-UNOPTFLAT -Wno-WIDTHEXPAND \
  -DALACRITYRAIL_COSIM -I../../rtl --top-module controller_cosim

.PHONY: all tables cosim test loop-model load-step blocks crossings logic-bench signoff clean

all: cosim

# device tables from ngspice sweeps at the three corners
tables:
	$(PYTHON) -m alacrity.tables

# controller for d_cosim, built by ngspice's Verilator script (no -march=native)
cosim: $(COSIM)

$(COSIM): $(RTL) $(RTL_INCLUDES)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- $(VERILATOR_FLAGS) $(addprefix ../../,$(RTL)) > build.log 2>&1
	# vlnggen names its library after a .v file; the sources are .sv
	test -f build/cosim/.so && mv build/cosim/.so $@

# controller's self-checking bench in Icarus, the delay cells at their typical delays
logic-bench:
	mkdir -p build/logic
	iverilog -g2012 -Irtl -o build/logic/controller_bench.vvp benches/logic/controller_bench.sv rtl/alacrityrail_controller.sv
	vvp -n build/logic/controller_bench.vvp

# loop model cases (t), (q), (a) to (e), (d2), (l) and (r) at the three corners, with and without offsets,
# written to doc/loop_model_cases.txt (three processes)
LOOP_MODEL_HEADER := \# generated: output of make loop-model (python3 -m alacrity.loop_model --jobs 3, 0.1 mA loads) on the block figures of tables/block_figures.csv; rerun it after a change of the law or the blocks

loop-model:
	{ echo "$(LOOP_MODEL_HEADER)"; $(PYTHON) -m alacrity.loop_model --jobs 3; } > doc/loop_model_cases.txt.new
	mv doc/loop_model_cases.txt.new doc/loop_model_cases.txt
	tail -n 20 doc/loop_model_cases.txt

test:
	$(PYTHON) -m pytest -v tests

# the main job: load step at one corner, then its plot (doc/load_step_$(CORNER).png is generated, committed for the datasheet)
LOAD_STEP_DATA := build/signoff/alacrityrail.sim.load_step/spec/load_step/$(CORNER)/load_step.dat

load-step: cosim
	signoff sim signoff/alacrityrail.toml load_step --corner $(CORNER)
	$(PYTHON) benches/load_step_plot.py $(LOAD_STEP_DATA) doc/load_step_$(CORNER).png \
	  --title "Steps of 50 ns: 1 to 10 mA, to 1 mA, to 10 mA 100 ns later; $(CORNER), schematic (make load-step)"

# block benches at the three corners, through the sign-off configuration
BLOCKS := power_stage ladder clock_input comparator comparator_startup comparator_select comparator_fine
CORNERS := typical slow_cold fast_hot

blocks:
	for bench in $(BLOCKS); do for corner in $(CORNERS); do \
	  signoff sim signoff/alacrityrail.toml $$bench --corner $$corner || exit 1; done; done

# block benches at the corner crossings outside the sign-off; report in doc/corner_crossings.txt
crossings:
	$(PYTHON) -m alacrity.crossings

signoff: cosim
	signoff run signoff/alacrityrail.toml

clean:
	rm -rf build
