# Model: PRE_RD two clocks short of the transistors (comparator kickback)

Seen: the model bench at tt (2026-12-25) gave the same code as the transistor conversion at
0.75 V (192, N2 = 96) but a PRE_RD of 56 clocks against the transistors' 58; 56 against 58
at ss_cold, 57 against 58 at sf_cold, 56 against 57 at ff_hot and ff_hot_low.

Analysis: convert's waveform (convert_wave.txt, every 0.5 us) against the model's trace at
tt. The integrator's state vx = out - vg agrees within 0.04 mV from GND_INT to the end of
PRE_RD (2.287 / 2.268 mV at 15 us, 44.737 / 44.736 mV at 40 us, 2.841 / 2.859 mV at 90 us),
so the currents, the reset and the multiplexer's injection are right. out and vg, though,
both carry the comparator's clocked kickback: vg reads -2.6 / +1.5 / +1.4 / -1.2 mV at the
quarter clocks (its time average over 3 us stays at -0.012 mV, the DC offset). The
comparator decides on out at the falling edge, where the kickback's share is about -1.5 mV.
The bench read the trip as out - vcm at the edge (+0.08 mV at tt), and the model compared it
with out from the DC table (no kickback): the model tripped 1.5 mV of vx early, about
two clocks at 0.83 mV a clock. Both trips move alike, so codes did not change.

Fix: the comparator deck writes vg too, and the trip is read as the op-amp table's out at
the state vx = out - vg at the deciding edge (the kickback's share at the decision is then
in the trip, as the comparator's offset is). tt then gave a trip of -1.393 mV and PRE_RD 58
against 58; inl_lsb 0.013952 (0.013944 before), offset_lsb +0.224 (-0.017 before: the
PRE_RD residue moved), code 192 against 192.
