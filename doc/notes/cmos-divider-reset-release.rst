Divider phase after reset moved by a ck period at ss
====================================================

The first bench released div_rst 30 ps before a ck rising edge, in the ck low phase. At tt
the stage 1 master took the new toggle value in time and clk2 first rose at 438 ps. At ss
the master had not settled when ck rose, so stage 1 started one ck period later and clk2
first rose at 571 ps (``cmos_path`` bench, schematic). The bench data then changed only
140 ps from the flop clock edge instead of 250 ps.

The data path does not care which phase the divider starts in, but any bench that places
its data against clk2 does. The first fix was a rule that div_rst is released while ck is
high. Nothing enforced it, though. The sequencer releases div_rst on cfg_clk, which is
exactly 80 ck periods, so its phase against ck is fixed for a given start. For about half
of those phases every start releases in the low phase.

The release is now retimed inside the divider. Two flops clocked on ck rising (sync1 and
sync2) are set by div_rst and give the stages their reset, so the stages always leave reset
just after a ck rising edge and the master has the whole low phase to settle. The assertion
stays asynchronous. With sync1 on ck itself, the release still had to come well ahead of an
edge to be taken on it (20 to 25 ps at tt, 25 to 30 ps at ss, from a sweep of the release in
5 ps steps on the ``divider_reset`` bench, schematic). The sync1 clock comes four inverters late to
cancel that setup, and a release is now taken on the first ck rising edge after it except in
the first few ps after an edge (up to about 4 ps at ss).

The first clk2 edge now comes on the third ck rising edge after the release instead of the
first, so a bench that places data by time must move it by two ck periods (250 ps).
