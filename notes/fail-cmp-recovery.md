# Comparator: slow preamp recovery with its drawn wiring

Seen: cmp_tran on the comparator cut from the drawn core (extracted, capacitance only) made 3
wrong decisions of 12 at ss_cold: the +-1 mV decisions that come right after an input at
1.05 V or 1.52 V. The other four corners decided right; delays rose from 1.6..3.3 ns to
2.8..4.4 ns and the supply by about 0.12 uA a corner.

Cause: the preamp's output pole was set on the schematic by Cx = 48 fF (a 4.74 um MIM), sized
so that 72 % of a +-1 mV signal settles at ss_cold in the 450 ns after a saturating input. The
drawn xa and xb add 22.4 fF each (the pair's trunks and the loads' exits), 70 fF in all: the
preamp recovered too slowly.

Fix: the MIM is 3.6 x 3.6 um (28 fF: 2 fF/um^2 x 3.75^2), so MIM plus wiring is 50 fF, about the 48 fF it was sized for; the layout keeps
the plates' strapped edges where they were. Drawn core: DRC clean, LVS match. cmp_tran,
extracted comparator: 0 errors at all five corners, delay 2.8..4.9 ns, supply 0.79..1.33 uA.
Schematic (28 fF, no wiring): 0 errors at all five corners, supply 0.67..1.21 uA; its preamp
noise reads 175..206 uV, the drawn one 119..160 uV. cmp_offset 2.72 mV (30 seeds, tt).
