SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/stack_bias.toml
BLOCKS := benches/blocks/blocks.toml
BENCH ?= replica_loop
CORNER ?= tt
export TMPDIR ?= /tmp

SC_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
DECODER := build/decoder/thermo_decoder.spice

.PHONY: all build decoder test unit signoff pending blocks stack layout picture clean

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

# UNIT ARRAY LAYOUT
# Magic writes into build/layout; a failed script leaves no GDS behind.
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/unit_array.gds

layout: $(LAYOUT)

$(LAYOUT): layout/unit_array.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/unit_array.tcl < /dev/null > unit_array.log 2>&1 || { cat unit_array.log; exit 1; }
	@test -s $@ || { cat build/layout/unit_array.log; echo "no GDS written"; exit 1; }
	@grep '^unit_array:' build/layout/unit_array.log

picture: $(LAYOUT)
	$(PYTHON_EXE) layout/plot_unit_array.py $(LAYOUT) doc/unit_array.png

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

clean:
	rm -rf build
