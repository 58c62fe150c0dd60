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
