SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/stack_bias.toml
ARRAY_CONFIG := signoff/unit_array.toml
BLOCKS := benches/blocks/blocks.toml
RECORDS := benches/records/records.toml
BENCH ?= replica_loop
CORNER ?= tt
JOBS ?= 2
SAMPLE ?= 14
export TMPDIR ?= /tmp

SC_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
DECODER := build/decoder/thermo_decoder.spice

.PHONY: all build decoder layout picture test unit signoff pending blocks crossings stability-density drive-record inl-cause dwell datasheet stack logic flow model records clean

# MAIN JOB
all: build
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	@cat build/signoff/stack_bias.sim.function/spec/function/tt/post.log

build: decoder layout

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

# Both configurations run, and either one failing fails the target.
signoff: build
	status=0; \
	$(SIGNOFF) run $(ARRAY_CONFIG) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

pending:
	@echo "signoff/pending, the rows and parts not met or not built yet:"
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "(none)"

# DECODER TESTBENCHES AND FLOW
# Both write into build/logic and build/flow; signoff runs the same scripts in its own folders.
logic:
	bash benches/logic/run.sh

flow:
	bash flow/run.sh

# BLOCK TESTBENCHES
blocks: build
	$(SIGNOFF) sim $(BLOCKS) $(BENCH) --corner $(CORNER)

# CROSSINGS
# Run once outside CI, before the corners count as closed.
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_cold,ss_cold_rc_low,ff_hot_low_supply,ff_hot_rc_high,ff_hot_low_supply_rc_high,ff_cold,ff_cold_low_supply,ss_hot,ss_hot_high_supply
CROSSING_BENCHES := dac_levels decoder_truth range_match bias_startup replica_loop buffer_loop function stack settling powerup stability

# A missed row fails the target, but only after the table that lists it is written.
crossings: build
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/signoff/crossings; \
	status=$$?; \
	$(PYTHON) scripts/crossings_table.py $(CROSSINGS) build/signoff/crossings/spec/values.csv $$(git rev-parse --short HEAD) doc/crossings.md || exit 1; \
	exit $$status

# ONE-OFF CHECKS
# Not in CI: loop margins at 6 and 40 points a decade, every code, every corner.
stability-density: build
	$(SIGNOFF) sim $(BLOCKS) stability_density --corner tt,ss_cold,ff_hot -j $(JOBS)

# DRIVE RECORD
# Not in CI: both ranges at 0 and +3 dBm at every corner, each read over CI's window and 1 us
# later, written to doc/drive_record.md. Each corner runs two ngspice processes at a time, and
# DRIVE_JOBS corners run side by side.
DRIVE_RECORD := build/signoff/drive_record
DRIVE_CORNERS ?= tt,ss_cold,ff_hot
DRIVE_JOBS ?= 1

drive-record: build
	$(SIGNOFF) sim benches/drive_record.toml drive_record --corner $(DRIVE_CORNERS) -j $(DRIVE_JOBS) --out $(DRIVE_RECORD)
	COMMIT="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- design benches || echo ' with local changes')" \
	  $(PYTHON) benches/drive_record.py doc $(DRIVE_RECORD)/spec/drive_record $(DRIVE_CORNERS) doc/drive_record.md

# RECORDS
# A run is one sample and sample N takes seed N, so this runs samples 1 to SAMPLE and prints the last.
inl-cause: build
	$(SIGNOFF) sim $(RECORDS) inl_cause --corner $(CORNER) --samples $(SAMPLE) -j 2
	@grep -A64 '^range' build/signoff/records.sim.inl_cause/spec/inl_cause/$(CORNER)_sample_$(SAMPLE)/run.log

# STAIRCASE DWELL
# Not in CI: the linearity staircase with four times the dwell at every corner and sample of
# signoff's seeds, read at CI's dwell and at the end of each hold.
DWELL_RUN := build/signoff/dwell

dwell: build
	$(SIGNOFF) sim $(RECORDS) dwell --corner tt,ss_cold,ff_hot --samples 30 -j $(JOBS) --out $(DWELL_RUN)
	$(PYTHON) benches/records/dwell_table.py $(DWELL_RUN)/spec/dwell

# DATASHEET
# Not in CI: the nominal runs behind the plots, one at a time on two cores, then the plots and the
# results table. MISMATCH_RUN, MODEL_RUN and TABLE_RUNS take stamped folders of a whole sign-off run.
DATASHEET := doc/datasheet.md
DATASHEET_BENCHES := linearity settling ripple
DATASHEET_TOOLS := $(PYTHON) scripts/datasheet
MISMATCH_RUN ?=
MODEL_RUN ?=
TABLE_RUNS ?= $(foreach bench,$(DATASHEET_BENCHES),build/signoff/ds_$(bench))

datasheet: build
	for bench in $(DATASHEET_BENCHES); do \
	  commit=$$(git rev-parse --short HEAD) || exit 1; \
	  command="$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 -j 2 --out build/signoff/ds_$$bench"; \
	  $$command || exit 1; \
	  $(DATASHEET_TOOLS)/datasheet_runs.py stamp build/signoff/ds_$$bench --commit $$commit $$command || exit 1; \
	done
	$(DATASHEET_TOOLS)/datasheet_plots.py --linearity build/signoff/ds_linearity --settling build/signoff/ds_settling \
	  --ripple build/signoff/ds_ripple $(if $(MISMATCH_RUN),--mismatch $(MISMATCH_RUN)) $(if $(MODEL_RUN),--model $(MODEL_RUN)) --out doc/plots --datasheet $(DATASHEET)
	$(DATASHEET_TOOLS)/datasheet_table.py --config $(CONFIG) --config $(ARRAY_CONFIG) \
	  $(addprefix --run ,$(TABLE_RUNS)) --datasheet $(DATASHEET)

# MODEL PARAMETERS
# The committed parameter file comes from the model testbench's block runs at tt.
MODEL_PARAMS_RUN := build/signoff/model_tt

model: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(MODEL_PARAMS_RUN)
	$(PYTHON) benches/model/model_measure.py params $(MODEL_PARAMS_RUN)/spec/model/tt model/stack_bias_params.svh \
	  "block runs of make model at tt, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- design benches || echo ' with local changes')"

# MODEL RECORDS
# Not in CI: the model's block runs with mismatch at each corner, then 1,000 parameter draws
# through the model, written to doc/model_records.md.
MODEL_RECORDS := benches/records/model.toml
RECORD_CORNERS ?= tt,ss_cold,ff_hot
RECORD_SAMPLES ?= 30
RECORD_DRAWS ?= 1000
RECORD_SEED ?= 1
RECORD_JOBS ?= 1

records: build
	$(SIGNOFF) sim $(MODEL_RECORDS) model_blocks --corner $(RECORD_CORNERS) --samples $(RECORD_SAMPLES) -j $(RECORD_JOBS) --out build/signoff/model_records
	$(PYTHON) benches/records/model_records.py build/signoff/model_records/spec/model_blocks $(RECORD_CORNERS) \
	  $(RECORD_DRAWS) $(RECORD_SEED) doc/model_records.md "make records" \
	  "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- design benches model || echo ' with local changes')"

clean:
	rm -rf build
