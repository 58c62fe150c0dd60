# d_cosim: a port wider than 32 bits

Seen: with code_trim added, the conversion control's d_cosim wrapper had one 33-bit output
vector. `make convert VIN=0.25` had not finished after 11 minutes (about 2.5 minutes before),
and a 30 us cut of its deck (build/spd, 2026-12-25 18:30 UTC) did not end in 3 minutes, while
the same deck with the wrapper of main (25 bits) ran in 10 s. A 25-bit wrapper of the new
logic ran in 10.5 s too: the width, not the logic.

Cause: ngspice's Icarus shim (src/xspice/verilog/vpi.c and icarus_shim.c in ngspice's
sources) keeps each port's value in one 32-bit word (`aval`, `bval`) and walks its bits from
`1 << (bits - 1)`; a 33-bit port overflows that shift, and its change loop runs on.

Fix: the wrapper gives the 33 output bits as two ports, `dout_a` (17 bits) and `dout_b` (16),
in one concatenation; the shim numbers the nodes port after port, most significant bit first,
so the benches' node lists are unchanged. The same 30 us cut ran in 10.1 s. Any port of a
d_cosim top stays at 32 bits or fewer.
