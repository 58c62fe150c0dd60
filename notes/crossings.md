# Crossings: the corners the lock leaves out

Each block's shortest bench, run once outside CI on the schematic with the final block sizes
(2026-12-25), at six corners that the specification's ranges allow and the lock leaves out;
they are defined in `signoff/crossings.toml` and run as `signoff sim signoff/crossings.toml
BENCH --corner NAME`. Benches: bias_op, bias_startup, opamp_ac, opamp_ol, cmp_tran, sw_ron,
rstsw_leak, rc_value. Rows and limits are those of `signoff/rapdual.toml`.

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| x_ss_hot | ss | 1.9 V | 105 C | low |
| x_fs_cold | fs | 1.7 V | -40 C | high |
| x_ss_cold_rlow | ss | 1.7 V | -40 C | low |
| x_ff_hot_rhigh | ff | 1.9 V | 105 C | high |
| x_fs_hot_low | fs | 1.7 V | 105 C | low |
| x_sf_hot | sf | 1.9 V | 105 C | high |

What the first pass found, and what was mended (each with its own note):
- bias_supply missed at x_ss_hot: 1.523 uA against 1.5 uA. Mended in the bias cell (resistor
  segments 66 -> 70 um): 1.435 uA.
- inmux_ron read 19.76 kOhm at x_fs_hot_low, and negative over most of the sweep: off-channel
  leakage of lvt PMOS devices at vrefp, 6.7 mV of error at rfar (2.96 mV at the locked corner
  ff_hot_low). Mended in the multiplexer (note "Input multiplexer: off-channel leakage at 1.7 V
  and 105 C"); the cases are kept as the own rows inmux_runup_error and inmux_rundown_error.

After the mends, every row is met at every crossing but rc_time_constant, the own row that is
pending with its analysis (RC spans 374.9 to 915 us with the resistor's temperature
coefficient restored). The figures (units as in the rows):

| row | x_ss_hot | x_fs_cold | x_ss_cold_rlow | x_ff_hot_rhigh | x_fs_hot_low | x_sf_hot |
|---|---|---|---|---|---|---|
| bias_line | 0.7565 | 1.171 | 1.192 | 0.7664 | 0.7936 | 0.7493 |
| bias_startup | 1 | 1 | 1 | 1 | 1 | 1 |
| bias_supply | 1.435 | 0.6825 | 0.9493 | 1.001 | 1.371 | 1.034 |
| cmp_decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_delay | 1.89 | 2.794 | 3.187 | 1.652 | 2.05 | 1.905 |
| cmp_supply | 1.26 | 0.6562 | 0.8532 | 0.9488 | 1.185 | 0.9697 |
| follower_peaking | 0 | 0 | 0 | 0 | 0 | 0 |
| inmux_break_before_make | 0.1597 | 0.2401 | 0.2922 | 0.119 | 0.192 | 0.1188 |
| inmux_ron | 2.219 | 2.228 | 4.112 | 1.615 | 2.231 | 2.053 |
| inmux_rundown_error | -0.01545 | -0.01219 | -0.01412 | -0.01505 | -0.2887 | -0.01589 |
| inmux_runup_error | 0.2188 | 0.2179 | 0.23 | 0.2102 | 0.2218 | 0.215 |
| opamp_gain_over_swing | 93.64 | 86.96 | 86.59 | 92.09 | 84.5 | 92.17 |
| opamp_pair_vds | 0.6371 | 0.2882 | 0.2261 | 0.6343 | 0.4972 | 0.5747 |
| opamp_supply | 2.492 | 1.184 | 1.645 | 1.744 | 2.379 | 1.801 |
| opamp_swing_high | 1.75 | 1.63 | 1.625 | 1.75 | 1.605 | 1.75 |
| opamp_swing_low | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |
| open_loop_gain | 99.83 | 97.32 | 97.02 | 98.85 | 98.28 | 98.88 |
| phase_margin | 77.81 | 83.89 | 70.88 | 90.73 | 77.77 | 90.58 |
| phase_margin_aim | 77.81 | 83.89 | 70.88 | 90.73 | 77.77 | 90.58 |
| rc_time_constant | 374.9 MISSED | 915 MISSED | 524 | 625.3 | 374.9 MISSED | 625.3 |
| rint_noise | 1 | 1.001 | 1.001 | 1 | 1 | 1 |
| rint_tempco_cold | 16.76 | 18.79 | 16.76 | 18.79 | 16.76 | 18.79 |
| rint_tempco_hot | -16.45 | -18.81 | -16.45 | -18.81 | -16.45 | -18.81 |
| rstsw_leakage | 2.542 | 0.55 | 0.55 | 2.542 | 2.742 | 2.542 |
| rstsw_ron | 9.322 | 6.801 | 10.37 | 6.362 | 8.359 | 7.999 |

Thinnest margins here: phase margin 70.9 deg at x_ss_cold_rlow (schematic; the row is 60 deg,
the aim 65 deg), opamp pair Vds 0.226 V at x_ss_cold_rlow (row 0.10 V), inmux run-down error
-0.29 mV at x_fs_hot_low (row 0.5 mV), bias supply 1.435 uA at x_ss_hot (row 1.5 uA).
