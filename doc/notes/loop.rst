Closed loop
===========

Design notes
------------

These failures were met while the loop was closed, first around the behavioural oscillator and
divider (``bench/behavioural``) and then on transistors.

**Wake-edge kick.** The first rising edge of fb after a wake updated the filter from the TDC's
standby outputs (all zeros, saturated early), so the fine code took a wrong step of about 16 LSB
before the first real sample arrived. The filter now treats the first edge after reset as the
edge that validates the TDC, keeps its presets there and starts integrating at the second edge.
Found by reading the wake sequence against the TDC's output timing, and covered by the wake-edge
cases in ``tests/test_rtl.py``.

**Behavioural oscillator with no operating point.** The phase integrator of the behavioural DCO
is a capacitor fed by a current source. In the operating point the capacitor is open, so with en
high the solver saw a 6 GA source into a leak resistor and failed. The current is now zero at time
zero and the phase is cleared within a few picoseconds whenever en is low.

**Logic reset at time zero.** The standby flop could come out of the operating point already in
standby, so the co-simulated logic never saw a rising edge of rst and its outputs stayed unknown.
The bench now runs a short preamble on the reference: awake at the first edge, standby at the
second (a definite rst edge) and wake at the third.

**Reference polarity.** The reference source was written inverted although two kit inverters
buffer it, so the wake flop and the TDC saw the falling edges. Found from the first edge times of
the behavioural run and fixed in the source.

**Start of the code search.** The band search began from a period estimate of the target
frequency, so the first run at the middle band (about 30% slower) ended before four whole periods.
The first estimate is now twice the target period.

**End-time check.** Run lengths were written to the deck with five significant digits and
checked against the exact value, so a complete run was reported as stopped short. The deck now
carries seven digits.
