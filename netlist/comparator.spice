* comparator: clocked comparator of Rapdual (Rapdual architecture, "Blocks").
* inp = integrator output, inn = vcm; out = 1 when inp > inn.
* Continuous NMOS-input preamp (gain ~10, PMOS triode loads) -> StrongARM latch -> NAND SR latch.
* Clock: the latch evaluates while clk is LOW (clkb = not clk drives the tail and the resets), so
* it decides on the falling edge of clk and precharges while clk is high; the SR latch holds the
* decision through the next rising edge, where the logic samples out.
* ib: 0.25 uA sourced by the bias cell into the NMOS diode Mib here.
.subckt comparator vdd vss inp inn clk out ib

* ---- bias: ib diode and the preamp tail (2 x 0.25 uA) ----
XMib  ib  ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMt1  tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMt2  tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4

* ---- preamp: input pair in weak inversion, triode PMOS loads ----
XM1   xa inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=4
XM2   xb inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=4
* each load is two series W/L = 0.42/20 devices (the kit's longest bin is L = 20)
XML1a xa1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
XML1b xa  vss xa1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
XML2a xb1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
XML2b xb  vss xb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20

* ---- clock inverter ----
XMci_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMci_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* ---- StrongARM latch (evaluates while clkb is high) ----
* inp > inn: xb > xa, so d1/o1 fall first: o1 = 0 sets the SR latch (out = 1).
XMs0  s   clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
XMs1  d1  xb  s   vss sky130_fd_pr__nfet_01v8 w=2 l=1
XMs2  d2  xa  s   vss sky130_fd_pr__nfet_01v8 w=2 l=1
XMs3  o1  o2  d1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMs4  o2  o1  d2  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMs5  o1  o2  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
XMs6  o2  o1  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
XMr1  o1  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMr2  o2  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMr3  d1  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMr4  d2  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* ---- NAND SR latch: q = nand(o1, qb), qb = nand(o2, q) ----
XNa_n1 q   o1 na  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa_n2 na  qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa_p1 q   o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNa_p2 q   qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNb_n1 qb  o2 nb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNb_n2 nb  q  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNb_p1 qb  o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNb_p2 qb  q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* ---- output buffer ----
XBo1_n ob  q  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBo1_p ob  q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XBo2_n out ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBo2_p out ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends comparator
