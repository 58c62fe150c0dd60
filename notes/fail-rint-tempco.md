# rint: the restored temperature coefficient ran away

Seen: convert at ff_hot, zero input, with rint's body coefficient first restored as a series
element (a B voltage source of (k(T) - 1)*Rbody*I, I sensed by a 0 V source at the vg end):
done never rose; `out` sat at 2.67 V (vdd 1.9 V), vg at 3.9 V, and the node between the last
segment and the correction at -19 962 V from the first microsecond. rc_value (a DC operating
point with both ends driven) had read the right resistance, 14.13 MOhm.

Cause: at 105 C, k - 1 = -0.18, so the series element is a -2.5 MOhm resistor. The node
before it sees the other 19 segments (+13.3 MOhm) in parallel with the correction plus the last
segment (-1.8 MOhm): a negative conductance to ground in parallel with the segment's
poly-to-substrate capacitance, which is unstable, and the kit's behavioural body (whose
resistance falls at large voltage) let it run to kilovolts.

Fix: the correction is a conductance across the whole string, (1/k(T) - 1)/Rbody, so that the
string reads Rbody*k(T). Hot it is positive; cold (1/k - 1 = -0.15) it is a negative conductance
smaller than the string's own, between two driven ends, and no inner node sees it. rc_value
gave the same resistances as before at tt, ss_cold and ff_hot (19.894 / 27.170 / 14.133 MOhm).
