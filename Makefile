IVERILOG = iverilog -g2012
OBJECTS = build/encoder.vvp build/trim_search.vvp build/adc_logic.vvp

all: $(OBJECTS)

build: all

build/encoder.vvp: rtl/encoder_cosim.sv rtl/encoder.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s encoder_cosim -o $@ $^

build/trim_search.vvp: benches/trim_search.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s trim_search -o $@ $^

# encoder and trim search in one co-simulation for the whole-converter bench
build/adc_logic.vvp: benches/adc_logic.sv benches/trim_search.sv rtl/encoder_cosim.sv rtl/encoder.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s adc_logic -o $@ $^

setup:
	python3 -m pip install --quiet --no-cache-dir numpy pytest matplotlib

# The typical staircase: one adc run at tt, its codes and the transfer curve
staircase: all
	signoff sim signoff/ancsub.toml adc --corner tt --samples 0 --out build/staircase
	python3 scripts/transfer_plot.py build/staircase/spec/adc/tt/staircase.txt --png build/staircase/transfer.png \
		--title "Ancsub staircase at tt, schematic, trims found in the same transient"

# pytest, then signoff whole, then the open items; signoff's verdict sets the exit code
test: all
	python3 -m pytest -q tests
	status=0; signoff run signoff/ancsub.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Raw offset, trim step and gain error of the fine slice, and the coarse slices'
# offsets and trims, over 30 mismatch samples a corner, outside CI (about 7
# CPU-hours, most of it the coarse slices)
JOBS ?= 2

offset-sweep: all
	signoff sim signoff/ancsub.toml slice_offset --corner tt,ss_cold,ff_hot --samples 30 -j $(JOBS) --out build/offset_sweep
	python3 scripts/offset_sweep.py build/offset_sweep/spec/slice_offset

# Each block's shortest bench once at the corner crossings, outside CI. The
# slice benches run two mismatch samples a crossing in place of their rows'
# eight and four, and the rest run without mismatch.
CROSSING_BENCHES = th_thd cal_hold front_gain front_settle swap_timing startup op_top ref_settle coarse_step
CROSSING_SLICES = slice_offset slice_decision

crossings:
	signoff validate crossings/crossings.toml
	status=0; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) -j 3 --out build/crossings/blocks || status=$$?; \
	signoff sim crossings/crossings.toml $(CROSSING_SLICES) --samples 2 -j 3 --out build/crossings/slices || status=$$?; \
	exit $$status

# VDDA current of each block group over the staircase at tt, without mismatch,
# outside CI (about 30 CPU-minutes); figures in doc/notes/power-split.md
power-split:
	signoff validate power/power.toml
	signoff sim power/power.toml power_split --corner tt --samples 0 --out build/power_split

clean:
	rm -rf build/*.vvp

.PHONY: all build setup staircase test offset-sweep crossings power-split clean
