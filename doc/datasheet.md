# Rapdual: 8-bit dual-slope housekeeping ADC, SKY130 (datasheet)

Engineering notes. The results tables below are generated from a sign-off run by
`tools/datasheet_tables.py`; the plots by `doc/plots.py`. Each figure says what it judged:
**model** (the Python model, with parameters from that corner's transistors), **schematic**
(the block's hand-written netlist alone), **extracted** (Magic's extraction of the drawn cells
named, capacitance only) or **logic** (the SystemVerilog bench, or the routed logic from its
flow).

## What it is

Rapdual converts a divided battery or rail voltage of 0 to 0.996 V into an 8-bit code
(LSB 1/256 V = 3.906 mV, codes clamped at 0 and 255) for a power-management chip's
housekeeping. It is a dual-slope converter: an active RC integrator (20 MΩ res_xhigh_po,
30 pF cap_mim_m3_1, RC 600 µs nominal) about a common mode of 1.125 V, run up on the input
for 128 clocks and run down against a 1.625 V reference until a clocked comparator trips.
The run-down count N2 = 288 − 256·vin gives the code, 288 − N2. A run-down to the trip
before the run-up cancels the comparator's offset and delay and the logic's one-clock
latency. One conversion takes at most 550 clocks of a 1 MHz clock (0.55 ms).

Blocks: a self-biased beta-multiplier bias on res_high_po with its start-up; a two-stage
op-amp (NMOS input pair, Miller compensation through a common-gate current buffer); a
preamplified StrongARM comparator with an SR latch, behind a first-order input filter
(cmpfilt: 0.75 MΩ res_high_po, 1.82 pF MIM, τ 1.24 to 1.95 µs) that quiets the integrator's
wideband noise at its two decisions; an input multiplexer of three transmission gates; a reset
T-switch across the capacitor; the conversion control in synthesisable SystemVerilog, with a
digital zero trim (`cal`, `code_trim`). Bias, op-amp, filter and comparator form the drawn
`core`; the multiplexer, reset switch, rint and cint are drawn as cells of their own, and the
five form the macro `rapdual_macro` with pins on its boundary (see "Layout"). The converter's
benches simulate each cell's extraction.

```
 vin ──┐      inmux (3 TGs)        rint 20 MΩ          cint 30 pF
 vss ──┼──[sel_in|sel_gnd|sel_ref]──rfar──/\/\/──vg──┬──||───┬── out ─[cmpfilt]─ outf ─> comparator inp
 vrefp ┘                                            │  top  bot        │                   inn <── vcm
                                                    ├──[rstsw]─────────┤               clk ─┘   │
                                    vcm ── opamp inp│  opamp inn = vg   │                        cmp
                                                    └── opamp ──────────┘                        │
 bias ── ib_op ─> opamp, ib_cmp ─> comparator                                                    v
 logic (SystemVerilog): clk rst_n start test_mode cal cmp ──> sel_* rst_int code code_trim count done ...
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | analog and logic | 1.8 V (1.7 to 1.9 V) |
| vss | supply | | ground |
| vin | analog in | | input, 0 to 0.996 V, source impedance at most 10 kΩ; at 1.7 V and 105 C it returns vrefp's excess current (see vrefp) into the source during PRE_RD and RUN_DOWN |
| vrefp | analog in | | run-down reference, 1.625 V (a bench source; about 25 nA at tt and up to about ten times that at 1.7 V and 105 C with fast devices, most of which leaves through vin; not counted in power) |
| vcm | analog in | | integrator common mode and comparator threshold, 1.125 V (a bench source) |
| clk | digital in | logic, comparator | 1 MHz conversion clock; the comparator decides on the falling edge, the logic samples on the rising edge |
| rst_n | digital in | logic | asynchronous reset, active low; the integrator is held in reset (IDLE) |
| start | digital in | logic | sampled on a rising edge in IDLE; starts a conversion |
| test_mode | digital in | logic | sampled with start: the run-up integrates vss whatever vin is; `count` then reads the zero-input count, ideally 288 |
| cal | digital in | logic | sampled in IDLE as start is (start wins when both are high): a calibration, 8 test-mode conversions under one busy, whose summed counts go into the trim register |
| code[7:0] | digital out | logic | clamp(288 − N2, 0, 255), valid from `done` until the next conversion's result; untrimmed (the specification's rows judge it) |
| code_trim[7:0] | digital out | logic | the code with the zero trim: clamp(288 − round(N2 − (S/8 − 288)(128 + N2)/416), 0, 255), S the calibration's summed counts, round half up; equal to code before any calibration (and after rst_n), 0 with no result |
| count[8:0] | digital out | logic | the raw run-down count N2, 1 to 321 (321: cut) |
| done | digital out | logic | high for the DONE clock of a valid conversion |
| busy | digital out | logic | high from START to DONE; through a calibration, from its first START to its last DONE |
| overrange | digital out | logic | N2 passed 320 counts (input below zero): the run-down was cut |
| error | digital out | logic | PRE_RD tripped before 24 clocks or timed out at 73 (comparator stuck); no code; held until the next start. In a calibration, an error or an overranging conversion abandons it and keeps the trim register as it was |

Inside the converter, between the analog part (`netlist/rapdual.spice`) and the logic
(`rtl/rapdual_ctrl.sv`): sel_in, sel_gnd, sel_ref (the multiplexer's selects), rst_int (the
reset switch) and cmp (the comparator's output).

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply vdd | 1.7 | 1.8 | 1.9 | V | single supply |
| Temperature | −40 | 27 | 105 | °C | |
| Input vin | 0 | | 0.996 | V | below 0: code 0 (overrange past N2 = 320); above 0.996 V: code 255 |
| Source impedance | | | 10 | kΩ | the benches drive vin through 10 kΩ |
| vcm | | 1.125 | | V | bench source |
| vrefp | | 1.625 | | V | bench source |
| Clock | | 1 | | MHz | one count a clock; the benches drive it through 1 kΩ with 3 ns edges |
| Conversion time | | | 550 | clocks | any input; zero input is the longest in range (row conversion_time) |

Corners of the sign-off (the specification's locked corners). RC is the integrator's time
constant with rint's restored temperature coefficient (bench rc_value, row rc_time_constant);
the project's own row for it (454..769 us) is missed and pending, and the sequence is held at
both ends of the RC range by the rows out_peak and pre_rd_mismatch.

<!-- DATASHEET-CORNERS begin -->
<!-- generated by tools/datasheet_tables.py; do not edit -->
From the final CI run of 2026-12-26 14:19 UTC (.ci/run on a clean clone of 6d23ad8, 28 min 51 s, 173.5 CPU-minutes: signoff run signoff/rapdual.toml and signoff/macro.toml; tools/production_trim.py on the same run) (`build/signoff/rapdual/spec/values.csv`).

| Corner | Process | vdd (V) | Temperature (C) | res, cap | vcm, vrefp (V) | RC (us), rc_value, rint, cint extracted | Stresses |
|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nominal, nominal | 1.125, 1.625 | 601.9 |  |
| ss_cold | ss | 1.7 | -40 | high, high | 1.125, 1.625 | 921.7 | slowest devices, least headroom, the longest PRE_RD |
| ff_hot | ff | 1.9 | 105 | low, low | 1.125, 1.625 | 378.5 | most leakage and current, the largest swing |
| sf_cold | sf | 1.7 | -40 | low, low | 1.125, 1.625 | 528.9 | fast NMOS, slow PMOS: the op-amp pair's headroom |
| ff_hot_low | ff | 1.7 | 105 | low, low | 1.125, 1.625 | 378.5 | the largest swing at the lowest supply |
<!-- DATASHEET-CORNERS end -->

## Conversion sequence

One count is one clock (1 µs). Select lines change on the rising edge; the switch cells make
their own break-before-make.

| Phase | Clocks | rfar | rst_int | What happens |
|---|---|---|---|---|
| IDLE | until start | vss | 1 | integrator held in reset |
| START | 1 | vss | 0 | start sampled |
| RESET | 2 | vss | 1 | cint discharged, out = vg = vcm + Vos |
| GND_INT | 24 | vss | 0 | out rises 24·vcm/RC (30 to 72 mV over the corners) |
| PRE_RD | to the trip, 24 to 72 | vrefp | 0 | run down to the comparator's trip; < 24 or 73 is an error, no code |
| RUN_UP | 128 | vin (vss in test mode) | 0 | out rises by 128 µs·(vcm − vin)/RC |
| RUN_DOWN | N2 to the trip, ≤ 321 | vrefp | 0 | N2 = 288 − 256·vin; past 320: overrange |
| DONE | 1 | vss | 1 | code = clamp(288 − N2, 0, 255), done high |

Both run-downs end on the same sampled trip with the same slope, so the comparator's offset
and delay and the one-clock sampling latency cancel. The residue of PRE_RD (0 to 1 count)
carries into RUN_DOWN: code = 256·vin − ceil(δ − ε) for an analog error of δ counts. Errors
that do not cancel, in counts per volt at the virtual ground: 448 at 0.75 V, 704 at 0.25 V,
832 at zero input. The largest is the reset switch's leakage into the virtual ground when hot
on the noiseless part, and the op-amp's random offset on silicon (see "Silicon accuracy").

Calibration (on request, `cal`): 8 test-mode conversions back to back (about 4 ms), busy
throughout, done pulsing and count updating at each so that a tester can read the 8 counts; at
the eighth DONE their sum S enters the trim register, whose flip-flops are clock-gated (the
kit's sky130_fd_sc_hd__dlclkp) and hold still between calibrations. A calibration conversion
that errs or overranges (N2 > 320, a part far outside the offset the trim is for) abandons the
calibration with error set; rst_n clears the register. The trim removes the op-amp's offset to
first order: with N0 = S/8, d(N2) = (N0 − 288)(128 + N2)/416 (the second-order residue is under
0.02 count at 3.4 mV of offset).

![Integrator over one conversion](integrator-tt.png)

*The integrator's output and virtual ground over one conversion at 0.75 V, tt, every cell
extracted, logic in d_cosim (bench convert, file convert_wave.txt of the run named in the picture's
caption), with the phases shaded from the select lines.*

## Results per corner

The rows of the sign-off configuration (`signoff/rapdual.toml`, with the specification's
locked rows), each at the corners it names. A row with an `at` runs at those points (e.g.
vin = 0.75 V); a mismatch row gives its statistic over fixed seeds. "Netlist" says what was
simulated: the drawn cells a bench holds are Magic's extractions (capacitance only), named;
"schematic" is a block's netlist alone. "not run": no value in the runs named above the table;
"-": the row does not run at that corner.

<!-- DATASHEET-RESULTS begin -->
<!-- generated by tools/datasheet_tables.py; do not edit -->
From the final CI run of 2026-12-26 14:19 UTC (.ci/run on a clean clone of 6d23ad8, 28 min 51 s, 173.5 CPU-minutes: signoff run signoff/rapdual.toml and signoff/macro.toml; tools/production_trim.py on the same run) (`build/signoff/rapdual/spec/values.csv`).

The specification's rows (locked):

| Row | Figure | Limit | Netlist | tt | ss_cold | ff_hot | sf_cold | ff_hot_low |
|---|---|---|---|---|---|---|---|---|
| open_loop_gain | opamp_ac.gain_db: op-amp open-loop DC gain, core extracted | >= 66 dB | core, cint extracted | 98.52 | 96.47 | 99.41 | 92.88 | 97.75 |
| phase_margin | opamp_ac.pm_deg: follower loop, loaded by the comparator and the integrating capacitor's bottom plate, core extracted | >= 60 deg | core, cint extracted | 80.5 | 82.72 | 78.96 | 72.37 | 78.8 |
| follower_peaking (stretch) | opamp_ac.peaking_db: closed-loop follower peaking, core extracted | <= 0.5 dB | core, cint extracted | 0.0001942 | 0 | 0.000617 | 0.01207 | 0.0006705 |
| bias_startup | bias_startup.iref_ratio: bias current after a supply ramp from 0 V over its current when forced into its operating state | 0.99 .. 1.01 | core extracted | 1 (tramp=1u) / 1 (tramp=1m) | 1 (tramp=1u) / 1 (tramp=1m) | 1 (tramp=1u) / 1 (tramp=1m) | 1 (tramp=1u) / 1 (tramp=1m) | 1 (tramp=1u) / 1 (tramp=1m) |
| convert_075 | convert.code_err_lsb: code minus 256*vin at 0.75 V, logic in d_cosim, core extracted, before trim | +-2 LSB | core, rint, cint, inmux, rstsw extracted | 0 | 0 | 0 | 0 | 0 |
| convert_025 | convert.code_err_lsb: code minus 256*vin at 0.25 V, logic in d_cosim, core extracted, before trim | +-2 LSB | core, rint, cint, inmux, rstsw extracted | 1 | - | - | - | - |
| conversion_time | convert.conv_us: start to result at zero input, the longest in-range conversion, 1 MHz clock | <= 550 us | core, rint, cint, inmux, rstsw extracted | 502 | 504 | 501 | 502 | 502 |
| power | convert.power_uw: average supply power over one conversion, transistors | <= 25 uW | core, rint, cint, inmux, rstsw extracted | 6.587 | - | - | - | - |
| opamp_offset | opamp_offset.vos_mv: op-amp input offset, \|mean\| + 3 sigma over fixed-seed mismatch, schematic, before trim | +-7 mV (3sigma, 100 samples) | schematic | -3.393 .. 3.14 (3sigma, 100 samples) | - | - | - | - |
| model_inl | model.inl_lsb: model INL over every code, worst code, parameters from this corner's transistors | +-1 LSB | model | 0 .. 0.01402 | 0 .. 0.01819 | 0 .. 0.01118 | 0 .. 0.01861 | -0.002996 .. 0 |
| model_dnl | model.dnl_lsb: model DNL over every code, worst code | +-0.5 LSB | model | -0.0001977 .. 0.0002356 | -0.0002262 .. 0.0002951 | -0.0001739 .. 0.0001907 | -0.0002214 .. 0.0002977 | -3.419e-05 .. 6.963e-05 |
| model_agreement | model.vs_transistors_lsb: model code minus transistor code at 0.75 V | +-1 LSB | model | 0 | 0 | 0 | 0 | 0 |
| model_inl_tight (stretch) | model.inl_lsb: model INL over every code, stretch bound | +-0.5 LSB | model | 0 .. 0.01402 | 0 .. 0.01819 | 0 .. 0.01118 | 0 .. 0.01861 | -0.002996 .. 0 |
| logic_bench | logic.failures: failed checks of the conversion control's self-checking bench, reset test with no unknown output included | <= 0 | logic (RTL bench) | 0 | - | - | - | - |
| logic_setup_slack | flow.setup_slack_ns: worst setup slack of the routed conversion control, slow and fast corners, 5% derate | >= 0 ns | logic (routed) | 97.87 | - | - | - | - |
| logic_hold_slack | flow.hold_slack_ns: worst hold slack of the routed conversion control, slow and fast corners, 5% derate | >= 0 ns | logic (routed) | 0.1047 | - | - | - | - |
| logic_route_violations | flow.violations: violations left after detailed routing of the conversion control | <= 0 | logic (routed) | 0 | - | - | - | - |

The project's own rows (block budgets and design margins):

| Row | Figure | Limit | Netlist | tt | ss_cold | ff_hot | sf_cold | ff_hot_low |
|---|---|---|---|---|---|---|---|---|
| bias_supply | bias_op.bias_supply_ua: bias cell supply current with both outputs loaded | <= 1.5 uA | schematic | 0.9752 | 0.7034 | 1.345 | 0.9186 | 1.326 |
| bias_line | bias_op.ib_line_pct: largest change of either bias output over vdd 1.7..1.9 V, of its value at 1.8 V | <= 5 % | schematic | 0.9324 | 1.196 | 0.7568 | 1.188 | 0.7568 |
| opamp_supply | opamp_ol.opamp_supply_ua: op-amp supply current, out at vcm | <= 4 uA | schematic | 1.695 | 1.22 | 2.34 | 1.593 | 2.304 |
| opamp_swing_high | opamp_ol.swing_hi_v: highest out with the op-amp's DC gain at or above 66 dB (the run-up peaks near 1.51 V at RC 375 us) | >= 1.52 V | schematic | 1.715 | 1.625 | 1.75 | 1.61 | 1.605 |
| opamp_swing_low | opamp_ol.swing_lo_v: lowest out with the op-amp's DC gain at or above 66 dB | <= 1.05 V | schematic | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |
| opamp_gain_over_swing | opamp_ol.gain_min_db: smallest op-amp DC gain with out anywhere in 1.05..1.52 V | >= 66 dB | schematic | 91.11 | 86.07 | 93.14 | 82.39 | 84.02 |
| opamp_pair_vds | opamp_ol.pair_vds_v: op-amp input pair's drain-source voltage (o1 - tail), out at vcm: its headroom out of triode | >= 0.1 V | schematic | 0.4232 | 0.229 | 0.6308 | 0.1608 | 0.4315 |
| opamp_offset_budget | opamp_offset.vos_mv: op-amp offset, \|mean\| + 3 sigma, within the 5.2 mV that keeps the model's PRE_RD at 3 sigma (with the comparator's spread and the filter's lag) at 71 clocks at ss_cold | +-5.2 mV (3sigma, 100 samples) | schematic | -3.393 .. 3.14 (3sigma, 100 samples) | -3.405 .. 3.15 (3sigma, 100 samples) | -3.598 .. 3.335 (3sigma, 100 samples) | - | - |
| phase_margin_aim (stretch) | opamp_ac.pm_deg: follower loop phase margin, the design's aim above the 60 deg row | >= 65 deg | core, cint extracted | 80.5 | 82.72 | 78.96 | 72.37 | 78.8 |
| cmp_decisions | cmp_tran.cmp_errors: wrong decisions, from +-1 mV to the ends of the integrator's swing (1.05 V, 1.52 V) | <= 0 | schematic | 0 | 0 | 0 | 0 | 0 |
| cmp_delay | cmp_tran.cmp_delay_ns: falling clock edge to out, of the half clock (500 ns) the logic leaves it | <= 100 ns | schematic | 2.121 | 3.19 | 1.608 | 3.087 | 1.968 |
| cmp_supply | cmp_tran.cmp_supply_ua: comparator average supply current, clocked at 1 MHz | <= 1.5 uA | schematic | 0.8964 | 0.6715 | 1.205 | 0.8345 | 1.158 |
| cmp_offset | cmp_offset.cmp_vos_mv: comparator input offset, \|mean\| + 3 sigma over fixed-seed mismatch | +-5 mV (3sigma, 30 samples) | schematic | -2.532 .. 2.716 (3sigma, 30 samples) | -2.567 .. 2.817 (3sigma, 30 samples) | -2.316 .. 2.599 (3sigma, 30 samples) | - | - |
| inmux_ron | sw_ron.inmux_ron_kohm: input multiplexer on-resistance, worst over 0..1.625 V at the integrating current | <= 20 kOhm | inmux extracted | 2.064 | 4.112 | 1.615 | 3.599 | 2.02 |
| rstsw_ron | rstsw_leak.rstsw_ron_kohm: reset switch on-resistance at vcm | <= 20 kOhm | rstsw extracted | 8.512 | 10.37 | 6.363 | 11.24 | 8.036 |
| inmux_break_before_make | sw_ron.inmux_bbm_ns: smallest gap between one channel off and the next on (negative: overlap) | >= 0 ns | inmux extracted | 0.6432 | 1.065 | 0.4223 | 0.9457 | 0.583 |
| inmux_runup_error | sw_ron.inmux_runup_err_mv: error at rfar in the run-up, vin 0.75 V through 10 kOhm: off-channel leakage and drops (0.5 mV is 0.13 LSB) | +-0.5 mV | inmux extracted | 0.2146 | 0.2301 | 0.2099 | 0.2187 | 0.2167 |
| inmux_rundown_error | sw_ron.inmux_rundown_err_mv: error at rfar in the run-down against vrefp: the off input channel's leakage through the reference switch | +-0.5 mV | inmux extracted | -0.01425 | -0.01443 | -0.01508 | -0.01509 | -0.1357 |
| rstsw_leakage | rstsw_leak.rstsw_leak_pa: open reset switch leakage into the virtual ground, out at 1.05 V and 1.50 V | <= 25 pA | rstsw extracted | 0.451 | 0.55 | 2.542 | 0.55 | 2.742 |
| rc_time_constant | rc_value.rc_us: rint times cint, within the range the sequence is built for | 454 .. 769 us | rint, cint extracted | 601.9 | 921.7 | 378.5 | 528.9 | 378.5 |
| rint_tempco_cold | rint_value.rint_cold_pct: rint from 27 C to -40 C: the kit's res_xhigh_po coefficient, which ngspice drops and rint restores (+16.8..+18.8 % over the res corners) | 15 .. 21 % | rint extracted | 17.78 | 18.79 | 16.76 | 16.76 | 16.76 |
| rint_tempco_hot | rint_value.rint_hot_pct: rint from 27 C to 105 C: the kit's res_xhigh_po coefficient, restored (-16.5..-18.8 % over the res corners) | -21 .. -15 % | rint extracted | -17.63 | -18.81 | -16.45 | -16.45 | -16.45 |
| rint_noise | rint_value.rint_noise_ratio: rint's noise over a plain resistor's thermal noise (the kit's body alone is noiseless) | 0.9 .. 1.1 | rint extracted | 1 | 1 | 0.9998 | 1 | 0.9998 |
| test_mode_count | convert.count: raw count in test mode (input tied to ground, vin at 0.5 V ignored), ideally 288 | 286 .. 290 | core, rint, cint, inmux, rstsw extracted | 288 | - | - | - | - |
| logic_power | flow.power_uw: the routed logic's power converting 0.75 V back to back, the logic's share of the power budget | <= 3 uW | logic (routed) | 2.739 | - | - | - | - |
| pre_rd_mismatch | convert.pre_rd: PRE_RD clocks at zero input over mismatch, one under the 73-clock timeout | <= 72 | core, rint, cint, inmux, rstsw extracted | - | 56 .. 63 (8 samples) | - | - | - |
| out_peak | convert.out_peak_v: highest integrator output over a zero-input conversion, within the op-amp's swing | <= 1.52 V | core, rint, cint, inmux, rstsw extracted | 1.364 | 1.281 | 1.504 | 1.398 | 1.504 |
| convert_above_vcm | convert.code: code at vin = 1.3 V (above vcm and full scale): 255, and no error flag (an error prints no code) | 255 .. 255 | core, rint, cint, inmux, rstsw extracted | 255 | - | - | - | - |
| cmp_noise | cmp_noise.cmp_noise_uv: comparator's own input-referred noise in the core, an estimate from .noise of the preamp (1 kHz..10 GHz over its gain, clock held high); leaves out the StrongARM's regeneration noise (hand estimate 40..62 uV at tt) | <= 130 uV | core extracted | - | 111.4 | - | - | - |
| cmpfilt_noise | cmp_noise.flt_noise_ratio: the comparator's input filter: its resistor's noise on outf over 4kTR (a noiseless resistor model reads ~0) | 0.9 .. 1.1 | core extracted | 0.9989 | 0.9986 | 0.9991 | 0.998 | 0.999 |
| decision_noise | model.decision_noise_lsb: rms noise of a code from its two comparator decisions, an estimate: the comparator's own (cmp_noise) at each, the noise on outf weighed by the two trips' difference, the input current's charge between them, over one count of ramp | <= 0.4 LSB | model | 0.2609 | 0.3362 | 0.1941 | 0.2129 | 0.1948 |
| pre_rd_3sigma | model.pre_rd_3sigma: the model's PRE_RD with the filter's lag and Vos - Vcmp moved by 3 sigma of its spread (op-amp over 100 seeds, comparator over 30, schematic, this corner), the longer sign; two clocks from the 73-clock timeout | <= 71 clocks | model | 64 | 68 | 61 | 63 | 61 |
| trim_000 | model.trim_000: share of the model's draws (4000 parts: offsets from this corner's spreads, decision noise, trim from 8 noisy test-mode conversions) with \|code_trim - 0\| <= 1 at 0 V | >= 99 % | model | 99.3 | 98.97 | 99.58 | 99.15 | 99.4 |
| trim_025 | model.trim_025: as trim_000, \|code_trim - 64\| <= 1 at 0.25 V | >= 99 % | model | 99.5 | 99.03 | 99.5 | 99.72 | 99.45 |
| trim_075 | model.trim_075: as trim_000, \|code_trim - 192\| <= 1 at 0.75 V | >= 99 % | model | 100 | 99.6 | 99.97 | 99.9 | 99.97 |
| model_trip_pre_rd | model.model_trip_pre_rd: PRE_RD's trip as a fractional count (the ramp's crossing of the comparator's trip level between the falling edges around it), model minus transistors, 0.75 V conversion | +-0.2 count | model | -0.01079 | -0.0144 | -0.009778 | -0.01349 | -0.01055 |
| model_trip_run_down | model.model_trip_run_down: RUN_DOWN's trip as a fractional count, model minus transistors, 0.75 V conversion | +-0.2 count | model | -0.01137 | -0.01397 | -0.01041 | -0.01361 | -0.01098 |
| model_runup_vx | model.model_runup_vx: out - vg at the end of RUN_UP, model minus transistors, in counts of the run-down slope, 0.75 V conversion | +-0.1 count | model | -0.03556 | -0.03665 | -0.03289 | -0.04867 | -0.03247 |
| missing_codes | model.missing_codes: codes of no width in the model's sweep (DNL of -1 or less) | <= 0 | model | 0 | 0 | 0 | 0 | 0 |
<!-- DATASHEET-RESULTS end -->

### Transfer, INL and DNL (model)

![Transfer error, DNL and INL per corner](transfer-inl-dnl.png)

*The model's code transitions per corner, with its parameters (gain, offset, leakage,
comparator offset and delay, injection, noise) taken from that corner's transistors
(bench model, file model_transitions.csv). Top: the transition into code k, 256·T(k) − k in
LSB; an ideal converter's lies in (−1, 0], set by the PRE_RD residue. INL is terminal-based
(IEEE Std 1241); the legends give each corner's signed worst value. The caption in the
picture names the run.*

### Integrator op-amp loop

![Op-amp follower loop gain and phase](opamp-loop.png)

*Loop gain of the op-amp as a follower, loaded by the comparator and cint's bottom plate,
core and cint extracted (bench opamp_ac, file opamp_ac_loop.txt); dots mark the unity-gain frequency,
and the legend gives each corner's DC loop gain, unity-gain frequency and phase margin, read
from the same curves. The caption in the picture names the run.*

## Silicon accuracy

The sign-off's transients are noiseless and free of mismatch. What decides codes on silicon
beyond them (the noise at the two comparator decisions, the op-amp's and the comparator's
random offsets, PRE_RD's guard against its timeout, the trim) comes from the model bench at
each corner with that corner's parameters: decision noise is an estimate from .noise on the
extracted cells (the op-amp's output noise through the filter, the filter's own kT/C, the
comparator preamp's own noise; the StrongARM's regeneration noise is not in it), the offsets'
spreads from mismatch runs of the schematic blocks inside the bench (the sign-off's seeds), and
the shares from the model's draws (4000 parts a corner: offsets from the spreads, noise on every
decision, N0 from 8 noisy test-mode conversions through the logic's arithmetic). The production
trim takes N0 at tt and uses it at ss_cold and ff_hot on the same seeds (the op-amp's offset per
seed at the three corners, sign-off samples): a figure with no row.

<!-- DATASHEET-SILICON begin -->
<!-- generated by tools/datasheet_tables.py; do not edit -->
From the final CI run of 2026-12-26 14:19 UTC (.ci/run on a clean clone of 6d23ad8, 28 min 51 s, 173.5 CPU-minutes: signoff run signoff/rapdual.toml and signoff/macro.toml; tools/production_trim.py on the same run) (`build/signoff/rapdual/spec/values.csv`). The tester's row: `tester/model_yield.csv`; the production trim: `build/production_trim.txt`.

| Figure (model bench; draws are the model's) | tt | ss_cold | ff_hot | sf_cold | ff_hot_low |
|---|---|---|---|---|---|
| decision noise, LSB rms (estimate, row decision_noise <= 0.4) | 0.261 | 0.336 | 0.194 | 0.213 | 0.195 |
| - noise on outf at a decision, uV (estimate) | 77.9 | 64.5 | 94.5 | 73.4 | 94.7 |
| - comparator's own, uV (estimate, cmp_noise) | 131.6 | 111.4 | 154.0 | 121.5 | 154.6 |
| - one count of ramp, mV | 0.831 | 0.543 | 1.321 | 0.946 | 1.321 |
| filter tau, us (core extracted) | 1.65 | 1.95 | 1.37 | 1.24 | 1.37 |
| op-amp offset mean / sigma, mV (100 seeds, schematic) | -0.126 / 1.089 | -0.128 / 1.092 | -0.132 / 1.156 | -0.139 / 1.123 | -0.132 / 1.156 |
| comparator offset mean / sigma, mV (30 seeds, schematic) | 0.100 / 0.868 | 0.117 / 0.878 | 0.150 / 0.829 | 0.125 / 0.870 | 0.117 / 0.779 |
| PRE_RD at 3 sigma of Vos - Vcmp, clocks (row pre_rd_3sigma <= 71) | 64 | 68 | 61 | 63 | 61 |
| PRE_RD, both offsets at 3 sigma opposite (no row), clocks | 66 | 72 | 63 | 65 | 63 |
| op-amp \|mean\| + 3 sigma that PRE_RD allows at 71 clocks, mV | 8.95 | 5.12 | 14.64 | 10.49 | 14.53 |
| within +-1 LSB after a same-corner trim, 0 / 0.25 / 0.75 V, % (rows trim_*, >= 99) | 99.30 / 99.50 / 100.00 | 98.97 / 99.03 / 99.60 | 99.58 / 99.50 / 99.97 | 99.15 / 99.72 / 99.90 | 99.40 / 99.45 / 99.97 |
| within +-1 LSB untrimmed (code), 0 / 0.25 / 0.75 V, % (no row) | 89.5 / 90.8 / 98.3 | 88.8 / 89.9 / 98.0 | 88.5 / 90.4 / 98.3 | 88.3 / 90.9 / 98.5 | 90.5 / 90.7 / 98.5 |
| tester: good parts its windows reject (model's draws, tester/model_yield.csv) | 0 of 4000 (0.000 %) | 0 of 4000 (0.000 %) | 0 of 4000 (0.000 %) | 2 of 4000 (0.050 %) | 2 of 4000 (0.050 %) |
| tester: bad parts rejected, op-amp offset +-10 and +-14 mV (model) | 800 of 800 | 800 of 800 | 800 of 800 | 800 of 800 | 800 of 800 |
| production trim (N0 at tt) within +-1 LSB at 0.25 / 0.75 V, % (no row; tools/production_trim.py) | (trim taken here) | 99.40 / 99.75 | 99.95 / 100.00 | - | - |
<!-- DATASHEET-SILICON end -->

The comparator's kickback on the filtered node (bench cmp_kick, run by hand: note "The
comparator's input filter"): −0.82 to −1.22 mV when the StrongARM evaluates, taken back at
precharge; 31 to 70 µV is left at the next deciding edge, within about 6 µV from one decision
to the next, so it is the same at both trips and cancels.

## Power

The specification's 25 µW covers the whole converter converting, at tt. The analog part's
power is the `power` row (convert.power_uw: the supply's average over one conversion of
0.75 V, transistors with every cell extracted); the logic's comes from its flow (flow.power_uw,
the routed logic). The blocks' rows (each block's schematic alone) show where the analog power
goes; their sum leaves out the switches' drivers and the comparator's activity in the
converter.

<!-- DATASHEET-POWER begin -->
<!-- generated by tools/datasheet_tables.py; do not edit -->
From the final CI run of 2026-12-26 14:19 UTC (.ci/run on a clean clone of 6d23ad8, 28 min 51 s, 173.5 CPU-minutes: signoff run signoff/rapdual.toml and signoff/macro.toml; tools/production_trim.py on the same run) (`build/signoff/rapdual/spec/values.csv`). At tt (1.8 V, 27 C); block currents times 1.8 V.

| Block | Figure | Netlist | Current (uA) | Power (uW) |
|---|---|---|---|---|
| bias | bias_op.bias_supply_ua | schematic, block alone | 0.9752 | 1.76 |
| op-amp | opamp_ol.opamp_supply_ua | schematic, block alone | 1.695 | 3.05 |
| comparator (clocked at 1 MHz) | cmp_tran.cmp_supply_ua | schematic, block alone | 0.8964 | 1.61 |
| sum of the three blocks | | | | 6.42 |
| analog part, converting 0.75 V (blocks, switches, rint, cint) | convert.power_uw | core, rint, cint, inmux, rstsw extracted | | 6.59 |
| conversion control (logic) | flow.power_uw (row logic_power) | logic (routed) | | 2.74 |
| **whole converter** | convert.power_uw + flow.power_uw | | | **9.33** (limit 25) |
<!-- DATASHEET-POWER end -->

## Production test

`make tester` replays the production sequence on transistors at each of the five corners, one
run of `benches/trim.sp` a corner (core extracted, logic in d_cosim, vin through 10 kΩ, no
mismatch), in this order:

| Step | Pins | Read | Ideal | Window |
|---|---|---|---|---|
| zero | cal pulsed: 8 test-mode conversions | cal_n0, the mean of their 8 counts | 288 | the model's N0 ± (counts/V × 3σ of the op-amp's offset + 3σ of N0 from noise + 0.5): ±3.4 to ±4.1 counts |
| v025 | vin = 0.25 V, after the calibration | code_trim | 64 | 62..66 (the specification's ±2 LSB) |
| v075 | vin = 0.75 V | code_trim | 192 | 190..194 |

The windows (`tester/windows.csv`) come from the model bench's figures at each corner
(`tester/make_windows.py`), so they cover the spread of good parts, not one noiseless result;
a window of ±1 count about a noiseless result would reject 12 to 36 % of good parts (design
review, "The tester's windows reject good parts"). The same windows over the model's draws give
the good parts they reject and show bad parts rejected (`tester/model_yield.csv`, in the
table of "Silicon accuracy"). The tester's results and run time go to
`build/tester/tester_report.md` (not committed).

### Production test results

From `make tester TESTER_JOBS=5` (`python3 tester/run_tester.py --jobs 5`), started 2026-12-26
03:02 UTC on commit 9b4cbc8 (its circuits, layouts, logic and benches/trim.sp are those of
the final CI run of 14:19 UTC, whose results table reads as that of the run of 02:36 UTC),
windows of `tester/windows.csv` generated from the run of 02:36 UTC: 15 points, 15 passed, 0
failed; run time 2150 s with the five corners at once (2019 to 2150 s a corner). Transistors,
every cell extracted, logic in d_cosim, no mismatch and no noise:

| Corner | zero: cal_n0 (window) | 0.25 V: code → code_trim (window) | 0.75 V: code → code_trim (window) |
|---|---|---|---|
| tt | 288 (284.02..291.61) | 65 → 65 (62..66) | 192 → 192 (190..194) |
| ss_cold | 288 (284.38..291.51) | 64 → 64 | 192 → 192 |
| ff_hot | 288 (283.77..291.82) | 65 → 65 | 192 → 192 |
| sf_cold | 288 (284.44..291.49) | 64 → 64 | 192 → 192 |
| ff_hot_low | 288 (284.38..291.65) | 64 → 64 | 192 → 192 |

Each corner's 8 calibration counts were equal (288, noiseless), so the trim changed no code; no
step flagged error or overrange. On the release before the leaves were drawn (2026-12-25) tt's
counts were 287, and the trim took 0.54 count off the 0.75 V result (191): a noiseless
calibration keeps its count's step, whichever side of it a part falls (see "Not covered").

## Layout

Every analog block is drawn by its own Magic script from the kit's device generators
(`layout/NAME.tcl`: core, with bias, opamp, comparator and cmpfilt in files of their own;
inmux, rstsw, rint, cint), DRC clean in the kit's KLayout deck and Magic's full rules and LVS
clean alone (`signoff/NAME.toml`, each with one or more rows on the cell). The analog part is
one macro, `rapdual_macro` (`layout/rapdual_macro.tcl`, `make macro`), which places the five
cells, joins them with short straps and has every port on its boundary; `signoff/macro.toml`
checks its DRC, LVS of the whole, its LEF abstract (built by `make macro`, not committed), the
virtual ground's coupling to switching nets, and a 0.75 V conversion on the extracted macro.

<!-- MACRO-FIGURES begin -->
<!-- generated by tools/datasheet_tables.py; do not edit -->
From the final CI run of 2026-12-26 14:19 UTC (.ci/run on a clean clone of 6d23ad8, 28 min 51 s, 173.5 CPU-minutes: signoff run signoff/rapdual.toml and signoff/macro.toml; tools/production_trim.py on the same run) (`build/signoff/macro/report.json` and its logs; the size from `build/rapdual_macro.lef`).

| Figure | Value |
|---|---|
| verdict of signoff/macro.toml | PASS |
| size (LEF) | 192.3 x 234.8 um |
| area | 45134 um^2 |
| wiring capacitance, all nets (extraction) | 1831 fF |
| 0.75 V at tt on the extracted macro: code, code - 256 vin, N2, PRE_RD | 192, 0 LSB, 96, 59 |
| power over that conversion (analog) | 6.589 uW |
| vg's wiring capacitance to vss, to out | 38.88 fF, 246.4 fF |
| vg's to clk, the selects, rst_int, the switches' and the comparator's logic | 0, 0, 0, 0.1339 fF (row vg_switching_cap: at most 1 fF in all) |
| vg's to every other net (the op-amp's own, vcm, vdd) | 14.18 fF |
<!-- MACRO-FIGURES end -->

![The macro](macro-layout.png)

*rapdual_macro from layout/rapdual_macro.tcl: the core on top, the multiplexer (on its side),
rint and the reset switch in the gap, cint below; vg, out and vcm run on metal4 columns from
the op-amp's pins straight down to the switch, rint's end and cint's plates.*

Pins of the macro (the LEF's rectangles; directions as the converter uses them):

| Pin | Direction | Layer | Side |
|---|---|---|---|
| vdd | supply | metal4 | west |
| vss | ground | metal4 | west |
| vin | analog input | metal3 | west |
| vrefp | analog input | metal3 | west |
| vcm | analog input | metal3 | east |
| clk | input (comparator clock) | metal5 | north |
| sel_in, sel_gnd, sel_ref | input (from the logic) | metal3 | west |
| rst_int | input (from the logic) | metal2 | east |
| cmp | output (to the logic) | metal5 | north |

![The drawn core](core-layout.png)

*The drawn core (bias, op-amp, the comparator's filter, comparator) from layout/core.tcl:
common-centroid input pairs with dummies, guard rings.*

## Not covered

- The transistor replay of the tester and `make trim` are noiseless: a part's 8 calibration
  counts are equal, so N0 keeps its count's step (up to one count at 0.25 V after the trim);
  the noisy picture is the model's.
- Decision noise leaves out the StrongARM's regeneration noise (a hand estimate of 40 to 62 µV
  at its input at tt, in quadrature with the preamp's).
- The RC range's own row (454..769 µs) is missed and pending (378.5 to 921.7 µs): of three
  recorded attempts only a res_xhigh_po + res_high_po pair meets it, with a resistor the
  specification does not name (notes/rc-attempts.md); no RC trim exists.
- trim_000 at ss_cold reads 98.975 % of the model's draws against 99 % (pending): the design
  sits at the row's edge (98.975 to 99.375 % over eight seeds of the same draw), on the input
  path's IR drop that the calibration does not see (notes/trim-000-ss-cold.md).
- The macro's pins are placed for this block's own floorplan (digital pins on three sides);
  a chip's floorplan may want them regrouped. The macro's LEF is Magic's abstract (`lef write
  -hide`): pins and obstructions, no antenna figures beyond Magic's.
- A 10-bit version with an auto-zeroed integrator is later work.
