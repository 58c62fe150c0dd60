# Rapdual

Rapdual is an 8-bit dual-slope housekeeping ADC for a power-management chip, on SKY130 at
1.8 V (1.7 to 1.9 V, −40 to 105 °C). It converts 0 to 0.996 V (3.906 mV LSB, codes clamped at
0 and 255) in at most 550 clocks of a 1 MHz clock, within 25 uW. The analog part is hand-written
ngspice netlists on the kit's devices (`netlist/`), the conversion control is synthesisable
SystemVerilog (`rtl/`), and the benches are plain ngspice decks (`benches/`).

## Block diagram

```
            inmux (3 transmission gates,               rint 20 MΩ         cint 30 pF
 vin   ──┐   own break-before-make)                   (res_xhigh_po)     (cap_mim_m3_1)
 vss   ──┼──[sel_in | sel_gnd | sel_ref]── rfar ──/\/\/\── vg ──┬───||──────┬── out
 vrefp ──┘                                                     │  top  bot  │
                                                               ├─[rstsw]────┤  (T-switch, mid node to vcm)
                                                               │            │
                                          vcm ──(+) opamp (−)──┘            │
                                                    └── out ────────────────┤
                                                                            ▼
                                       vcm ──(−) comparator (+)──── out     cmp ──► logic
                                                   clk
 core = bias (beta multiplier, ib_op / ib_cmp) + opamp (current-buffer Miller) + comparator
        (preamp, StrongARM, SR latch)

 logic (rtl/rapdual_ctrl.sv): clk rst_n start cmp ──► sel_in sel_gnd sel_ref rst_int
                                                       code[7:0] done busy error
```

Sequence, one clock each count: IDLE (reset held) → START 1 → RESET 2 → GND_INT 24 →
PRE_RD to the comparator trip (24 to 72, else error) → RUN_UP 128 on vin → RUN_DOWN N2 on
vrefp (cut at 321) → DONE, code = clamp(288 − N2, 0, 255).

## Results

RESULTS-TABLE

## Set-up and use

Two commands do all the set-up and use on a fresh machine with the tools below:

    make convert VIN=0.75     # one conversion at tt: transistors + logic in d_cosim; prints code and N2
    make test                 # the project's tests and sign-off (CI runs this through .ci/run)

Tools the project needs: ngspice (with XSPICE `d_cosim` and Icarus Verilog's `ivlng.so`),
Icarus Verilog, GNU make, the SKY130A kit under `$PDK_ROOT`, and **`signoff`**, the sign-off
command that judges the project (`signoff run signoff/rapdual.toml`). Its last line is the
verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`, which CI prints.

## Layout of the project

| path | what |
|---|---|
| `netlist/` | one subcircuit a file: `bias`, `opamp`, `comparator`, `inmux`, `rstsw`, `rint`, `cint`; parents `core`, `rapdual` |
| `rtl/` | `rapdual_ctrl.sv` (the conversion control), `rapdual_cosim.sv` (its one-vector wrapper for d_cosim) |
| `tb/` | the logic's bench (behavioural integrator and comparator) |
| `benches/` | ngspice decks, one per bench of `signoff/rapdual.toml` |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `notes/` | design notes per block, design failures (cause and fix), the review table |
| `doc/` | design review cases |
