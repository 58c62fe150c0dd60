# Design review table: the plan's findings R1 to R8

The findings are those of the plan's design review (Rapdual design review, "R1" to "R8").
Each row names the run or test that answers it and the figure it gave. Runs named
`signoff sim BENCH --corner C` were made on 2026-12-25 on the schematic (no block is drawn
yet); the figures were checked against the CI run of 2026-12-25 05:41 UTC (the README's table).

| Finding | Answered by | Figure |
|---|---|---|
| R1 PRE_RD timeout vs offsets | logic bench (row `logic_bench`): a PRE_RD of 72 clocks converts (code 192), one of 73 flags error with no code; `cmp_offset` (30 seeds, tt) and `opamp_offset` (100 seeds, tt) | logic: 0 failures of 27 checks. Comparator 2.83 mV, op-amp 6.66 mV (\|mean\| + 3 sigma). Worst PRE_RD from these: 54 + (6.66 + 2.83) mV x 769 us / (0.5 V x 1 us) + 1 = 70 clocks, under 73. Transistor PRE_RD (no mismatch, convert in CI): 58 at tt, 58 at ss_cold, 60 at ff_hot |
| R2 comparator stuck low/high | logic bench cases "cmp stuck low" and "cmp stuck high", and PRE_RD 23 / 24 | stuck low: error, no done, code kept; stuck high: error at PRE_RD 73; PRE_RD 23 error, 24 converts (0 failures) |
| R3 integrator swing at the lowest RC | `convert --corner ss_cold --at vin=0.0` (row `conversion_time`); `cmp_tran` at ss_cold (decisions with inp at 1.50 V and 1.05 V); `opamp_ol` at ss_cold | code 1, N2 287, 501 us at ss_cold (0 V lies on the edge between codes 0 and 1); comparator 0 wrong decisions of 12 at ss_cold; op-amp gain >= 66 dB up to out = 1.55 V and at least 71.6 dB over 1.05..1.50 V at ss_cold (1.7 V) |
| R4 bias handed the wrong way | netlist/bias.spice: PMOS outputs source into NMOS diodes inside the op-amp (XMb) and the comparator (XMib); `bias_op` | 0.259 uA each output, 1.035 uA total at tt; output change over 1.7..1.9 V: 0.93 % tt, 1.21 % ss_cold, 0.76 % ff_hot |
| R5 offset of the load devices | `opamp_offset`, 100 seeds, tt | 6.66 mV (mean 0.28 mV, sigma 2.13 mV): met, 0.34 mV inside the row. Shares, estimated by hand from the operating point's gm (pair gm1 = 6.6 uS; mirror 8.8 uS, 0.5 uA at W/L 16/2.5; buffer sinks 2.3 uS) with one Pelgrom coefficient fitted to the total: pair 33 %, mirror 59 %, buffer sinks 7 % of the variance. The mirror sits at gm/Id 17, not the plan's <= 8: notes/fail-opamp-headroom.md |
| R6 error budget and quantisation | `convert` in CI: vin = 0.75 at tt, ss_cold, ff_hot; 0.25 at tt; 0 at all three | code error 0 LSB at 0.75 V (all corners) and 0.25 V; at 0 V codes 0 / 1 / 0 (tt / ss_cold / ff_hot) |
| R7 power table | `convert` row `power` at tt; block benches `bias_op`, `opamp_ol`, `cmp_tran` | 6.65 uW at tt (analog; the logic's power comes with its flow, not built: pending `logic-flow`). Blocks at tt: bias 1.04 uA, op-amp 1.54 uA, comparator 1.13 uA clocked; at ff_hot the comparator draws 1.445 uA of its 1.5 uA |
| R8 switches at ss_cold | `sw_ron` at ss_cold (notes/switches.md) | input multiplexer 4.11 kOhm worst over 0..1.625 V; reset switch 10.37 kOhm at vcm (limits 20 kOhm) |

Not yet answered: the core drawn and extracted (pending `core-layout`); every row above is
on the schematic only.


# Review of the first converter: findings R9 to R16

The findings are those of the review of the first converter (Rapdual design review, "R9" to
"R16"). Runs are `signoff sim signoff/rapdual.toml BENCH --corner C` on 2026-12-25 with the
final schematic blocks, unless the row says otherwise; the crossings are in the note
"Crossings: the corners the lock leaves out".

| Finding | Answered by | Figure |
|---|---|---|
| R9 rint's temperature coefficient | rint restores the body's tc1, tc2 as a conductance across the string (a series correction ran away: note "rint: the restored temperature coefficient ran away"); `rc_value` at the five corners prints R at -40, 27 and 105 C (own rows rint_tempco_cold, rint_tempco_hot). The comparator's loads moved to res_high_po, whose coefficient ngspice keeps, since a drawn cell can carry no ideal element | rint 19.894 MOhm at tt; +17.8 % at -40 C, -17.6 % at 105 C (tt); RC 374.9 us (ff_hot, ff_hot_low), 914.98 us (ss_cold), 596.9 us (tt), 524.0 us (sf_cold). The own row rc_time_constant (454..769 us) stays pending with its analysis |
| R10 PRE_RD at 915 us | op-amp offset (own row opamp_offset_budget, 5.5 mV); `convert --corner ss_cold --at vin=0.0 --samples 8` (own row pre_rd_mismatch) | op-amp \|mean\| + 3 sigma 3.39 mV (100 seeds, tt); PRE_RD 57..61 clocks over 8 samples at ss_cold (row: at most 72), 59 without mismatch |
| R11 op-amp pair in triode at sf_cold | op-amp redesign (note "Op-amp: input pair in triode", with three attempts); `opamp_ac`, `opamp_ol` at sf_cold (own row opamp_pair_vds) | sf_cold: gain 92.9 dB, pm 69.6 deg, pair Vds 0.161 V (row 0.10 V), gain over 1.05..1.52 V at least 82.4 dB. fs at 1.7 V, -40 C, res/cap high (x_fs_cold): 97.3 dB, 83.9 deg |
| R12 swing at the lowest RC | `convert --at vin=0.0` at the five corners (own row out_peak); `opamp_ol` (swing row raised to 1.52 V); `cmp_tran` decisions at 1.52 V; note "The integrator's swing at the lowest RC, and past it" | peak out 1.5104 V (ff_hot), 1.5167 V (ff_hot_low), row 1.52 V; op-amp swing to 1.605 V at ff_hot_low; comparator 0 wrong decisions with inp at 1.52 V and 1.05 V at every corner |
| R13 ideal sources | convert drives vin through 10 kOhm and the clock through 1 kOhm with 3 ns edges; cmp_tran, cmp_offset and core_supply drive the clock the same way; sw_ron prints the error at rfar with a 10 kOhm source (own rows inmux_runup_error, inmux_rundown_error). sw_ron's Ron sweep keeps its vin pin as the switch's own terminal (10 kOhm there would be read as Ron) | convert at 0.75 V: code 192 at all five corners; 0.25 V: 64 at tt. The 10 kOhm source showed an lvt leakage fault in the multiplexer at 1.7 V, 105 C (2.96 mV at rfar at ff_hot_low), mended: 0.22 / -0.14 mV there |
| R15 cmp_tran's first decision | the bench starts the clock high and sets the latch with an unjudged decision at -10 mV; each judged decision flips the answer (note "Comparator bench: a right decision counted wrong from the start state") | 0 wrong decisions of 12 at all five corners and six crossings; delay 1.61..3.29 ns |
| R16 comparator current at ff_hot | preamp tail 3 x ib (was 4), long-L logic PMOS against hot leakage (note "Comparator: 1.81 uA at ff_hot against the 1.5 uA budget") | 1.205 uA at ff_hot, 1.158 ff_hot_low, 0.896 tt (row 1.5 uA); 1.26 uA at x_ss_hot |
| Phase margin aim 65 deg | `opamp_ac` at the five corners and six crossings (stretch row phase_margin_aim) | schematic: 69.6 deg (sf_cold) .. 83.6 deg (ss_cold); crossings 70.9 .. 90.7 deg. Extracted figures: the README's table (core extracted) |
