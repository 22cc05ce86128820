Detector trip spread at ss with resistors low and capacitors high
=================================================================

The ``dcc_strobe`` bench moves the strobe over eight phases of clk8 and bisects the detector's
trip point at each. In the crossed-corner runs (schematic, ``doc/corners.rst``) the spread was
0.207 % at ss, 0 C, 0.665 V and 0.210 % at ss, 105 C, 0.665 V, both with ``res_scale`` 0.85 and
``cap_scale`` 1.15, against 0.1 % for ``dcc_strobe_trip_spread`` and 0.049 % at the locked ff.
At ten other combinations the bisection stopped because a decision was not monotonic in duty:
a 0 came 0.001 to 0.007 % of duty above a 1, which is below the step that the bench can resolve
and points to the comparator's own noise or hysteresis there rather than to the averaging
poles.

The cause of the larger spread is not analysed. Resistors low and capacitors high leave the
two averaging poles near their nominal 2.5 ns, so the 8 GHz ripple alone does not explain it;
the comparator's decision time at the low supply is the next suspect. Not mended; the case is
listed in ``signoff/pending``.
