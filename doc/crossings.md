# Crossings

Written by scripts/crossings_table.py from `make crossings` at commit eaa4ec9: each block's shortest
testbench and the whole-circuit function, stack and settling testbenches, at ss_cold (slow and cold at both
low supplies) and at the crossings of benches/crossings.toml. A block row's bound is the block's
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
| thermo_decoder | decoder_truth | ss_cold | decoder_truth.failures | 0  | at most 0 | met, schematic |
| thermo_decoder | decoder_truth | ss_cold_rc_low | decoder_truth.failures | 0  | at most 0 | met, schematic |
| thermo_decoder | decoder_truth | ff_hot_low_supply | decoder_truth.failures | 0  | at most 0 | met, schematic |
| thermo_decoder | decoder_truth | ff_hot_rc_high | decoder_truth.failures | 0  | at most 0 | met, schematic |
| thermo_decoder | decoder_truth | ff_hot_low_supply_rc_high | decoder_truth.failures | 0  | at most 0 | met, schematic |
| range_mirror | range_match | ss_cold | range_match.gain_low | 4.023  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ss_cold_rc_low | range_match.gain_low | 4.025  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ff_hot_low_supply | range_match.gain_low | 4.029  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ff_hot_rc_high | range_match.gain_low | 4.036  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ff_hot_low_supply_rc_high | range_match.gain_low | 4.027  | at least 3.68, at most 4.32 | met, schematic |
| range_mirror | range_match | ss_cold | range_match.gain_high | 16.09  | at least 14.72, at most 17.28 | met, schematic |
| range_mirror | range_match | ss_cold_rc_low | range_match.gain_high | 16.09  | at least 14.72, at most 17.28 | met, schematic |
| range_mirror | range_match | ff_hot_low_supply | range_match.gain_high | 16.11  | at least 14.72, at most 17.28 | met, schematic |
| range_mirror | range_match | ff_hot_rc_high | range_match.gain_high | 16.14  | at least 14.72, at most 17.28 | met, schematic |
| range_mirror | range_match | ff_hot_low_supply_rc_high | range_match.gain_high | 16.1  | at least 14.72, at most 17.28 | met, schematic |
| bias_mirrors | bias_startup | ss_cold | bias_startup.ils_settle_us | 0.6057 us | at most 1 | met, schematic |
| bias_mirrors | bias_startup | ss_cold_rc_low | bias_startup.ils_settle_us | 0.6072 us | at most 1 | met, schematic |
| bias_mirrors | bias_startup | ff_hot_low_supply | bias_startup.ils_settle_us | 0.6427 us | at most 1 | met, schematic |
| bias_mirrors | bias_startup | ff_hot_rc_high | bias_startup.ils_settle_us | 0.6392 us | at most 1 | met, schematic |
| bias_mirrors | bias_startup | ff_hot_low_supply_rc_high | bias_startup.ils_settle_us | 0.6409 us | at most 1 | met, schematic |
| replica | replica_loop | ss_cold | replica_loop.code1_mc_margin_mv | 1117 mV | at least 50 | met, schematic |
| replica | replica_loop | ss_cold_rc_low | replica_loop.code1_mc_margin_mv | 1005 mV | at least 50 | met, schematic |
| replica | replica_loop | ff_hot_low_supply | replica_loop.code1_mc_margin_mv | 562.3 mV | at least 50 | met, schematic |
| replica | replica_loop | ff_hot_rc_high | replica_loop.code1_mc_margin_mv | 441.2 mV | at least 50 | met, schematic |
| replica | replica_loop | ff_hot_low_supply_rc_high | replica_loop.code1_mc_margin_mv | 679.8 mV | at least 50 | met, schematic |
| buffer | buffer_loop | ss_cold | buffer_loop.pm_min_deg | 85.19 deg | at least 55 | met, schematic |
| buffer | buffer_loop | ss_cold_rc_low | buffer_loop.pm_min_deg | 77.41 deg | at least 55 | met, schematic |
| buffer | buffer_loop | ff_hot_low_supply | buffer_loop.pm_min_deg | 73.9 deg | at least 55 | met, schematic |
| buffer | buffer_loop | ff_hot_rc_high | buffer_loop.pm_min_deg | 82.33 deg | at least 55 | met, schematic |
| buffer | buffer_loop | ff_hot_low_supply_rc_high | buffer_loop.pm_min_deg | 82.14 deg | at least 55 | met, schematic |
| whole circuit | function | ss_cold | function.code_error_pct | 0.6092 % of FS | at most 8 | met, schematic |
| whole circuit | function | ss_cold_rc_low | function.code_error_pct | 1.035 % of FS | at most 8 | met, schematic |
| whole circuit | function | ff_hot_low_supply | function.code_error_pct | 2.848 % of FS | at most 8 | met, schematic |
| whole circuit | function | ff_hot_rc_high | function.code_error_pct | 4.6 % of FS | at most 8 | met, schematic |
| whole circuit | function | ff_hot_low_supply_rc_high | function.code_error_pct | 2.013 % of FS | at most 8 | met, schematic |
| whole circuit | stack | ss_cold | stack.vds_error_pct | 13.82 % | at most 20 | met, schematic |
| whole circuit | stack | ss_cold_rc_low | stack.vds_error_pct | 13.82 % | at most 20 | met, schematic |
| whole circuit | stack | ff_hot_low_supply | stack.vds_error_pct | 8.221 % | at most 20 | met, schematic |
| whole circuit | stack | ff_hot_rc_high | stack.vds_error_pct | 7.255 % | at most 20 | met, schematic |
| whole circuit | stack | ff_hot_low_supply_rc_high | stack.vds_error_pct | 8.182 % | at most 20 | met, schematic |
| whole circuit | settling | ss_cold | settling.settle_us | 2.875 us | at most 5 | met, schematic |
| whole circuit | settling | ss_cold_rc_low | settling.settle_us | 1.76 us | at most 5 | met, schematic |
| whole circuit | settling | ff_hot_low_supply | settling.settle_us | 1.999 us | at most 5 | met, schematic |
| whole circuit | settling | ff_hot_rc_high | settling.settle_us | 3.264 us | at most 5 | met, schematic |
| whole circuit | settling | ff_hot_low_supply_rc_high | settling.settle_us | 3.239 us | at most 5 | met, schematic |

0 of 50 results missed.
