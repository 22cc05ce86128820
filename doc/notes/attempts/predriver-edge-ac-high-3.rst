Predriver edge over ac, attempt 3: a smaller mux swing
======================================================

Row ``predriver_edge_ac_high`` (full-swing edge bandwidth over ac bandwidth, at most 1.1).

Change: the mux loads at 1.0 kohm a unit instead of 1.3 kohm. The mux swing at tt fell from
0.377 to 0.309 V a side and the ratio of main at code 63 from 1.362 to 1.26 (same cut of the
predriver bench, schematic, scratch runs ``s1`` and ``var0``). A ratio of 1.1 needs about 0.20 V a side at tt and 0.17 V at ss,
under the 0.3 V of ``predriver_mux_swing``, and ``predriver_swing`` would fail at ss.

Result: the limiting share falls under 1.1 only below 0.1 V a side (``predriver_edge`` bench,
step-amplitude sweep), so no mux swing that the swing rows allow reaches the row. Recorded in
the design note "Predriver edge faster than its ac response", section "Attempts".
