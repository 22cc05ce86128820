Output low at the edges taken from the wrong bench
==================================================

The mismatch bench holds the driver's output low at 3 sigma and at the worst seed to 0.32 V,
and sees only DC levels. Its first allowance for the edges was the low pad's undershoot at main
63 in the predriver bench (0.0213, 0.0139 and 0.0215 V at tt, ss and ff, stated rounded up to
5 mV), taken off the DC output low. That gave 0.377, 0.397 and 0.368 V for the nominal circuit
at tt, ss and ff (``signoff sim`` on the working tree after commit 179c3d4, schematic), while
the lane's lowest pad was 0.357, 0.362 and 0.355 V (clean-clone CI run of commit e1903f9, the
same circuits).

Cause: both benches load the pads with a 50 ohm far end right at the pad. The lane has the
channel between them, whose DC resistance lowers the low pad by 9.7 mV at ss, and whose
reflections and the PRBS7 pattern take the pad further than an isolated edge does (a run of the
predriver bench's main case at ss with ``pad_esd``, the channel and the far end behind it
undershot by 15.4 mV, against 13.8 mV without them; design review finding 76).

Fix: the lane's own lowest pad is stated at each corner in ``benches/stated.py`` (0.355, 0.360
and 0.355 V, rounded down to 5 mV), the mismatch bench moves it with its DC output low by the
ratio of the DC drops from vdd, and the lane's own row ``lane_output_low_stated`` holds the
lane's lowest pad at or above the stated value. At 3 sigma this gives 0.331, 0.344 and 0.324 V
(``signoff sim`` on the working tree after commit d5fc2af, schematic), against 0.356, 0.384 and
0.341 V with the predriver bench's undershoot. The predriver bench still prints the undershoot,
with no row.
