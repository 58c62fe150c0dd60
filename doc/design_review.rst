Design review cases
===================

Cases raised against the plan of Rapdual (the architecture's conversion sequence and budgets),
each with what the project did about it and the run or test that shows it. A case that did not
hold for the plan is not entered here.

Idle between conversions (second review, case 1)
------------------------------------------------

*The case.* The plan's sequence table had no row for the time between DONE (or an error, or
``rst_n``) and the next sampled start. Waiting with the START row's outputs (rfar on vss, reset
switch open) lets the integrator run: ``out`` climbs to the supply in about 0.4 ms and the
virtual ground sags, so up to 1.8 V sits on the 30 pF capacitor. The 2-clock RESET, with a
time constant of up to 0.6 us, leaves about 64 mV of it; that adds some 77 clocks to a PRE_RD
of about 55, past the 73-clock timeout, so the first conversion after a long wait reports an
error and no code. Back-to-back conversions, and a bench that starts from a discharged
capacitor, would not show it.

*What was done.* The conversion control has an IDLE state, entered after ``rst_n``, after
DONE and after an error. It drives rfar to vss and holds ``rst_int`` high, so the integrator
stays in reset until a start is sampled; RESET then begins from a discharged capacitor.

*How it is shown.*

- The logic bench (``tb/rapdual_ctrl_tb.sv``, sign-off row ``logic_bench``) starts with the
  behavioural integrator's output at the supply, checks that IDLE brings it back to vcm within
  10 clocks, checks IDLE's outputs after ``rst_n``, after a timeout and after ``rst_n`` in the
  middle of a conversion, and converts 0.75 V after 600 us of idle.
- The conversion bench (``benches/convert.sp``, rows ``convert_075``, ``convert_025`` and
  ``conversion_time``) starts every transistor-level conversion with the integrating capacitor
  charged (``out`` at 1.7 V against ``vg`` at vcm) and 10 us of IDLE before the start.
