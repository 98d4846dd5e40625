# Pass array hold at 3.6 V, attempt 1

Change, on a deck of the hold alone: a 0.1 uA fallback bias into IBIAS under HOLD_B, and a follower
that sets G a diode below VIN while the hold is asserted.

Result: every device but the pass array stayed at 3.19 V at most. The pass array read 3.256 V from
gate to drain steady and 3.318 V after the input ramp, over the 3.3 V of gate_stress.

Not kept, because the pass array still exceeded 3.3 V after the ramp and the deck held only the
hold, not the regulator.
