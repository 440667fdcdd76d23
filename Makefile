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
	python3 -m pip install --quiet --no-cache-dir numpy pytest

# pytest, then signoff whole, then the open items; signoff's verdict sets the exit code
test: all
	python3 -m pytest -q tests
	status=0; signoff run signoff/ancsub.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build/*.vvp

.PHONY: all build setup test clean
