# Input multiplexer: off-channel leakage at 1.7 V and 105 C

Seen: the crossing x_fs_hot_low (fs, 1.7 V, 105 C) gave sw_ron's inmux Ron as 19.76 kOhm, and
over most of the sweep as negative (rfar above vin): more current flowed into rfar than the
bench's 56 nA drew. A scratch deck (vin 0.75 V through 10 kOhm, rfar loaded by 20 MOhm to vcm)
put the error at rfar while integrating vin at 2.96 mV at ff_hot_low (a locked corner: +0.8 LSB)
and 6.68 mV at x_fs_hot_low; at ff_hot (1.9 V) it was 0.23 mV.

Cause: every switch was lvt. The REF channel's PMOS, off, has its gate at vdd and its source at
vrefp = 1.625 V: 75 mV of off bias at vdd = 1.7 V (275 mV at 1.9 V, hence the supply
dependence). At 105 C it leaked 256 nA (564 nA at fs) into rfar, which flowed out through the
IN switch and the 10 kOhm source.

Fix: GND and REF channels on standard devices (they pass 0 V and 1.625 V, where a standard
device has full gate drive); the IN channel keeps lvt, since with a standard PMOS its Ron reached
63 kOhm at 1.0 V at ss_cold. The IN channel's lvt PMOS still leaks from rfar into vin during the
run-down, through the REF switch: REF's PMOS went from 4 to 16 um. Run-up error 0.22 mV and
run-down error -0.14 mV at ff_hot_low, 0.22 / -0.29 mV at x_fs_hot_low; Ron 4.11 kOhm worst at
ss_cold, break-before-make 0.12 ns or more (sw_ron). Own rows inmux_runup_error and
inmux_rundown_error (within 0.5 mV) keep it.

Left: during the run-down the vin pin sources up to 0.24 uA (0.54 uA at fs, 1.7 V, 105 C) of
that leakage into the signal source; a divider of 10 kOhm moves by 2.4 (5.4) mV and recovers
before the next run-up.
