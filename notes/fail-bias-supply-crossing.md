# Bias: 1.523 uA at ss, 1.9 V, 105 C against its 1.5 uA

Seen: bias_op at the crossing x_ss_hot (ss, 1.9 V, 105 C, res and cap low; a corner the lock
leaves out) gave bias_supply_ua = 1.5228 against the cell's 1.5 uA budget; 1.427 uA at ff_hot.

Cause: the cell's current is n*Vt*ln(8)/R in each of its four branches. At 105 C Vt is 26 %
above 27 C, the res-low corner takes R down, and the ss NMOS has the largest subthreshold slope
factor n, so ss (not ff) gives the most current: 0.381 uA a branch against 0.259 at tt.

Fix: the four res_high_po segments from 66 to 70 um (R 266 -> 282 kOhm at tt), about 6 % less
current everywhere: 1.435 uA at x_ss_hot, 1.345 uA at ff_hot, 0.975 uA at tt (bias_op). The op-amp
and comparator rows were rerun at the five corners with it (all met; the op-amp's phase margin
rose and its unity-gain frequency fell to 0.80 MHz at tt). The layout's resistor followed.
