* comparator: the clocked comparator of Rapdual.
* inp = integrator output, inn = vcm; out = 1 when inp > inn.
* Continuous NMOS-input preamp (gain ~7.2, res_high_po loads) -> StrongARM latch -> inverters ->
* NOR SR latch (equal in function to a NAND SR latch on the non-inverted outputs).
* Clock: the latch evaluates while clk is LOW (clkb = not clk drives the tail and the resets), so
* it decides on the falling edge of clk and precharges while clk is high; the SR latch holds the
* decision through the next rising edge, where the logic samples out.
* ib: sourced by the bias cell (PTAT over its res_high_po resistor Rb = 282 kOhm; 0.244 uA at tt,
* 0.176 ss_cold, 0.230 sf_cold, 0.336 ff_hot, 0.331 ff_hot_low) into the NMOS diode Mib here;
* the preamp tail is 3 x ib (0.73 uA at tt, 1.01 uA at ff_hot).
*
* Gain = gm1*RL = (1.5*ib/(n*Vt))*RL = 1.5*ln(8)*(n_b/n_1)*RL/Rb: a ratio of like resistors (RL and
* Rb both res_high_po, whose temperature coefficient the kit's model keeps), so it holds over
* process and temperature: .noise runs (clk high) gave 7.24 at tt, 7.01 at ss_cold, 7.04 at
* sf_cold, 7.39 at ff_hot, 7.27 at ff_hot_low (drop 0.29 V at tt, 0.37 V at ff_hot).
*
* Tail current against noise and settling. The preamp's output noise is ~kT/C-like: input-
* referred v^2 ~ 2q(n*Vt)^2/(C*Vdrop) for the pair (2qI a device, which outweighs the loads'
* 4kT/RL by Vdrop/2Vt ~ 6), and its time constant tau = C*Vdrop/I, so v^2*tau ~ 2q(n*Vt)^2/I:
* at a given settling time only the current buys noise. tau is bounded by the bench's hardest
* case, a +-1 mV decision 450 ns after the preamp was saturated by 1.52 V or 1.05 V (0.46 V
* differential at ss_cold, then +0.12 V from the precharge kick); noise by 0.2 mV rms. A 2 x ib cut gave 316 uV at tau 25 ns, so
* ~150 uV would ask tau ~ 100 ns; at 73 ns (Cx 60 fF, 3 x ib) that decision kept only 31 % of
* its settled signal at ss_cold. 3 x ib gives 147 uV at tau 60 ns, keeping 72 %.

* Noise, input-referred, preamp (.noise, clk high, output integrated over 1 kHz..10 GHz and
* divided by the gain; below ~1 kHz it is part of the offset, which the dual slope cancels):
* 147 uV rms at tt, 122 ss_cold, 137 sf_cold, 175 ff_hot, 176 ff_hot_low. StrongARM (hand
* estimate from a tt transient: Ms0 peaks at 300 uA, gm 0.9 mS a side, d1 falls 0.6 V in
* ~0.15 ns): 4kT/gm over 1/(2*T_int), T_int 0.1..0.2 ns, gives 0.3..0.45 mV for the pair at
* the latch input, 40..62 uV at the input. Total ~160 uV at tt, ~185 uV at ff_hot (budget
* 0.2 mV). Those preamp figures are for 48 fF of Cx. With the MIM at 3.6 um, cmp_tran's
* .noise gives, drawn and extracted (the wiring included): 138 uV tt, 119 ss_cold, 130
* sf_cold, 160 ff_hot, 160 ff_hot_low; the schematic alone, without the wiring: 175 tt,
* 206 ff_hot. The loads' thermal noise is in the .noise run: res_high_po is a plain resistor in
* the kit's model (100 kOhm gave 40.8 nV/rtHz, 4kTR).
*
* Offset, input-referred sigma (the kit's mismatch a unit, times the offset that a run with one
* unit's gate shifted gave, at ib = 0.26 uA and gain 7.6; the latch's shares grow ~5 % at
* today's 7.24): pair 0.55 mV (0.55 mV a 20/2 unit, 0.5 a unit); Ms1/Ms2 0.37 mV
* (2.4 mV a 4/0.5 unit, 0.075); Ms3/Ms4 0.44 mV (4.4 mV a 2/0.5 unit, 0.05); Ms5/Ms6 0.04 mV
* (0.0025); the switches and the tail below 0.01 mV: 0.79 mV in all (cmp_offset, 30 seeds:
* 0.87 mV, |mean| + 3 sigma 2.70 mV).
* Narrow units match worse than their area says in this kit (1/0.5: 7.5 mV, 2/0.5: 4.4 mV,
* 4/0.5: 2.4 mV), hence no unit below 2 um wide where it counts.
.subckt comparator vdd vss inp inn clk out ib

* ---- bias: ib diode and the preamp tail, 3 units of ib ----
* unit W/L = 1/4: L long enough for the tail's current to follow ib within a few %
XMib  ib   ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMt1  tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMt2  tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMt3  tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4

* ---- preamp pair: 2 units of 20/2 a side, common-centroid ABBA. W/L = 20 a side keeps it  ----
* ---- near weak inversion at 0.37 uA: gm/I = 1/(40 mV) at tt (W/L 2.5: 1/(43 mV)); 80 um^2 ----
* ---- a side: sigma(Vgs) 0.55 mV a 20/2 unit in the kit's mismatch, 0.55 mV for the pair  ----
XM1a  xa inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=2
XM1b  xa inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=2
XM2a  xb inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=2
XM2b  xb inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=2

* ---- loads RL: res_high_po_0p35, 8 series segments of 100 um a side (~100.7 kOhm each,  ----
* ---- 0.81 MOhm a side; a serpentine of 8 stripes): 1.5 x ib = 0.37 uA drops 0.29 V at tt; ----
* ---- the body to vss                                                                    ----
XRa1  vdd  ra1  vss sky130_fd_pr__res_high_po_0p35 l=100
XRa2  ra1  ra2  vss sky130_fd_pr__res_high_po_0p35 l=100
XRa3  ra2  ra3  vss sky130_fd_pr__res_high_po_0p35 l=100
XRa4  ra3  ra4  vss sky130_fd_pr__res_high_po_0p35 l=100
XRa5  ra4  ra5  vss sky130_fd_pr__res_high_po_0p35 l=100
XRa6  ra5  ra6  vss sky130_fd_pr__res_high_po_0p35 l=100
XRa7  ra6  ra7  vss sky130_fd_pr__res_high_po_0p35 l=100
XRa8  ra7  xa   vss sky130_fd_pr__res_high_po_0p35 l=100
XRb1  vdd  rb1  vss sky130_fd_pr__res_high_po_0p35 l=100
XRb2  rb1  rb2  vss sky130_fd_pr__res_high_po_0p35 l=100
XRb3  rb2  rb3  vss sky130_fd_pr__res_high_po_0p35 l=100
XRb4  rb3  rb4  vss sky130_fd_pr__res_high_po_0p35 l=100
XRb5  rb4  rb5  vss sky130_fd_pr__res_high_po_0p35 l=100
XRb6  rb5  rb6  vss sky130_fd_pr__res_high_po_0p35 l=100
XRb7  rb6  rb7  vss sky130_fd_pr__res_high_po_0p35 l=100
XRb8  rb7  xb   vss sky130_fd_pr__res_high_po_0p35 l=100

* ---- Cx: ~50 fF a side in all, of which the MIM is 28 fF (cap_mim_m3_1 3.6 x 3.6 um: 2 fF/um^2 * 3.75^2; top  ----
* ---- plate on the preamp output, bottom plate on vss; drawn over the loads) and the drawn ----
* ---- wiring of xa, xb 22.4 fF each (extraction of the core). With the gates it loads,    ----
* ---- the output pole is at 2.65 MHz at tt (tau 60 ns; 73 ns ss_cold): the noise above;  ----
* ---- with no Cx it was 270 uV at 17 ns. 60 fF (tau 73 ns) left only 31 % of the settled ----
* ---- +-1 mV signal at ss_cold after a 1.52 V decision; 48 fF leaves 72 %. A 4.74 um MIM  ----
* ---- plus the wiring (70 fF) decided 3 of 12 wrong at ss_cold, extracted (note           ----
* ---- "Comparator: slow preamp recovery with its drawn wiring"). The schematic alone, with ----
* ---- 28 fF, is faster and noisier than the drawn comparator.                             ----
XCa   xa vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCb   xb vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

* Every logic and switch PMOS below has L >= 0.35: at ff and 105 C, pfet_01v8 0.84/0.15 leaks
* 66 nA when off (0.42/0.15: 7.4 nA), 0.84/0.35 0.65 pA; at L = 0.15 the gates' leakage was
* 0.3 uA of a first cut's 1.14 uA at ff_hot. The delay (budget 100 ns) needs no speed.

* ---- clock inverter (it drives ~15 fF of gates) ----
XMci_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMci_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35

* ---- StrongARM latch (evaluates while clkb is high) ----
* inp > inn makes xb > xa; o1 then falls: o1 = 0 sets the SR latch (out = 1).
* Ms0 2/0.3: the tail switch; clock edge to out 2.1 ns at tt, 3.3 ns at ss_cold (cmp_tran).
XMs0  s   clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
* Ms1/Ms2: 2 units of 4/0.5 a side (offset above). Their gate charge kicks xa/xb when the
* latch precharges, by an amount that follows the last decision (+0.12 V differential after
* a 1.52 V input at ss_cold): larger units would cost settling margin.
XMs1a d1  xb  s   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMs1b d1  xb  s   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMs2a d2  xa  s   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMs2b d2  xa  s   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
* Ms3/Ms4: 2 units of 2/0.5 a side (at 1/0.5 they were the largest offset share, 0.75 mV)
XMs3a o1  o2  d1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMs3b o1  o2  d1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMs4a o2  o1  d2  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMs4b o2  o1  d2  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
* Ms5/Ms6: 2 units of 1/0.5 a side (no measurable offset share)
XMs5a o1  o2  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
XMs5b o1  o2  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
XMs6a o2  o1  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
XMs6b o2  o1  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
* Mr1..Mr4: precharge switches, min width (they have half a clock to precharge)
XMr1  o1  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XMr2  o2  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XMr3  d1  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XMr4  d2  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35

* ---- o1/o2 buffers: each StrongARM output sees the same one-inverter load whatever ----
* ---- the SR latch holds (a latch on o1/o2 directly loads them by its state)         ----
XIa_n o1b o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIa_p o1b o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XIb_n o2b o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIb_p o2b o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35

* ---- NOR SR latch: q = nor(o2b, qb), qb = nor(o1b, q); o1b = 1 sets q; min-size gates ----
XNa_n1 q   o2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa_n2 q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa_p1 na  o2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XNa_p2 q   qb  na  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XNb_n1 qb  o1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNb_n2 qb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNb_p1 nb  o1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XNb_p2 qb  q   nb  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35

* ---- output buffer (min size: drives the logic's one input) ----
XBo1_n ob  q  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBo1_p ob  q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XBo2_n out ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBo2_p out ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
.ends comparator
