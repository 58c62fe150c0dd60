# comparator: the clocked comparator

The derivations behind `netlist/comparator.spice`, whose devices carry the short reasons for their sizes.

comparator: the clocked comparator of Rapdual.

inp = integrator output, inn = vcm; out = 1 when inp > inn.
Continuous NMOS-input preamp (gain ~7.2, res_high_po loads) -> StrongARM latch -> inverters ->
NOR SR latch (equal in function to a NAND SR latch on the non-inverted outputs).
Clock: the latch evaluates while clk is LOW (clkb = not clk drives the tail and the resets), so
it decides on the falling edge of clk and precharges while clk is high; the SR latch holds the
decision through the next rising edge, where the logic samples out.
ib: sourced by the bias cell (PTAT over its res_high_po resistor Rb = 282 kOhm; 0.244 uA at tt,
0.176 ss_cold, 0.230 sf_cold, 0.336 ff_hot, 0.331 ff_hot_low) into the NMOS diode Mib here;
the preamp tail is 3 x ib (0.73 uA at tt, 1.01 uA at ff_hot).

Gain = gm1*RL = (1.5*ib/(n*Vt))*RL = 1.5*ln(8)*(n_b/n_1)*RL/Rb: a ratio of like resistors (RL and
Rb both res_high_po, whose temperature coefficient the kit's model keeps), so it holds over
process and temperature: .noise runs (clk high) gave 7.24 at tt, 7.01 at ss_cold, 7.04 at
sf_cold, 7.39 at ff_hot, 7.27 at ff_hot_low (drop 0.29 V at tt, 0.37 V at ff_hot).

Tail current against noise and settling. The preamp's output noise is ~kT/C-like: input-
referred v^2 ~ 2q(n*Vt)^2/(C*Vdrop) for the pair (2qI a device, which outweighs the loads'
4kT/RL by Vdrop/2Vt ~ 6), and its time constant tau = C*Vdrop/I, so v^2*tau ~ 2q(n*Vt)^2/I:
at a given settling time only the current buys noise. tau is bounded by the bench's hardest
case, a +-1 mV decision 450 ns after the preamp was saturated by 1.52 V or 1.05 V (0.46 V
differential at ss_cold, then +0.12 V from the precharge kick); noise by 0.2 mV rms. A 2 x ib cut gave 316 uV at tau 25 ns, so
~150 uV would ask tau ~ 100 ns; at 73 ns (Cx 60 fF, 3 x ib) that decision kept only 31 % of
its settled signal at ss_cold. 3 x ib gives 147 uV at tau 60 ns, keeping 72 %.

Noise, input-referred, preamp (.noise, clk high, output integrated over 1 kHz..10 GHz and
divided by the gain; below ~1 kHz it is part of the offset, which the dual slope cancels):
147 uV rms at tt, 122 ss_cold, 137 sf_cold, 175 ff_hot, 176 ff_hot_low. StrongARM (hand
estimate from a tt transient: Ms0 peaks at 300 uA, gm 0.9 mS a side, d1 falls 0.6 V in
~0.15 ns): 4kT/gm over 1/(2*T_int), T_int 0.1..0.2 ns, gives 0.3..0.45 mV for the pair at
the latch input, 40..62 uV at the input. Total ~160 uV at tt, ~185 uV at ff_hot (budget
0.2 mV). Those preamp figures are for 48 fF of Cx. With the MIM at 3.6 um, cmp_tran's
.noise gives, drawn and extracted (the wiring included): 138 uV tt, 119 ss_cold, 130
sf_cold, 160 ff_hot, 160 ff_hot_low; the schematic alone, without the wiring: 175 tt,
206 ff_hot. The loads' thermal noise is in the .noise run: res_high_po is a plain resistor in
the kit's model (100 kOhm gave 40.8 nV/rtHz, 4kTR).

Offset, input-referred sigma (the kit's mismatch a unit, times the offset that a run with one
unit's gate shifted gave, at ib = 0.26 uA and gain 7.6; the latch's shares grow ~5 % at
today's 7.24): pair 0.55 mV (0.55 mV a 20/2 unit, 0.5 a unit); Ms1/Ms2 0.37 mV
(2.4 mV a 4/0.5 unit, 0.075); Ms3/Ms4 0.44 mV (4.4 mV a 2/0.5 unit, 0.05); Ms5/Ms6 0.04 mV
(0.0025); the switches and the tail below 0.01 mV: 0.79 mV in all (cmp_offset, 30 seeds:
0.87 mV, |mean| + 3 sigma 2.70 mV).
Narrow units match worse than their area says in this kit (1/0.5: 7.5 mV, 2/0.5: 4.4 mV,
4/0.5: 2.4 mV), hence no unit below 2 um wide where it counts.
