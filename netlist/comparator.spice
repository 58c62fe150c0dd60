* comparator: preamp, StrongARM latch and SR latch; out = 1 when inp > inn (notes/comparator.md)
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
