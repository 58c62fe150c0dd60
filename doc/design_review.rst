Design review of Rapdual
========================

The findings of the design reviews (Rapdual design review: "Design review of the plan", "Review
of the first converter", "Review of the finished converter", "Review of the plan's additions",
"Review of the silicon-accuracy work as landed"), R1 to R29, R37, and the idle case raised
against the sequence. Severity: **high**, a locked row or the product fails on some legal part
or corner; **medium**, an own budget, margin or silicon yield fails, or a report misleads about
one; **low**, the plan or a document only. Figures are from the CI run named in the README
(``.ci/run`` on a clean clone) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, figure
   * - R1
     - PRE_RD timeout shorter than the offsets allow: a 3-sigma part at RC 769 us needed ~90 clocks against a 70-clock timeout, an error on every conversion
     - high
     - Comparator offset budget 5 mV at 3 sigma; START 1, RESET 2, timeout 73, so the longest conversion is exactly 550 clocks
     - Logic bench (row logic_bench): PRE_RD 72 converts, 73 flags error with no code. Offsets: comparator \|mean\| + 3 sigma 2.72 mV at tt, 2.82 ss_cold, 2.60 ff_hot (30 seeds); op-amp 3.39, 3.41, 3.60 mV (100 seeds). PRE_RD over 8 mismatch samples at ss_cold (row pre_rd_mismatch): 56 to 63 clocks over 8 samples at ss_cold with the filter (timeout 73)
   * - R2
     - A comparator stuck low reads as full scale (code 255, no flag)
     - high
     - PRE_RD under 24 clocks is an error; on error no code, error held until the next start
     - Logic bench cases: cmp stuck low and stuck high each give error and no new code; PRE_RD 23 errs, 24 converts
   * - R3
     - Integrator swing quoted at nominal RC: out reaches 1.50 V at the lowest RC, above the comparator's range
     - high
     - Superseded by R12: out 1.08..1.52 V, ff_hot_low locked
     - See R12
   * - R4
     - Bias handed the wrong way: a PMOS diode and a turn-around in each consumer
     - low
     - PMOS outputs of the bias source into NMOS diodes inside the op-amp and the comparator
     - netlist/bias.spice; bias_op (rows bias_supply, bias_line)
   * - R5
     - Offset budget ignored the load devices: sigma ~6.4 mV, ~19 mV at 3 sigma against 7 mV
     - high
     - Buffers' current no longer through the mirror; pair in weak inversion, large mirror and sinks
     - opamp_offset (100 seeds, rows opamp_offset, opamp_offset_budget): 3.39 mV at tt (sigma 1.09 mV), 3.41 ss_cold, 3.60 ff_hot, against 7 mV and the own 5.2 mV; shares beside the sizes in netlist/opamp.spice
   * - R6
     - Error budget summed to 1.15 counts against a stated 1, and double-counted quantisation
     - low
     - Table restated: code = 256 vin - ceil(delta - eps), the row holds while \|delta\| < 2 counts
     - convert (rows convert_075, convert_025): code error 0 at 0.75 V at all five corners, +1 LSB at 0.25 V (tt; 0 before the filter moved the PRE_RD residue)
   * - R7
     - Power table did not match the block budgets
     - low
     - Restated with each block at its limit
     - convert (row power) 6.59 uW analog at tt, plus the logic's 2.74 uW (row logic_power)
   * - R8
     - Switches can starve at ss_cold in mid-supply
     - medium
     - Switches may use lvt devices, sized for Ron at their real current
     - sw_ron, rstsw_leak (rows inmux_ron, rstsw_ron), each switch drawn and extracted: multiplexer 4.11 kOhm worst (ss_cold), reset switch 11.24 kOhm (sf_cold), limits 20 kOhm
   * - R9
     - ngspice drops rint's temperature coefficient: RC spans 375..915 us on silicon, not 451..774
     - high
     - rint restores the kit's tc1, tc2 as a conductance across the string; the lock pairs ss_cold with res/cap high and ff_hot with low
     - rint_value (rows rint_tempco_cold, rint_tempco_hot, rint_noise), rint drawn and extracted: +16.8..+18.8 % at -40 C, -16.4..-18.8 % at 105 C, noise ratio 1.000; rc_time_constant pending with three recorded attempts (378.5..921.7 us)
   * - R10
     - PRE_RD reaches the timeout at RC 915 us with the first cut's offsets
     - high
     - Op-amp offset budget 5.5 mV (own row); redesigned op-amp
     - See R1 and R27
   * - R11
     - Op-amp pair in triode at sf: gain 55.9 dB against 66 dB
     - high
     - sf_cold locked; pair Vds >= 0.10 V there (own row)
     - opamp_ac, opamp_ol at sf_cold (rows open_loop_gain, opamp_pair_vds): gain 92.9 dB, pair Vds 0.161 V (row 0.10 V), phase margin 72.4 deg, core and cint extracted
   * - R12
     - Swing at the lowest RC: the run-up peaks at 1.51 V (1.55 V at overrange), above the 1.50 V range
     - high
     - Op-amp and comparator hold to 1.52 V at 1.7 V, 105 C; ff_hot_low locked
     - convert at vin 0 (row out_peak): 1.5041 V at ff_hot_low (row 1.52 V); opamp_ol swing to 1.605 V at ff_hot_low; cmp_tran decides at 1.52 V and 1.05 V
   * - R13
     - Benches drove vin from an ideal source; the specification allows 10 kOhm
     - medium
     - 10 kOhm in front of vin in every bench that drives it; clock through 1 kOhm with 3 ns edges
     - convert, sw_ron (rows inmux_runup_error, inmux_rundown_error): run-up error 0.23 mV worst (ss_cold), run-down -0.135 mV (ff_hot_low), rows +-0.5 mV
   * - R14
     - The lock lacked the logic's rows
     - low
     - logic_bench, logic_setup_slack, logic_hold_slack, logic_route_violations locked
     - logic: 0 failures of 1738069 checks; flow: setup 97.87 ns, hold 0.105 ns, 0 violations
   * - R15
     - cmp_tran read its first decision from the start state
     - low
     - The bench judges only decisions its own earlier decision set up
     - cmp_tran (row cmp_decisions): 0 wrong decisions at every corner
   * - R16
     - Comparator current 1.81 uA at ff_hot against 1.5 uA
     - medium
     - Preamp tail 3 x ib, long-L logic PMOS against hot leakage
     - cmp_tran (row cmp_supply): 1.21 uA at ff_hot (row 1.5 uA)
   * - R17
     - Decision noise 0.42..0.72 LSB rms, unbudgeted: at ss_cold a single 0.75 V conversion is two codes off 5 % of the time
     - medium
     - First-order filter between out and the comparator (cmpfilt: 0.75 MOhm res_high_po, 1.82 pF MIM, tau 1.24..1.95 us), drawn in the core; own row decision_noise at most 0.4 LSB
     - model (row decision_noise, an estimate): 0.336 LSB rms at ss_cold, 0.194..0.261 elsewhere (0.42..0.72 before the filter); cmp_noise (row cmp_noise): 111.4 uV at ss_cold (row 130 uV; 132 tt, 154 ff_hot); cmp_kick: the StrongARM's kick on outf settles to 31..70 uV by the next decision, the same at both trips (note "The comparator's input filter")
   * - R18
     - The op-amp's random offset against the +-2 LSB rows: 2.4 counts at 0.25 V at 3 sigma, 4.9 at the specification's 7 mV
     - medium
     - Digital zero trim: cal pin, 8 test-mode conversions, code_trim; code stays untrimmed for the rows
     - model's draws (rows trim_000, trim_025, trim_075): 98.975..100 % within +-1 LSB at 0, 0.25 and 0.75 V at the five corners (untrimmed 88.3..98.5 %), trim_000 at ss_cold under its 99 % and pending (note "trim_000 at ss_cold"); production trim 99.40..100 % at ss_cold and ff_hot; make trim on transistors (note "Zero trim on transistors")
   * - R19
     - The tester's +-1-count windows about a noiseless result reject 12..36 % of good parts
     - medium
     - Windows from the spreads (zero count: offset spread and 8 averaged conversions' noise; codes on code_trim against +-2 LSB); the report states the good parts rejected
     - make tester and the model's draws through its windows (note "Tester: windows from the spreads"): good parts rejected 0 to 2 of 4000 a corner (at most 0.05 %), op-amp offsets of +-10 and +-14 mV rejected 800 of 800 a corner (model); transistors at five corners in the datasheet
   * - R20
     - model_agreement cannot see a model error under about 2 counts
     - medium
     - Own rows: both trips as fractional counts within 0.2 count, out - vg at the end of RUN_UP within 0.1 count
     - model (rows model_trip_pre_rd, model_trip_run_down, model_runup_vx), every cell extracted: trips -0.010..-0.014 count, out - vg -0.049..-0.032 count, at the five corners
   * - R21
     - The INL/DNL report picked one signed worst, so a missing code could read as a wide one
     - medium
     - Least and greatest INL and DNL and the number of missing codes; the rows judge both ends
     - tests/test_inldnl.py (one missing code: least DNL exactly -1, one missing code; both orders); model (row missing_codes): 0 missing codes, INL -0.003..0.019 LSB, DNL within +-0.0003 LSB
   * - R22
     - Only one planted fault in a circuit
     - low
     - Second circuit slip: the op-amp's diode-side buffer M9b left out (fault opamp_no_diode_buffer)
     - Caught by opamp_offset (a systematic offset of some 55 mV); the sign-off's fault check: the five planted faults caught
   * - R23
     - convert stopped before RUN_DOWN for inputs above vcm, so no code was measured
     - low
     - The stop time covers every input (run-down of at least one count)
     - convert at 1.3 V, tt (row convert_above_vcm): code 255, no error
   * - R24
     - The review lived in two places, without severity
     - low
     - This table
     - -
   * - R25
     - A drawn rint would drop its restored coefficient where rint is instanced alone
     - high
     - The coefficient's conductance and the noise source moved to a schematic parent, rint_tc (netlist/rint_tc.spice), which rapdual.spice, rc_value, rint_value, convert, trim, cmp_kick and every deck of the model bench include; the drawn rint is extracted in its place
     - rint_value with rint drawn and extracted (rows rint_tempco_cold, rint_tempco_hot, rint_noise): +16.8 to +18.8 %, -16.4 to -18.8 %, noise ratio 1.000; model (rows model_runup_vx, model_trip_*): out - vg at the end of RUN_UP within 0.049 count of the transistors' at every corner (RC 378.5 to 921.7 us)
   * - R26
     - A calibration at power-up would hold off the first conversion for 4 ms
     - medium
     - Calibration only on request (cal, sampled in IDLE); code_trim equals code until a calibration completes, 0 with no result; error or rst_n abandons it
     - Logic bench (row logic_bench): calibration, start during it, rst_n and error during it, no result, overrange during it
   * - R27
     - The filter's lag eats PRE_RD's guard at RC 915 us
     - medium
     - tau held to 1.95 us at ss_cold (0.75 MOhm, not 1 MOhm); own row pre_rd_3sigma at most 71 clocks; op-amp budget row
     - model (row pre_rd_3sigma): 68 clocks at ss_cold, 61..64 elsewhere (row 71); transistors: 56 to 63 clocks over 8 samples at ss_cold with the filter (timeout 73)
   * - R28
     - The trim's registers against the logic's 3 uW row
     - medium
     - The trim's registers clock-gated through the kit's sky130_fd_sc_hd__dlclkp
     - flow (row logic_power): 2.74 uW; slack setup 97.87 ns, hold 0.105 ns, 0 violations
   * - R29
     - The comparator's 0.2 mV noise budget does not fit 0.4 LSB at ss_cold
     - medium
     - Comparator budget 0.13 mV at ss_cold (own row cmp_noise); the filter's kT/C counted
     - cmp_noise (row cmp_noise): 111.4 uV at ss_cold (row 130 uV; 132 tt, 154 ff_hot)
   * - R37
     - The layout picture named no block and had no scale
     - low
     - layout/png.py names every block of a drawn cell at its centre and draws a scale bar: the core's and the macro's pictures
     - make doc/core-layout.png doc/macro-layout.png
   * - Idle
     - No state between conversions: the integrator runs to the rail while waiting, and the first conversion after a long wait times out in PRE_RD
     - high
     - IDLE state: rfar on vss and the reset switch closed until a start is sampled
     - Logic bench: out at the supply returns to vcm within 10 clocks of IDLE; 0.75 V converts after 600 us of idle. convert starts with cint charged (out at 1.7 V) and 10 us of IDLE

