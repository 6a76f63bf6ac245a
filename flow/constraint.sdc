current_design thermo_decoder

# VIRTUAL CLOCK
# The code pins are static, so a slow virtual clock only bounds the decoder's delay and keeps
# its paths timed at both corners.
set period 10.0
create_clock -name code_clock -period $period

set input_pins [all_inputs]
set output_pins [all_outputs]

# PIN BUDGETS
set_input_delay -max 2.0 -clock code_clock $input_pins
set_input_delay -min 0.0 -clock code_clock $input_pins
set_output_delay -max 2.0 -clock code_clock $output_pins
set_output_delay -min 0.0 -clock code_clock $output_pins

# LOADS
# Each output drives one steering switch's input inverter and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $input_pins
set_load 0.01 $output_pins

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
