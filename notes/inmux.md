# Input multiplexer (inmux): function and sizing

`netlist/inmux.spice`: the input multiplexer at the far end of the 20 MOhm integrating
resistor. Three transmission gates onto rfar: from vin (sel_in), from vss (sel_gnd) and from
vrefp (sel_ref). The select lines come from the logic (0/vdd, exactly one high, all changing
on the same rising clock edge); the cell makes its own break-before-make. The layout is
`layout/inmux.tcl` (notes/layout-inmux.md).

## Break-before-make
For each channel x with the other two channels y, z:

    selb_x = not sel_x                      (the channel's own input inverter)
    m_x    = nor3(selb_x, n_y, n_z)         (enabled only while y and z have their NMOS gates low)
    p_x    = not m_x   (PMOS gate)          turns on first, turns off first
    n_x    = not p_x   (NMOS gate)          turns on last,  turns off last

A channel's n_x falls only after its p_x has risen, so n_x low means both of its devices are
off; the next channel's NOR3 opens only then. Gap = NOR3 + one inverter delay. The NOR3 has
three series PMOS at three times the NMOS width for a balanced rise (L = 0.5 um); the
inverters are near minimum, standard-vt.

## Switch sizing (L = 0.35 um)
The current is at most 1.625 V / 20 MOhm ~ 56 nA (1.125 V / 20 MOhm in normal use), so Ron is
the small-signal channel resistance; the target is Ron <= 20 kOhm at ss, 1.7 V, -40 C over the
channel's range. Threshold flavour by channel:

- IN (vin 0..1 V): nfet_01v8_lvt 2/0.35 and pfet_01v8_lvt 4/0.35. The worst point is near
  0.9..1.0 V, where the NMOS carries its body effect and the PMOS is weak; with a standard
  PMOS, Ron reached 19.9 kOhm at 0.95 V and 63 kOhm at 1.0 V at ss_cold, so lvt stays.
- GND (0 V) and REF (vrefp = 1.625 V): standard devices. Off, an lvt PMOS whose source sits at
  vrefp has only 75 mV of off bias at vdd = 1.7 V and leaked 256 nA at 105 C into rfar during
  the run-up (2.96 mV through 10 kOhm + Ron: +0.8 LSB at ff_hot_low); standard devices leak
  under 0.01 nA there (note "Input multiplexer: off-channel leakage at 1.7 V and 105 C",
  `fail-inmux-leakage.md`). REF's PMOS is 16/0.35: the IN channel's lvt PMOS still leaks
  ~0.24 uA (0.54 uA at fs) from rfar into vin during the run-down, through REF's Ron
  (0.14 mV of error at ff_hot_low, sw_ron).

Leakage at rfar from the low-impedance side is otherwise harmless (it flows in the source,
not in the virtual ground), so W is not minimised.

## Diffusions
In the schematic every switch is a single finger: ad = as = 0.29*W, pd = ps = 2*(W + 0.29)
(contacted S/D of 0.29 um). The drawn cell draws REF's PMOS as four fingers of 4 um (drains
on two inner strips, sources on three), so its extracted junctions differ from the
schematic's; signoff simulates the extracted cell with the drawn ones.
