# Crossings

Written by scripts/crossings_table.py from `make crossings` at commit d6da382: each block's shortest
testbench and the whole-circuit function, stack, settling, power-up and stability testbenches, at
ss_cold (slow and cold at both low supplies) and at the crossings of benches/crossings.toml. A block
row's bound is the block's
share of a row of the specification or of the project, as the configuration gives it. The last
word of a result is the view that signoff names: 'schematic' while any block of the run is a
schematic. The unit array is the extracted layout in every run that holds it.

| Block | Testbench | Crossing | Figure | Value | Limit | Result |
|---|---|---|---|---|---|---|
| unit_array, steer_switch | dac_levels | ss_cold | dac_levels.fs_error_pct | 0.6245 % | at least -8, at most 8 | met, schematic |
| unit_array, steer_switch | dac_levels | ss_cold_rc_low | dac_levels.fs_error_pct | 0.6392 % | at least -8, at most 8 | met, schematic |
| unit_array, steer_switch | dac_levels | ff_hot_low_supply | dac_levels.fs_error_pct | 1.331 % | at least -8, at most 8 | met, schematic |
| unit_array, steer_switch | dac_levels | ff_hot_rc_high | dac_levels.fs_error_pct | 1.744 % | at least -8, at most 8 | met, schematic |
| unit_array, steer_switch | dac_levels | ff_hot_low_supply_rc_high | dac_levels.fs_error_pct | 1.265 % | at least -8, at most 8 | met, schematic |
| unit_array, steer_switch | dac_levels | ff_cold | dac_levels.fs_error_pct | 1.435 % | at least -8, at most 8 | met, schematic |
| unit_array, steer_switch | dac_levels | ff_cold_low_supply | dac_levels.fs_error_pct | 0.9248 % | at least -8, at most 8 | met, schematic |
| unit_array, steer_switch | dac_levels | ss_hot | dac_levels.fs_error_pct | 0.9407 % | at least -8, at most 8 | met, schematic |
| unit_array, steer_switch | dac_levels | ss_hot_high_supply | dac_levels.fs_error_pct | 1.46 % | at least -8, at most 8 | met, schematic |
| thermo_decoder | decoder_truth | ss_cold | decoder_truth.failures | 0  | at most 0 | met, schematic |
| thermo_decoder | decoder_truth | ss_cold_rc_low | decoder_truth.failures | 0  | at most 0 | met, schematic |
| thermo_decoder | decoder_truth | ff_hot_low_supply | decoder_truth.failures | 0  | at most 0 | met, schematic |
| thermo_decoder | decoder_truth | ff_hot_rc_high | decoder_truth.failures | 0  | at most 0 | met, schematic |
| thermo_decoder | decoder_truth | ff_hot_low_supply_rc_high | decoder_truth.failures | 0  | at most 0 | met, schematic |
| thermo_decoder | decoder_truth | ff_cold | decoder_truth.failures | 0  | at most 0 | met, schematic |
| thermo_decoder | decoder_truth | ff_cold_low_supply | decoder_truth.failures | 0  | at most 0 | met, schematic |
| thermo_decoder | decoder_truth | ss_hot | decoder_truth.failures | 0  | at most 0 | met, schematic |
| thermo_decoder | decoder_truth | ss_hot_high_supply | decoder_truth.failures | 0  | at most 0 | met, schematic |
| range_mirror | range_match | ss_cold | range_match.gain_low | 4.023  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ss_cold_rc_low | range_match.gain_low | 4.025  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ff_hot_low_supply | range_match.gain_low | 4.029  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ff_hot_rc_high | range_match.gain_low | 4.036  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ff_hot_low_supply_rc_high | range_match.gain_low | 4.027  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ff_cold | range_match.gain_low | 4.036  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ff_cold_low_supply | range_match.gain_low | 4.026  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ss_hot | range_match.gain_low | 4.022  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ss_hot_high_supply | range_match.gain_low | 4.03  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ss_cold | range_match.gain_high | 16.09  | at least 14.72, at most 17.28 | met, schematic |
| range_mirror | range_match | ss_cold_rc_low | range_match.gain_high | 16.09  | at least 14.72, at most 17.28 | met, schematic |
| range_mirror | range_match | ff_hot_low_supply | range_match.gain_high | 16.11  | at least 14.72, at most 17.28 | met, schematic |
| range_mirror | range_match | ff_hot_rc_high | range_match.gain_high | 16.14  | at least 14.72, at most 17.28 | met, schematic |
| range_mirror | range_match | ff_hot_low_supply_rc_high | range_match.gain_high | 16.1  | at least 14.72, at most 17.28 | met, schematic |
| range_mirror | range_match | ff_cold | range_match.gain_high | 16.15  | at least 14.72, at most 17.28 | met, schematic |
| range_mirror | range_match | ff_cold_low_supply | range_match.gain_high | 16.1  | at least 14.72, at most 17.28 | met, schematic |
| range_mirror | range_match | ss_hot | range_match.gain_high | 16.08  | at least 14.72, at most 17.28 | met, schematic |
| range_mirror | range_match | ss_hot_high_supply | range_match.gain_high | 16.12  | at least 14.72, at most 17.28 | met, schematic |
| bias_mirrors | bias_startup | ss_cold | bias_startup.ils_settle_us | 0.6057 us | at most 1 | met, schematic |
| bias_mirrors | bias_startup | ss_cold_rc_low | bias_startup.ils_settle_us | 0.6072 us | at most 1 | met, schematic |
| bias_mirrors | bias_startup | ff_hot_low_supply | bias_startup.ils_settle_us | 0.6427 us | at most 1 | met, schematic |
| bias_mirrors | bias_startup | ff_hot_rc_high | bias_startup.ils_settle_us | 0.6392 us | at most 1 | met, schematic |
| bias_mirrors | bias_startup | ff_hot_low_supply_rc_high | bias_startup.ils_settle_us | 0.6409 us | at most 1 | met, schematic |
| bias_mirrors | bias_startup | ff_cold | bias_startup.ils_settle_us | 0.4998 us | at most 1 | met, schematic |
| bias_mirrors | bias_startup | ff_cold_low_supply | bias_startup.ils_settle_us | 0.5493 us | at most 1 | met, schematic |
| bias_mirrors | bias_startup | ss_hot | bias_startup.ils_settle_us | 0.7143 us | at most 1 | met, schematic |
| bias_mirrors | bias_startup | ss_hot_high_supply | bias_startup.ils_settle_us | 0.7057 us | at most 1 | met, schematic |
| replica | replica_loop | ss_cold | replica_loop.code1_mc_margin_mv | 910.7 mV | at least 50 | met, schematic |
| replica | replica_loop | ss_cold_rc_low | replica_loop.code1_mc_margin_mv | 910.2 mV | at least 50 | met, schematic |
| replica | replica_loop | ff_hot_low_supply | replica_loop.code1_mc_margin_mv | 889.8 mV | at least 50 | met, schematic |
| replica | replica_loop | ff_hot_rc_high | replica_loop.code1_mc_margin_mv | 1156 mV | at least 50 | met, schematic |
| replica | replica_loop | ff_hot_low_supply_rc_high | replica_loop.code1_mc_margin_mv | 901.6 mV | at least 50 | met, schematic |
| replica | replica_loop | ff_cold | replica_loop.code1_mc_margin_mv | 999.8 mV | at least 50 | met, schematic |
| replica | replica_loop | ff_cold_low_supply | replica_loop.code1_mc_margin_mv | 908.3 mV | at least 50 | met, schematic |
| replica | replica_loop | ss_hot | replica_loop.code1_mc_margin_mv | 966.2 mV | at least 50 | met, schematic |
| replica | replica_loop | ss_hot_high_supply | replica_loop.code1_mc_margin_mv | 1170 mV | at least 50 | met, schematic |
| buffer | buffer_loop | ss_cold | buffer_loop.pm_min_deg | 85.19 deg | at least 55 | met, schematic |
| buffer | buffer_loop | ss_cold_rc_low | buffer_loop.pm_min_deg | 77.41 deg | at least 55 | met, schematic |
| buffer | buffer_loop | ff_hot_low_supply | buffer_loop.pm_min_deg | 73.9 deg | at least 55 | met, schematic |
| buffer | buffer_loop | ff_hot_rc_high | buffer_loop.pm_min_deg | 82.33 deg | at least 55 | met, schematic |
| buffer | buffer_loop | ff_hot_low_supply_rc_high | buffer_loop.pm_min_deg | 82.14 deg | at least 55 | met, schematic |
| buffer | buffer_loop | ff_cold | buffer_loop.pm_min_deg | 77.55 deg | at least 55 | met, schematic |
| buffer | buffer_loop | ff_cold_low_supply | buffer_loop.pm_min_deg | 77.38 deg | at least 55 | met, schematic |
| buffer | buffer_loop | ss_hot | buffer_loop.pm_min_deg | 82.17 deg | at least 55 | met, schematic |
| buffer | buffer_loop | ss_hot_high_supply | buffer_loop.pm_min_deg | 82.39 deg | at least 55 | met, schematic |
| whole circuit | function | ss_cold | function.code_error_pct | 1.884 % of FS | at most 8 | met, schematic |
| whole circuit | function | ss_cold_rc_low | function.code_error_pct | 2.043 % of FS | at most 8 | met, schematic |
| whole circuit | function | ff_hot_low_supply | function.code_error_pct | 2.62 % of FS | at most 8 | met, schematic |
| whole circuit | function | ff_hot_rc_high | function.code_error_pct | 2.885 % of FS | at most 8 | met, schematic |
| whole circuit | function | ff_hot_low_supply_rc_high | function.code_error_pct | 2.35 % of FS | at most 8 | met, schematic |
| whole circuit | function | ff_cold | function.code_error_pct | 3.133 % of FS | at most 8 | met, schematic |
| whole circuit | function | ff_cold_low_supply | function.code_error_pct | 2.583 % of FS | at most 8 | met, schematic |
| whole circuit | function | ss_hot | function.code_error_pct | 1.939 % of FS | at most 8 | met, schematic |
| whole circuit | function | ss_hot_high_supply | function.code_error_pct | 2.56 % of FS | at most 8 | met, schematic |
| whole circuit | stack | ss_cold | stack.vds_error_pct | 16.19 % | at most 20 | met, schematic |
| whole circuit | stack | ss_cold_rc_low | stack.vds_error_pct | 16.2 % | at most 20 | met, schematic |
| whole circuit | stack | ff_hot_low_supply | stack.vds_error_pct | 7.684 % | at most 20 | met, schematic |
| whole circuit | stack | ff_hot_rc_high | stack.vds_error_pct | 16.99 % | at most 20 | met, schematic |
| whole circuit | stack | ff_hot_low_supply_rc_high | stack.vds_error_pct | 7.672 % | at most 20 | met, schematic |
| whole circuit | stack | ff_cold | stack.vds_error_pct | 14.66 % | at most 20 | met, schematic |
| whole circuit | stack | ff_cold_low_supply | stack.vds_error_pct | 8.695 % | at most 20 | met, schematic |
| whole circuit | stack | ss_hot | stack.vds_error_pct | 13.21 % | at most 20 | met, schematic |
| whole circuit | stack | ss_hot_high_supply | stack.vds_error_pct | 10.87 % | at most 20 | met, schematic |
| whole circuit | settling | ss_cold | settling.settle_us | 2.878 us | at most 5 | met, schematic |
| whole circuit | settling | ss_cold_rc_low | settling.settle_us | 1.761 us | at most 5 | met, schematic |
| whole circuit | settling | ff_hot_low_supply | settling.settle_us | 2 us | at most 5 | met, schematic |
| whole circuit | settling | ff_hot_rc_high | settling.settle_us | 3.259 us | at most 5 | met, schematic |
| whole circuit | settling | ff_hot_low_supply_rc_high | settling.settle_us | 3.243 us | at most 5 | met, schematic |
| whole circuit | settling | ff_cold | settling.settle_us | 1.838 us | at most 5 | met, schematic |
| whole circuit | settling | ff_cold_low_supply | settling.settle_us | 1.828 us | at most 5 | met, schematic |
| whole circuit | settling | ss_hot | settling.settle_us | 3.158 us | at most 5 | met, schematic |
| whole circuit | settling | ss_hot_high_supply | settling.settle_us | 3.165 us | at most 5 | met, schematic |
| whole circuit | powerup | ss_cold | powerup.device_max_v | 1.645 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ss_cold_rc_low | powerup.device_max_v | 1.729 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ff_hot_low_supply | powerup.device_max_v | 1.78 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ff_hot_rc_high | powerup.device_max_v | 1.98 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ff_hot_low_supply_rc_high | powerup.device_max_v | 1.758 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ff_cold | powerup.device_max_v | 1.981 V | at most 1.98 | missed, schematic |
| whole circuit | powerup | ff_cold_low_supply | powerup.device_max_v | 1.699 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ss_hot | powerup.device_max_v | 1.756 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ss_hot_high_supply | powerup.device_max_v | 1.987 V | at most 1.98 | missed, schematic |
| whole circuit | powerup | ss_cold | powerup.pa_device_max_v | 1.645 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ss_cold_rc_low | powerup.pa_device_max_v | 1.729 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ff_hot_low_supply | powerup.pa_device_max_v | 1.78 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ff_hot_rc_high | powerup.pa_device_max_v | 1.757 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ff_hot_low_supply_rc_high | powerup.pa_device_max_v | 1.758 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ff_cold | powerup.pa_device_max_v | 1.868 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ff_cold_low_supply | powerup.pa_device_max_v | 1.699 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ss_hot | powerup.pa_device_max_v | 1.756 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ss_hot_high_supply | powerup.pa_device_max_v | 1.872 V | at most 1.98 | met, schematic |
| whole circuit | powerup | ss_cold | powerup.stack_peak_ma | 16.31 mA | at most 20 | met, schematic |
| whole circuit | powerup | ss_cold_rc_low | powerup.stack_peak_ma | 16.33 mA | at most 20 | met, schematic |
| whole circuit | powerup | ff_hot_low_supply | powerup.stack_peak_ma | 16.39 mA | at most 20 | met, schematic |
| whole circuit | powerup | ff_hot_rc_high | powerup.stack_peak_ma | 16.44 mA | at most 20 | met, schematic |
| whole circuit | powerup | ff_hot_low_supply_rc_high | powerup.stack_peak_ma | 16.36 mA | at most 20 | met, schematic |
| whole circuit | powerup | ff_cold | powerup.stack_peak_ma | 16.5 mA | at most 20 | met, schematic |
| whole circuit | powerup | ff_cold_low_supply | powerup.stack_peak_ma | 16.42 mA | at most 20 | met, schematic |
| whole circuit | powerup | ss_hot | powerup.stack_peak_ma | 16.31 mA | at most 20 | met, schematic |
| whole circuit | powerup | ss_hot_high_supply | powerup.stack_peak_ma | 16.39 mA | at most 20 | met, schematic |
| whole circuit | stability | ss_cold | stability.buffer_pm_deg | 85.01 deg | at least 55 | met, schematic |
| whole circuit | stability | ss_cold_rc_low | stability.buffer_pm_deg | 76.93 deg | at least 55 | met, schematic |
| whole circuit | stability | ff_hot_low_supply | stability.buffer_pm_deg | 73.53 deg | at least 55 | met, schematic |
| whole circuit | stability | ff_hot_rc_high | stability.buffer_pm_deg | 82.19 deg | at least 55 | met, schematic |
| whole circuit | stability | ff_hot_low_supply_rc_high | stability.buffer_pm_deg | 81.9 deg | at least 55 | met, schematic |
| whole circuit | stability | ff_cold | stability.buffer_pm_deg | 77.17 deg | at least 55 | met, schematic |
| whole circuit | stability | ff_cold_low_supply | stability.buffer_pm_deg | 76.93 deg | at least 55 | met, schematic |
| whole circuit | stability | ss_hot | stability.buffer_pm_deg | 81.89 deg | at least 55 | met, schematic |
| whole circuit | stability | ss_hot_high_supply | stability.buffer_pm_deg | 82.19 deg | at least 55 | met, schematic |
| whole circuit | stability | ss_cold | stability.replica_pm_deg | 68.4 deg | at least 55 | met, schematic |
| whole circuit | stability | ss_cold_rc_low | stability.replica_pm_deg | 65.1 deg | at least 55 | met, schematic |
| whole circuit | stability | ff_hot_low_supply | stability.replica_pm_deg | 67.08 deg | at least 55 | met, schematic |
| whole circuit | stability | ff_hot_rc_high | stability.replica_pm_deg | 72.34 deg | at least 55 | met, schematic |
| whole circuit | stability | ff_hot_low_supply_rc_high | stability.replica_pm_deg | 70.05 deg | at least 55 | met, schematic |
| whole circuit | stability | ff_cold | stability.replica_pm_deg | 68.65 deg | at least 55 | met, schematic |
| whole circuit | stability | ff_cold_low_supply | stability.replica_pm_deg | 65.84 deg | at least 55 | met, schematic |
| whole circuit | stability | ss_hot | stability.replica_pm_deg | 68.21 deg | at least 55 | met, schematic |
| whole circuit | stability | ss_hot_high_supply | stability.replica_pm_deg | 71.05 deg | at least 55 | met, schematic |

2 of 135 results missed.
The note on the crossings gives the cause of each miss.
