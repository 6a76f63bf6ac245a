# Run from the project root: yosys -q -c scripts/synth_decoder.tcl
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

yosys read_slang rtl/thermo_decoder.sv --top thermo_decoder
yosys hierarchy -check -top thermo_decoder
yosys synth -flatten -top thermo_decoder

# MAPPING
# The low-power cells are kept out because their extra supply pins have no place in the
# decoder's port list; every other cell of this Liberty file has a kit SPICE subcircuit.
yosys read_liberty -lib $liberty
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt_clean -purge

# An output that equals an input (therm[3] is code[2]) gets a buffer, since a SPICE
# subcircuit cannot join two of its ports without a device.
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys check -assert

yosys tee -o build/decoder/synth_stat.txt stat -liberty $liberty
yosys write_json build/decoder/thermo_decoder.json
