SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/stack_bias.toml
BLOCKS := benches/blocks/blocks.toml
RECORDS := benches/records/records.toml
BENCH ?= replica_loop
CORNER ?= tt
SAMPLE ?= 14
export TMPDIR ?= /tmp

SC_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
DECODER := build/decoder/thermo_decoder.spice

.PHONY: all build decoder test unit signoff pending blocks inl-cause stack clean

# MAIN JOB
all: build
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	@cat build/signoff/stack_bias.sim.function/spec/function/tt/post.log

build: decoder

# DECODER
decoder: $(DECODER)

build/decoder/thermo_decoder.json: rtl/thermo_decoder.sv scripts/synth_decoder.tcl
	mkdir -p build/decoder
	yosys -q -c scripts/synth_decoder.tcl

$(DECODER): build/decoder/thermo_decoder.json scripts/decoder_netlist.py
	$(PYTHON) scripts/decoder_netlist.py build/decoder/thermo_decoder.json $(SC_SPICE) $@

# GENERATED STACK
stack:
	$(PYTHON) scripts/write_pa_stack.py benches/pa_stack.spice

# TESTS
test: build
	$(MAKE) unit
	$(MAKE) signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending, the rows and parts not met or not built yet:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# BLOCK TESTBENCHES
blocks: build
	$(SIGNOFF) sim $(BLOCKS) $(BENCH) --corner $(CORNER)

# RECORDS
# A run is one sample and sample N takes seed N, so this runs samples 1 to SAMPLE and prints the last.
inl-cause: build
	$(SIGNOFF) sim $(RECORDS) inl_cause --corner $(CORNER) --samples $(SAMPLE) -j 2
	@grep -A64 '^range' build/signoff/records.sim.inl_cause/spec/inl_cause/$(CORNER)_sample_$(SAMPLE)/run.log

clean:
	rm -rf build
