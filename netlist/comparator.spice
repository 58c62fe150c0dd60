* comparator: clocked comparator of Rapdual (Rapdual architecture, "Blocks").
* inp = integrator output, inn = vcm; out = 1 when inp > inn.
* Continuous NMOS-input preamp (gain ~10, poly resistor loads) -> StrongARM latch -> inverters ->
* NOR SR latch (the architecture's NAND SR latch on the inverted outputs: the same function).
* Clock: the latch evaluates while clk is LOW (clkb = not clk drives the tail and the resets), so
* it decides on the falling edge of clk and precharges while clk is high; the SR latch holds the
* decision through the next rising edge, where the logic samples out.
* ib: 0.25 uA sourced by the bias cell into the NMOS diode Mib here; the preamp runs at 1 uA.
.subckt comparator vdd vss inp inn clk out ib

* ---- bias: ib diode and the preamp tail (4 x 0.25 uA = 1 uA: gm1 ~ 13 uS for gain ~10) ----
* unit W/L = 1/4: L long enough for the tail's current to follow ib within a few %
XMib  ib  ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMt1  tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMt2  tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMt3  tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMt4  tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4

* ---- preamp: input pair in weak inversion (WL = 40 um^2: 1.1 mV sigma for the pair), ----
* ---- res_xhigh_po loads of 0.8 MOhm (l = 108 um at 7.38 kOhm/um, w = 0.35):          ----
* ---- 0.5 uA a side drops 0.4 V, gain gm1*R ~ 13 uS * 0.8 MOhm ~ 10 (op at tt: 0.41 V, ----
* ---- gain 9.0; R +-15% over the                                                         ----
* ---- kit's corners; gm1 = I/(n*Vt) of a PTAT current stays nearly constant).           ----
* ---- (PMOS triode loads starved at ss_cold: notes/fail-cmp-decisions.md)              ----
XM1   xa inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=4
XM2   xb inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=4
XRL1  vdd xa vss sky130_fd_pr__res_xhigh_po_0p35 l=108
XRL2  vdd xb vss sky130_fd_pr__res_xhigh_po_0p35 l=108

* ---- clock inverter (min size: it drives ~10 fF of gates) ----
XMci_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMci_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* ---- StrongARM latch (evaluates while clkb is high) ----
* inp > inn makes xb > xa; o1 then falls (cmp_tran checks the sense): o1 = 0 sets the SR latch
* (out = 1). Ms0 2/0.3: the tail switch; clock edge to out is 1.7 ns at tt (cmp_tran).
XMs0  s   clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
* Latch offset: Ms1/Ms2 at W/L = 4/0.5 (sigma(Vt) ~ 3.5 mV each), the cross-coupled pairs at
* 2/0.5; the latch's ~7 mV sigma is divided by the preamp's gain (~10). Their Cgs (~11 fF)
* kicks the preamp's outputs when s falls; the kick is mostly common-mode.
XMs1  d1  xb  s   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMs2  d2  xa  s   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMs3  o1  o2  d1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMs4  o2  o1  d2  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMs5  o1  o2  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
XMs6  o2  o1  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
* Mr1..Mr4: precharge switches, min size (they have half a clock to precharge)
XMr1  o1  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMr2  o2  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMr3  d1  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMr4  d2  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* ---- o1/o2 buffers: each StrongARM output sees the same one-inverter load whatever ----
* ---- the SR latch holds (a latch on o1/o2 directly loads them by its state)         ----
XIa_n o1b o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIa_p o1b o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIb_n o2b o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIb_p o2b o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* ---- NOR SR latch: q = nor(o2b, qb), qb = nor(o1b, q); o1b = 1 sets q; min-size gates ----
XNa_n1 q   o2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa_n2 q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa_p1 na  o2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNa_p2 q   qb  na  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNb_n1 qb  o1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNb_n2 qb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNb_p1 nb  o1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNb_p2 qb  q   nb  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* ---- output buffer (min size: drives the logic's one input) ----
XBo1_n ob  q  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBo1_p ob  q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XBo2_n out ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBo2_p out ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends comparator
