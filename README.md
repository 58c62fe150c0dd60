# Rapdual

Rapdual is an 8-bit dual-slope housekeeping ADC for a power-management chip, on SKY130 at
1.8 V (1.7 to 1.9 V, −40 to 105 °C). It converts 0 to 0.996 V (3.906 mV LSB, codes clamped at
0 and 255) in at most 550 clocks of a 1 MHz clock, within 25 uW. The analog part is hand-written
ngspice netlists on the kit's devices (`netlist/`), the conversion control is synthesisable
SystemVerilog (`rtl/`), and the benches are plain ngspice decks (`benches/`).

## Block diagram

Every analog block is drawn ([drawn]: its own Magic script under `layout/`, DRC and LVS clean
alone, extracted in every bench of the converter), and the analog part is one macro with pins,
`rapdual_macro` (`layout/rapdual_macro.tcl`, 192.3 x 234.8 um).

```
            inmux [drawn] (3 transmission gates,      rint [drawn] 20 MΩ   cint [drawn] 30 pF
 vin   ──┐   own break-before-make)                   (res_xhigh_po)     (cap_mim_m3_1)
 vss   ──┼──[sel_in | sel_gnd | sel_ref]── rfar ──/\/\/\── vg ──┬───||──────┬── out
 vrefp ──┘                                                     │  top  bot  │
                                                               ├─[rstsw]────┤  rstsw [drawn] (T-switch,
                                                               │            │   mid node to vcm)
                                          vcm ──(+) opamp (−)──┘            │
                                                    └── out ────────────────┤
                                                                            │ cmpfilt (0.75 MΩ, 1.82 pF)
                                                                           outf
                                                                            ▼
                                       vcm ──(−) comparator (+)──── outf    cmp ──► logic
                                                   clk
 core [drawn] = bias (beta multiplier, ib_op / ib_cmp) + opamp (current-buffer Miller)
                + cmpfilt (the comparator's input filter) + comparator (preamp, StrongARM, SR latch)
 rapdual_macro [drawn] = core + inmux + rint + cint + rstsw, pins on its boundary

 logic (rtl/rapdual_ctrl.sv, rtl/rapdual_trim.sv): clk rst_n start test_mode cal cmp ──►
        sel_in sel_gnd sel_ref rst_int code[7:0] code_trim[7:0] count[8:0] done busy overrange error
```

Sequence, one clock each count: IDLE (reset held) → START 1 → RESET 2 → GND_INT 24 →
PRE_RD to the comparator trip (24 to 72, else error) → RUN_UP 128 on vin → RUN_DOWN N2 on
vrefp (cut at 321) → DONE, code = clamp(288 − N2, 0, 255), count = N2, overrange = (N2 > 320).
In test mode (test_mode sampled with start) the run-up integrates vss instead of vin, and
count is the converter's zero-input count, ideally 288.

Zero trim: `cal`, sampled in IDLE as start is (start wins when both are high), runs a
calibration of 8 test-mode conversions under one busy (done pulses and count updates at each);
the sum S of their counts goes into a clock-gated trim register, and
`code_trim = clamp(288 − round(N2 − (S/8 − 288)(128 + N2)/416), 0, 255)` (round half up).
Before any calibration, and after rst_n, code_trim = code; with no result (count 0) it is 0. A
calibration conversion that errs or overranges abandons the calibration, flags error and keeps
the register as it was. `code` stays the untrimmed code that the specification's rows judge.

## Results

Verdicts of the CI run below. Each drawn cell alone, **SIGNOFF PASS**: the core
(`signoff/core.toml`: DRC clean in the kit's KLayout deck and Magic's full rules, LVS of 147
devices and 7 ports, the core's supply 2.69 to 5.01 uA over the five corners against 8 uA, the
planted layout fault caught), the input multiplexer (42 devices; Ron 4.11 kOhm worst against
20, break-before-make 0.42 ns, errors at rfar within 0.23 mV), the reset switch (10 devices;
2.74 pA into vg at ff_hot_low against 25, Ron 11.2 kOhm; its planted fault caught), rint
(21 devices; 14.13 to 27.16 MOhm over the corners with its coefficient restored) and cint
(18 units; 26.79 to 33.94 pF). The macro, **SIGNOFF PASS** (`signoff/macro.toml`: DRC, LVS of
the whole, 238 devices and 11 ports, its LEF, vg's coupling to switching nets 0.13 fF against
1 fF, 0.75 V converting to 192 on the extracted macro at tt, the planted open caught). The
converter, **SIGNOFF OPEN** (not signed off): every locked row is met at the five locked corners
with every cell extracted, the four planted faults of its configuration are caught, and what
failed are the two rows on `signoff/pending`, both the project's own: the RC range (missed,
with three recorded attempts and their analysis) and trim_000 at ss_cold (98.975 % of the
model's draws against 99 %, a fixed-seed draw at the row's edge: note "trim_000 at ss_cold").
The model's and the INL/DNL code's tests: 45 passed.

How to read the table. "met" is a row judged on transistors in which every drawn cell is
Magic's extraction (capacitance only): opamp_ac, bias_startup, convert and cmp_noise hold the
extracted core, and convert, sw_ron, rstsw_leak, rc_value and rint_value the extracted leaves.
"met on the schematic" is a row whose bench simulates schematics too: the block rows (bias_op,
opamp_ol, opamp_offset, cmp_tran, cmp_offset simulate each block's schematic alone) and the
model's rows, whose bench takes every parameter from that corner's transistors with every cell
extracted, and the offsets' spreads from the blocks' schematics with mismatch on.

Silicon accuracy (the model bench at each corner; the figures that a noiseless, mismatch-free
transient cannot show come from the model's draws with that corner's parameters, and say so):
decision noise 0.19 to 0.34 LSB rms (an estimate from .noise, row 0.4); PRE_RD at 3 sigma of the
offsets, with the filter's lag, 61 to 68 clocks (row 71, timeout 73). With the digital zero trim
(same-corner calibration) 98.975 to 100 % of the model's parts read within ±1 LSB at 0, 0.25
and 0.75 V (row 99 %; the one share under it is trim_000 at ss_cold, pending). The model agrees
with the transistors finer than the code: both trips within 0.015 count, out − vg at the end
of RUN_UP within 0.049 count, the code equal at 0.75 V at every corner; no missing code, INL
−0.003 to 0.019 LSB.

The logic (63 flip-flops, the trim's 29 behind the kit's clock gate) routes with 0 violations,
97.9 ns of setup and 0.105 ns of hold slack at the kit's slow and fast corners with a 5 %
derate, and draws 2.74 uW at tt: with the analog part's 6.59 uW, 9.33 uW for the whole
converter against 25 uW. Thinnest margins: trim_000 and trim_025 at ss_cold (98.975 and 99.025 %
against 99 %); the peak integrator output, 1.5041 V at ff_hot_low against 1.52 V; the logic's
hold slack, 0.105 ns. At 0.25 V and tt the code is 65 (+1 LSB, row ±2). RC spans 378.5 us
(ff_hot) to 921.7 us (ss_cold) with rint's coefficient restored and cint extracted, outside the
own row's 454..769 us: that row is pending with three recorded attempts (note
"rc_time_constant: three attempts"), and the sequence is held at both ends by the rows
out_peak, pre_rd_mismatch (PRE_RD 56 to 63 clocks over 8 mismatch samples at ss_cold) and
pre_rd_3sigma. The design review's findings, R1 to R29, R37 and the idle case, with severity,
fix and the run that answers each: `doc/design_review.rst`; corners the lock leaves out:
`notes/crossings.md`. The datasheet (`doc/datasheet.md`) has these results per corner, the
power per block, the plots, the macro's figures and its pins.

Times (benchmarks, not timed tests):
- one `convert` run at 0.75 V with every cell extracted, one ngspice thread: 131 s of CPU at
  tt, 132 s at ss_cold (`signoff sim signoff/rapdual.toml convert --at vin=0.75 --at tm=0`,
  2026-12-26); `make convert VIN=0.25`: 3 min 11 s (2026-12-26, code 65, N2 223).
- the model bench at one corner: 8 CPU-minutes at ss_cold (`signoff sim signoff/rapdual.toml
  model --corner ss_cold`, 2026-12-26, before rint took its 21 devices; 100 op-amp and 30
  comparator mismatch decks, the decision-noise decks and a transistor conversion are in it).
- `make tester TESTER_JOBS=5` (five calibrations and ten conversions, the five corners at once,
  every cell extracted): 2150 s, 15 of 15 passed (2026-12-26 03:02 UTC, machine otherwise
  idle); `make trim` (three mismatch samples at tt): 62.6 min on the release of 2026-12-25,
  before the leaves were drawn, not rerun. Neither is part of CI.
- the whole CI: see the table's heading; limit 160 CPU-minutes (user + sys, as `.ci/run` prints
  it). A first run with every cell drawn took 182.0 CPU-minutes, over the limit, while rint
  had 41 segments (note "CI: 182 CPU-minutes against 160 with rint drawn as 41 segments").
  CPU time depends on the machine: the run of 03:41 UTC took 149.4 CPU-minutes; on the
  machine of the table's run one convert deck at tt took 157 s of CPU against 131 s (the
  command above, 2026-12-26 13:40 UTC), and the same circuits 181.1 CPU-minutes (note "CI:
  181 CPU-minutes against 160 on a slower machine"), before two benches were made shorter:
  PRE_RD's mismatch samples read the same, core_supply reads 0.06 to 0.10 % lower. After
  that the same work took 133.2 and then 173.5 CPU-minutes in two runs on one machine, so the
  limit is not met with a margin that covers this machine's spread.

<!-- RESULTS-TABLE begin -->
<!-- generated by tools/readme_table.py from the run's build/signoff/rapdual/spec/table.md; do not edit -->
From `.ci/run` (which runs `make test`: the model's and the INL/DNL code's tests, `signoff run` of `signoff/core.toml`, `inmux.toml`, `rstsw.toml`, `rint.toml`, `cint.toml`, `macro.toml`, then `signoff/rapdual.toml`) on a clean clone of commit 6d23ad8 with an empty HOME, 2026-12-26, started 14:19 UTC, 28 min 51 s, CPU (user + sys) 173.5 min, over the limit of 160. The same work on the same machine took 133.2 CPU-minutes (23 min 29 s) in a clean-clone run of fbdb6fa at 13:54 UTC; each simulation ran about 1.27 times as long in the later run, with the same results table. Before PRE_RD's mismatch samples stopped at PRE_RD's end and core_supply's step went from 0.05 to 1 ns, a clean-clone run of 67845c4 (13:06 UTC) took 181.1 CPU-minutes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| op-amp open-loop DC gain, core extracted | at least 66 | 92.877 | dB | sf_cold | 92.877 | 99.407 | met |
| follower loop, loaded by the comparator and the integrating capacitor's bottom plate, core extracted | at least 60 | 72.368 | deg | sf_cold | 72.368 | 82.722 | met |
| closed-loop follower peaking, core extracted | at most 0.5 | 0.012074 | dB | sf_cold | 0 | 0.012074 | met (stretch) |
| bias current after a supply ramp from 0 V over its current when forced into its operating state | at least 0.99, at most 1.01 | 1 |  | ss_cold tramp=1u | 1 | 1 | met |
| code minus 256*vin at 0.75 V, logic in d_cosim, core extracted, before trim | at least -2, at most 2 | 0 | LSB | tt vin=0.75 | 0 | 0 | met |
| code minus 256*vin at 0.25 V, logic in d_cosim, core extracted, before trim | at least -2, at most 2 | 1 | LSB | tt vin=0.25 | 1 | 1 | met |
| start to result at zero input, the longest in-range conversion, 1 MHz clock | at most 550 | 504 | us | ss_cold vin=0.0 | 501 | 504 | met |
| average supply power over one conversion, transistors | at most 25 | 6.5873 | uW | tt vin=0.75 | 6.5873 | 6.5873 | met |
| op-amp input offset, \|mean\| + 3 sigma over fixed-seed mismatch, schematic, before trim | at least -7, at most 7 | -3.3928 | mV | tt, 3sigma of 100 samples | -3.3928 | 3.1402 | met on the schematic |
| model INL over every code, worst code, parameters from this corner's transistors | at least -1, at most 1 | 0.018608 | LSB | sf_cold | -0.0029957 | 0.018608 | met on the schematic |
| model DNL over every code, worst code | at least -0.5, at most 0.5 | 0.00029766 | LSB | sf_cold | -0.00022615 | 0.00029766 | met on the schematic |
| model code minus transistor code at 0.75 V | at least -1, at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| model INL over every code, stretch bound | at least -0.5, at most 0.5 | 0.018608 | LSB | sf_cold | -0.0029957 | 0.018608 | met on the schematic (stretch) |
| failed checks of the conversion control's self-checking bench, reset test with no unknown output included | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed conversion control, slow and fast corners, 5% derate | at least 0 | 97.87 | ns | tt | 97.87 | 97.87 | met |
| worst hold slack of the routed conversion control, slow and fast corners, 5% derate | at least 0 | 0.1047 | ns | tt | 0.1047 | 0.1047 | met |
| violations left after detailed routing of the conversion control | at most 0 | 0 |  | tt | 0 | 0 | met |
| bias cell supply current with both outputs loaded | at most 1.5 | 1.3452 | uA | ff_hot | 0.70338 | 1.3452 | met on the schematic |
| largest change of either bias output over vdd 1.7..1.9 V, of its value at 1.8 V | at most 5 | 1.1962 | % | ss_cold | 0.75683 | 1.1962 | met on the schematic |
| op-amp supply current, out at vcm | at most 4 | 2.3399 | uA | ff_hot | 1.2199 | 2.3399 | met on the schematic |
| highest out with the op-amp's DC gain at or above 66 dB (the run-up peaks near 1.51 V at RC 375 us) | at least 1.52 | 1.6049 | V | ff_hot_low | 1.6049 | 1.75 | met on the schematic |
| lowest out with the op-amp's DC gain at or above 66 dB | at most 1.05 | 0.50001 | V | ff_hot_low | 0.5 | 0.50001 | met on the schematic |
| smallest op-amp DC gain with out anywhere in 1.05..1.52 V | at least 66 | 82.394 | dB | sf_cold | 82.394 | 93.144 | met on the schematic |
| op-amp input pair's drain-source voltage (o1 - tail), out at vcm: its headroom out of triode | at least 0.1 | 0.16084 | V | sf_cold | 0.16084 | 0.63078 | met on the schematic |
| op-amp offset, \|mean\| + 3 sigma, within the 5.2 mV that keeps the model's PRE_RD at 3 sigma (with the comparator's spread and the filter's lag) at 71 clocks at ss_cold | at least -5.2, at most 5.2 | -3.5984 | mV | ff_hot, 3sigma of 100 samples | -3.5984 | 3.3351 | met on the schematic |
| follower loop phase margin, the design's aim above the 60 deg row | at least 65 | 72.368 | deg | sf_cold | 72.368 | 82.722 | met (stretch) |
| wrong decisions, from +-1 mV to the ends of the integrator's swing (1.05 V, 1.52 V) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| falling clock edge to out, of the half clock (500 ns) the logic leaves it | at most 100 | 3.19 | ns | ss_cold | 1.608 | 3.19 | met on the schematic |
| comparator average supply current, clocked at 1 MHz | at most 1.5 | 1.2055 | uA | ff_hot | 0.67153 | 1.2055 | met on the schematic |
| comparator input offset, \|mean\| + 3 sigma over fixed-seed mismatch | at least -5, at most 5 | 2.8166 | mV | ss_cold, 3sigma of 30 samples | -2.5666 | 2.8166 | met on the schematic |
| input multiplexer on-resistance, worst over 0..1.625 V at the integrating current | at most 20 | 4.112 | kOhm | ss_cold | 1.6153 | 4.112 | met |
| reset switch on-resistance at vcm | at most 20 | 11.237 | kOhm | sf_cold | 6.3627 | 11.237 | met |
| smallest gap between one channel off and the next on (negative: overlap) | at least 0 | 0.4223 | ns | ff_hot | 0.4223 | 1.0647 | met |
| error at rfar in the run-up, vin 0.75 V through 10 kOhm: off-channel leakage and drops (0.5 mV is 0.13 LSB) | at least -0.5, at most 0.5 | 0.23005 | mV | ss_cold | 0.20993 | 0.23005 | met |
| error at rfar in the run-down against vrefp: the off input channel's leakage through the reference switch | at least -0.5, at most 0.5 | -0.13573 | mV | ff_hot_low | -0.13573 | -0.014248 | met |
| open reset switch leakage into the virtual ground, out at 1.05 V and 1.50 V | at most 25 | 2.7422 | pA | ff_hot_low | 0.45096 | 2.7422 | met |
| rint times cint, within the range the sequence is built for | at least 454, at most 769 | 921.68 | us | ss_cold | 378.47 | 921.68 | missed |
| rint from 27 C to -40 C: the kit's res_xhigh_po coefficient, which ngspice drops and rint restores (+16.8..+18.8 % over the res corners) | at least 15, at most 21 | 16.763 | % | sf_cold | 16.763 | 18.793 | met |
| rint from 27 C to 105 C: the kit's res_xhigh_po coefficient, restored (-16.5..-18.8 % over the res corners) | at least -21, at most -15 | -16.449 | % | sf_cold | -18.811 | -16.449 | met |
| rint's noise over a plain resistor's thermal noise (the kit's body alone is noiseless) | at least 0.9, at most 1.1 | 0.99978 |  | ff_hot | 0.99978 | 1.0001 | met |
| raw count in test mode (input tied to ground, vin at 0.5 V ignored), ideally 288 | at least 286, at most 290 | 288 |  | tt tm=1 vin=0.5 | 288 | 288 | met |
| the routed logic's power converting 0.75 V back to back, the logic's share of the power budget | at most 3 | 2.7385 | uW | tt | 2.7385 | 2.7385 | met |
| PRE_RD clocks at zero input over mismatch, one under the 73-clock timeout | at most 72 | 63 |  | ss_cold pre_only=1 vin=0.0 sample 4 | 56 | 63 | met |
| highest integrator output over a zero-input conversion, within the op-amp's swing | at most 1.52 | 1.5041 | V | ff_hot_low vin=0.0 | 1.2814 | 1.5041 | met |
| code at vin = 1.3 V (above vcm and full scale): 255, and no error flag (an error prints no code) | at least 255, at most 255 | 255 |  | tt tm=0 vin=1.3 | 255 | 255 | met |
| comparator's own input-referred noise in the core, an estimate from .noise of the preamp (1 kHz..10 GHz over its gain, clock held high); leaves out the StrongARM's regeneration noise (hand estimate 40..62 uV at tt) | at most 130 | 111.42 | uV | ss_cold | 111.42 | 111.42 | met |
| the comparator's input filter: its resistor's noise on outf over 4kTR (a noiseless resistor model reads ~0) | at least 0.9, at most 1.1 | 0.99799 |  | sf_cold | 0.99799 | 0.99909 | met |
| rms noise of a code from its two comparator decisions, an estimate: the comparator's own (cmp_noise) at each, the noise on outf weighed by the two trips' difference, the input current's charge between them, over one count of ramp | at most 0.4 | 0.33617 | LSB | ss_cold | 0.19411 | 0.33617 | met on the schematic |
| the model's PRE_RD with the filter's lag and Vos - Vcmp moved by 3 sigma of its spread (op-amp over 100 seeds, comparator over 30, schematic, this corner), the longer sign; two clocks from the 73-clock timeout | at most 71 | 68 | clocks | ss_cold | 61 | 68 | met on the schematic |
| share of the model's draws (4000 parts: offsets from this corner's spreads, decision noise, trim from 8 noisy test-mode conversions) with \|code_trim - 0\| <= 1 at 0 V | at least 99 | 98.975 | % | ss_cold | 98.975 | 99.575 | missed on the schematic |
| as trim_000, \|code_trim - 64\| <= 1 at 0.25 V | at least 99 | 99.025 | % | ss_cold | 99.025 | 99.725 | met on the schematic |
| as trim_000, \|code_trim - 192\| <= 1 at 0.75 V | at least 99 | 99.6 | % | ss_cold | 99.6 | 100 | met on the schematic |
| PRE_RD's trip as a fractional count (the ramp's crossing of the comparator's trip level between the falling edges around it), model minus transistors, 0.75 V conversion | at least -0.2, at most 0.2 | -0.014396 | count | ss_cold | -0.014396 | -0.0097778 | met on the schematic |
| RUN_DOWN's trip as a fractional count, model minus transistors, 0.75 V conversion | at least -0.2, at most 0.2 | -0.013975 | count | ss_cold | -0.013975 | -0.010413 | met on the schematic |
| out - vg at the end of RUN_UP, model minus transistors, in counts of the run-down slope, 0.75 V conversion | at least -0.1, at most 0.1 | -0.04867 | count | sf_cold | -0.04867 | -0.032472 | met on the schematic |
| codes of no width in the model's sweep (DNL of -1 or less) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
<!-- RESULTS-TABLE end -->

## Set-up and use

Two commands do all the set-up and use on a fresh machine with the tools below:

    make convert VIN=0.75     # one conversion at tt: extracted cells + logic in d_cosim; prints code and N2
    make test                 # the project's tests and sign-off (CI runs this through .ci/run)

Both build what they need first: the conversion control for d_cosim, and the drawn cells
(`build/NAME.gds`, from `layout/NAME.tcl` by Magic through `layout/write.tcl`). `make test`
runs the model's and the INL/DNL code's short tests (pytest), then the sign-offs: each drawn
cell alone (`signoff/core.toml` and `signoff/inmux.toml`, `rstsw.toml`, `rint.toml`,
`cint.toml`: DRC, LVS, extraction and rows on the cell), the macro (`signoff/macro.toml`: DRC,
LVS of the whole, its LEF, the virtual ground's coupling, a conversion on the extracted macro)
and the converter with every drawn cell extracted (`signoff/rapdual.toml`: every bench at the
five corners, the model at each corner, the logic's bench and its OpenROAD flow, the planted
faults).

Other targets (not part of CI): `make macro` builds the macro's GDS and its LEF abstract
(`build/rapdual_macro.lef`, Magic's `lef write`); `make tester` replays the production sequence
on transistors at the five corners (a calibration's 8 test-mode counts, then 0.25 V and 0.75 V
judged on code_trim, one run of `benches/trim.sp` a corner) against `tester/windows.csv`,
whose windows come from the model's spreads, and writes its result, the share of good parts
its windows reject over the model's draws, and its run time to `build/tester/`; `make trim`
runs the zero trim on transistors at tt on three mismatch samples (note "Zero trim on
transistors"); `make logic` runs the logic's bench alone; `make flow` the logic's OpenROAD flow
alone; `make doc/core-layout.png doc/macro-layout.png` redraws the layout pictures (KLayout's
Python module, `$PYTHON_EXE`). The datasheet is `doc/datasheet.md`; its tables come from the
sign-off runs through `tools/datasheet_tables.py`, its plots through `doc/plots.py`.

Tools the project needs: ngspice (with XSPICE `d_cosim` and Icarus Verilog's `ivlng.so`),
Icarus Verilog, Magic with the kit's set-up, GNU make, the SKY130A kit under `$PDK_ROOT`,
OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's flow), Python 3 with
numpy, scipy, matplotlib and pytest (`.ci/run` installs the four from PyPI when missing), and
**`signoff`**, the sign-off command that judges the project (`signoff run signoff/NAME.toml`).
Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, which CI prints.

Crossings (corners that the specification's ranges allow and the lock leaves out) are run by
hand, outside CI: `signoff sim signoff/crossings.toml BENCH --corner NAME` (note
"Crossings: the corners the lock leaves out").

## Layout of the project

| path | what |
|---|---|
| `netlist/` | one subcircuit a file: `bias`, `opamp`, `cmpfilt` (the comparator's input filter), `comparator`, `inmux`, `rstsw`, `rint`, `cint`; `rint_tc` (rint with the kit's lost temperature coefficient and noise restored); parents `core`, `rapdual` (for simulation), `rapdual_macro` (the drawn macro's schematic) |
| `layout/` | one Magic script a drawn cell: `core.tcl` (places `bias.tcl`, `opamp.tcl`, `comparator.tcl`, `cmpfilt.tcl`), `inmux.tcl`, `rstsw.tcl`, `rint.tcl`, `cint.tcl`, `rapdual_macro.tcl` (the macro); `util.tcl` (drawing primitives), `write.tcl` (writes one GDS), `lef.tcl` (the macro's LEF), `png.py` (the layout pictures) |
| `rtl/` | `rapdual_ctrl.sv` (the conversion control, calibration included), `rapdual_trim.sv` (the trim's arithmetic), `rapdual_cosim.sv` (its wrapper for d_cosim: one input vector, outputs in two ports of at most 32 bits) |
| `tb/` | the logic's self-checking bench (behavioural integrator and comparator, reset test), and the routed netlist's gate-level bench for the flow's power |
| `flow/` | the logic through the kit's stock OpenROAD flow for sky130hd (`run.sh`, `config.mk`, constraints, timing and power report) |
| `benches/` | ngspice decks, one per bench of the sign-off configurations; `vg_caps.py`, the macro's bench that reads vg's wiring capacitors from its extraction |
| `signoff/` | the sign-off configurations (`rapdual.toml`; one per drawn cell: `core.toml`, `inmux.toml`, `rstsw.toml`, `rint.toml`, `cint.toml`; `macro.toml`; `crossings.toml`, run by hand), the locked limits, the pending list |
| `model/` | the converter's model (`rapdual_model.py`, clock by clock, with gain, offset, leakage, comparator and its input filter, injection, decision noise and the trim's arithmetic), its INL/DNL code (`inldnl.py`) and its sign-off bench (`bench.py`, bench `model`: each corner's parameters from that corner's transistors, core extracted; offsets' spreads, decision noise, PRE_RD at 3 sigma and the trimmed accuracy over the model's draws) |
| `tests/` | the model's and the INL/DNL code's short tests (pytest), their capture files (`cases/`, written by `cases/make_cases.py`) |
| `tests/faults/` | planted faults, patches that the sign-off applies to a copy |
| `notes/` | design notes per block and per drawn cell (`layout-NAME.md`), design failures (cause and fix), the RC range's three attempts (`rc-attempts.md`) |
| `tester/` | `make tester`: the production sequence on transistors (`run_tester.py`), its windows (`windows.csv`) and the model's draws through them (`model_yield.csv`), both generated by `make_windows.py` from the model bench's runs |
| `doc/` | the datasheet (`datasheet.md`), its plots and their script (`plots.py`), the design review table (`design_review.rst`), the layout pictures of the core and the macro |
| `tools/` | `readme_table.py` (the table above, from a sign-off run), `datasheet_tables.py` (the datasheet's tables, from a sign-off run), `production_trim.py` (the production trim's figure: N0 at tt used at ss_cold and ff_hot, from a sign-off run) |
