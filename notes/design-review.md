# Design review table: the plan's findings R1 to R8

The findings are those of the plan's design review (Rapdual design review, "R1" to "R8").
Each row names the run or test that answers it and the figure it gave. The figures are those
of the CI run of 2026-12-25 started 09:59 UTC (the README's table), with the core drawn and
extracted in opamp_ac, bias_startup and convert; the block benches simulate schematics.

| Finding | Answered by | Figure |
|---|---|---|
| R1 PRE_RD timeout vs offsets | logic bench (row `logic_bench`): a PRE_RD of 72 clocks converts (code 192), one of 73 flags error with no code; `cmp_offset` (30 seeds, tt), `opamp_offset` (100 seeds, tt); `convert` at ss_cold over 8 mismatch samples (row `pre_rd_mismatch`) | logic: 0 failures. Comparator 2.72 mV, op-amp 3.39 mV (\|mean\| + 3 sigma). Transistor PRE_RD at zero input: 57 to 59 at the five corners without mismatch; 50 to 62 over the 8 samples at ss_cold (RC 915 us), timeout 73 |
| R2 comparator stuck low/high | logic bench cases "cmp stuck low" and "cmp stuck high", and PRE_RD 23 / 24 | stuck low: error, no done, code kept; stuck high: error at PRE_RD 73; PRE_RD 23 error, 24 converts (0 failures) |
| R3 integrator swing at the lowest RC | superseded by R12 (the lock now gives ss_cold the highest RC and ff_hot, ff_hot_low the lowest): `convert --at vin=0.0` at the five corners (row `out_peak`), `cmp_tran` at 1.52 V and 1.05 V, `opamp_ol` | peak out 1.5157 V at ff_hot_low (row 1.52 V); comparator 0 wrong decisions at every corner; op-amp gain >= 66 dB up to 1.605 V at ff_hot_low, at least 82.4 dB over 1.05..1.52 V |
| R4 bias handed the wrong way | netlist/bias.spice: PMOS outputs source into NMOS diodes inside the op-amp and the comparator; `bias_op` | 0.244 uA each output, 0.975 uA in all at tt (1.345 uA at ff_hot, limit 1.5); output change over 1.7..1.9 V at most 1.20 % |
| R5 offset of the load devices | `opamp_offset`, 100 seeds, tt | 3.39 mV (sigma 1.09 mV), against 7 mV and the own 5.5 mV. The op-amp was redesigned so that the buffers' current no longer runs through the mirror (note "Op-amp: offset 6.66 mV against the converter's 5.5 mV", three attempts); shares beside the sizes in netlist/opamp.spice: mirror 54 %, pair 34 %, sinks 7 %, sources 5 % |
| R6 error budget and quantisation | `convert` in CI with vin through 10 kOhm: 0.75 V at the five corners, 0.25 V at tt, 0 V at the five corners | code error 0 LSB at 0.75 V (all five corners, core extracted) and at 0.25 V |
| R7 power table | `convert` row `power` at tt; `bias_op`, `opamp_ol`, `cmp_tran`; `core_supply` (signoff/core.toml) | 6.59 uW at tt (analog, core extracted), plus the routed logic's 2.54 uW from its flow (bench `flow`, own row `logic_power`, CI run of 2026-12-25 14:16 UTC): 9.13 uW for the whole converter against 25 uW. Blocks at tt: bias 0.975 uA, op-amp 1.70 uA, comparator 0.896 uA clocked (schematic); drawn core 2.69 to 5.00 uA over the five corners (budget 8 uA) |
| R8 switches at ss_cold | `sw_ron` at the five corners (note "Switches: input multiplexer and reset T-switch") | input multiplexer 4.11 kOhm worst over 0..1.625 V (ss_cold); reset switch 11.24 kOhm at vcm (sf_cold); limits 20 kOhm. The GND and REF channels are now standard devices (lvt leakage at 1.7 V, 105 C: note "Input multiplexer: off-channel leakage at 1.7 V and 105 C") |




# Review of the first converter: findings R9 to R16

The findings are those of the review of the first converter (Rapdual design review, "R9" to
"R16"). Runs are `signoff sim signoff/rapdual.toml BENCH --corner C` on 2026-12-25 with the
final schematic blocks, unless the row says otherwise; the crossings are in the note
"Crossings: the corners the lock leaves out".

| Finding | Answered by | Figure |
|---|---|---|
| R9 rint's temperature coefficient | rint restores the body's tc1, tc2 as a conductance across the string (a series correction ran away: note "rint: the restored temperature coefficient ran away"); `rc_value` at the five corners prints R at -40, 27 and 105 C (own rows rint_tempco_cold, rint_tempco_hot). The comparator's loads moved to res_high_po, whose coefficient ngspice keeps, since a drawn cell can carry no ideal element | rint 19.894 MOhm at tt; +17.8 % at -40 C, -17.6 % at 105 C (tt); RC 374.9 us (ff_hot, ff_hot_low), 914.98 us (ss_cold), 596.9 us (tt), 524.0 us (sf_cold). The own row rc_time_constant (454..769 us) stays pending with its analysis |
| R10 PRE_RD at 915 us | op-amp offset (own row opamp_offset_budget, 5.5 mV); `convert --corner ss_cold --at vin=0.0 --samples 8` (own row pre_rd_mismatch) | op-amp \|mean\| + 3 sigma 3.39 mV (100 seeds, tt); PRE_RD 50..62 clocks over 8 samples at ss_cold in CI (row: at most 72), 59 without mismatch |
| R11 op-amp pair in triode at sf_cold | op-amp redesign (note "Op-amp: input pair in triode", with three attempts); `opamp_ac`, `opamp_ol` at sf_cold (own row opamp_pair_vds) | sf_cold: gain 92.9 dB, pm 69.6 deg, pair Vds 0.161 V (row 0.10 V), gain over 1.05..1.52 V at least 82.4 dB. fs at 1.7 V, -40 C, res/cap high (x_fs_cold): 97.3 dB, 83.9 deg |
| R12 swing at the lowest RC | `convert --at vin=0.0` at the five corners (own row out_peak); `opamp_ol` (swing row raised to 1.52 V); `cmp_tran` decisions at 1.52 V; note "The integrator's swing at the lowest RC, and past it" | peak out 1.5157 V at ff_hot_low in CI (1.5167 V in a run before the comparator's last change), row 1.52 V; op-amp swing to 1.605 V at ff_hot_low; comparator 0 wrong decisions with inp at 1.52 V and 1.05 V at every corner |
| R13 ideal sources | convert drives vin through 10 kOhm and the clock through 1 kOhm with 3 ns edges; cmp_tran, cmp_offset and core_supply drive the clock the same way; sw_ron prints the error at rfar with a 10 kOhm source (own rows inmux_runup_error, inmux_rundown_error). sw_ron's Ron sweep keeps its vin pin as the switch's own terminal (10 kOhm there would be read as Ron) | convert at 0.75 V: code 192 at all five corners; 0.25 V: 64 at tt. The 10 kOhm source showed an lvt leakage fault in the multiplexer at 1.7 V, 105 C (2.96 mV at rfar at ff_hot_low), mended: 0.22 / -0.14 mV there |
| R15 cmp_tran's first decision | the bench starts the clock high and sets the latch with an unjudged decision at -10 mV; each judged decision flips the answer (note "Comparator bench: a right decision counted wrong from the start state") | 0 wrong decisions of 12 at all five corners and six crossings; delay 1.61..3.29 ns |
| R16 comparator current at ff_hot | preamp tail 3 x ib (was 4), long-L logic PMOS against hot leakage (note "Comparator: 1.81 uA at ff_hot against the 1.5 uA budget") | 1.205 uA at ff_hot, 1.158 ff_hot_low, 0.896 tt (row 1.5 uA); 1.26 uA at x_ss_hot |
| Phase margin aim 65 deg | `opamp_ac` at the five corners and six crossings (stretch row phase_margin_aim) | schematic: 69.6 deg (sf_cold) .. 83.6 deg (ss_cold); crossings 70.9 .. 90.7 deg. Extracted figures: the README's table (core extracted) |
