# Op-amp: follower peaking of 16 dB, phase margin 14 deg (first sizing)

Seen: opamp_ac at tt on the first sizing (I9 = 0.25 uA, Cc = 1 pF, M6 = the mirror device
16/2.5, no C1): gain 91.8 dB, ugf 5.3 MHz, pm 13.8 deg, peaking 16 dB.

Cause: the current-buffer loop's two non-dominant poles were complex. With M6 short and
wide (for headroom), wT6 = gm6/C1 ~ 26 Mrad/s, four times the value that Table II's step 3
of "Design Procedure for Two-Stage CMOS Operational Amplifiers Employing Current Buffer"
(Mahattanakul) would give with a long L6; the pole-zero condition of its Section III,
gm9/(Cc + Cgs9) = gm6/C1, then asks for gm9 ~ 27 uS (I9 ~ 1 uA), not 7 uS.

Tried (scratch decks, tt, CL = 0.45 pF):
- I9 = 0.5 uA: pm 86 deg, but the mirror then carries 0.75 uA and the offset row gave
  9.25 mV (|mean| + 3 sigma, 100 samples): out.
- I1 = 0.5 uA with Cc = 2 pF: worse (pm -22 deg without C1), since gm9/Cc halves.
- I9 = 0.25 uA with an explicit C1 at o1 (0.3 / 0.6 / 0.9 / 1.2 pF): pm 63 / 64 / 59 / 55 deg.

Fix: C1 = 0.6 pF MIM from o1 to vdd (the role of Table II's long L6). opamp_ac then gave
pm 70.2 deg, ugf 1.32 MHz, gain 91.8 dB at tt; 61.9 deg, 80.5 dB at ss_cold; 76.3 deg at
ff_hot; opamp_offset 6.66 mV at tt.

## Second sizing: peaking from the pair's tail capacitance

Seen: with the mirror at 0.25 uA a side (buffers fed by PMOS sources), a pair of two
2.8/14 a side gave pm 62.6 deg at sf_cold and 1.0 dB of follower peaking at ff_hot_low;
a larger Cc (1.2 pF) gave pm 82.6 deg and still 0.66 dB of peaking at tt. The loop gain
flattened above 1 MHz (the buffer's zero gm9/Cc, 7 Mrad/s, below p3 = gm6/C1, 19 Mrad/s)
while its phase kept falling: a gain margin of only 7 dB.

Cause: the pair's tail capacitance. With inp held and inn driven, at high frequency the tail
stops following and the pair's whole signal goes through the mirror's slow pole (gm3/C(d1)).
An explicit 0.2 pF on the tail of a pair without peaking gave 0.6..0.9 dB.

Fix: the pair's area held at 58 um^2 a side (two 2.4/12); Cc 1.13 pF (23.6 um). opamp_ac: no peaking at
any of the five corners nor at fs (1.7 V, -40 C); pm 72.9 deg (sf_cold) .. 85.7 deg
(ss_cold), 74.6 deg at fs.
