# The zero trim on transistors

`make trim` (2026-12-25, 19:08 to 20:11 UTC, commit b4b7c75 with main's filter core merged):
`signoff sim signoff/rapdual.toml trim --corner tt --samples 3 --seed 6 -j 2`, the extracted
core, the logic in d_cosim, vin through 10 kOhm. Each run: rst_n, cal, the calibration (8
test-mode conversions), then 0.25 V and 0.75 V. Ideal codes 64 and 192.

| seed | vg - vcm in IDLE | N0 (8 counts) | cal busy | 0.25 V code, code_trim, count | 0.75 V code, code_trim, count | transient |
|---|---|---|---|---|---|---|
| 60001 | -2.594 mV | 286 (286..286) | 3976 us | 66, **64**, 222 | 193, **192**, 95 | 1823 s |
| 60002 | +3.355 mV | 291 (291..291) | 4080 us | 62, **65**, 226 | 190, **192**, 98 | 1879 s |
| 60003 | -2.127 mV | 286 (286..286) | 3984 us | 65, **63**, 223 | 193, **192**, 95 | 1927 s |

The trim takes 0.25 V from 62..66 (-2..+2) to 63..65 (-1..+1), and 0.75 V from 190..193 to
192 on all three; no error was flagged. The runs took 30 to 32 minutes each (analysis time as
ngspice reports it, two at a time on a shared machine), 62.6 minutes for the target.

Read with care: these transients are noiseless, so the 8 calibration counts are one integer
repeated and N0 keeps the count's own quantisation (the PRE_RD residue), up to one count,
which moves code_trim by up to (128 + N2)/416 = 0.85 count at 0.25 V. Seed 60002's +1 and
seed 60003's -1 are that. On silicon the decision noise (0.4 LSB rms budgeted) dithers the 8
counts and the mean resolves below a count; the model's draws, not these three runs, show that.
At 0.25 V the typical part reads 65 here too (`make convert VIN=0.25` on main gave code 65,
N2 223 at 19:00 UTC, after the filter landed; 64 before it), so part of each 0.25 V error is
not the op-amp's offset.

## How the three samples were chosen (a stand-in)

The brief asked for the seed with the largest |offset| of opamp_offset's 100. That run
(`signoff sim signoff/rapdual.toml opamp_offset --corner tt --samples 100`, 17:40 UTC) puts
only the 3-sigma figures in spec/values.csv (-3.3928 and 3.1402 mV); the samples' own values
are in their run logs: seed 21 has the largest, -3.133 mV (sigma 1.09 mV). It could not be
run in the trim deck:
- `signoff sim` runs sample i of `--seed S` as ngspice seed S*10000 + i, i from 1, and takes
  `--samples 0` or 2 or more; seed 21 exists only as the 21st sample of a 21-sample run (21
  transients of half an hour).
- A seed is not a part across decks: the kit draws mismatch in netlist order, so one seed in
  another netlist is another draw. Seed 170002 gave 1.012 mV in opamp_offset and -2.496 mV in
  the trim deck (before the merge).
Stand-in: the trim deck itself with `--at scan=1` stops in IDLE at 11 us and prints
vg - vcm, with the same netlist and so the same draw as a full run of that seed. 33 families
of 3 (`for s in $(seq 1 33); do signoff sim signoff/rapdual.toml trim --corner tt --at scan=1
--samples 3 --seed $s -j 1 --out build/trim_scan2/s$s; done`, 18:57 UTC, about 8 minutes)
gave 99 draws, mean 0.034 mV, sigma 1.09 mV (opamp_offset's: 1.09 mV). Family 6 holds the
largest of them, 60002 at +3.355 mV, and the second, 60001 at -2.594 mV; 60003 is -2.127 mV.
The same scan before main's filter core had its largest at 170002 (-2.496 mV): the core's
netlist moved every draw.
