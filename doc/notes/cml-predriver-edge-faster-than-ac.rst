Predriver edge faster than its ac response
==========================================

Row ``predriver_edge_ac_high`` asks that the full-swing edge of every case be at most 1.1 times
as fast as the ac response predicts for the same input edge. The resized slice gives 1.29 to
1.42 at the locked corners (``predriver`` bench, schematic, 1x and 2x wire loads, runs ``r2``
and ``r2w2``) and up to 1.446 at ff, 0 C, 0.735 V with resistors 15 % high and capacitors 15 %
low (run ``r2_ff_t0_v735_r115_c85``). No case was slower than predicted, which is the sign of a
clipping fai that the row is meant to catch.

Cause
-----

The earlier explanation, that the predriver finishes switching while the mux edge is still
moving, does not hold. In the crossed-corner run of commit 26413c0 at the same combination,
main at code 63 gets a mux edge of 11.0 to 15.3 ps (10-90 %), the ac response predicts 32.1 to
33.3 ps at the predriver output, and the output takes 22.4 to 22.7 ps. The output reaches
90 % only when the input has covered 96 % of its step, so the input is fast and the output is
simply faster than its small-signal pole.

The pole is set at the balanced point, where the driver gates load the predriver most. A
scratch ac run of the main driver at code 63 with its tap DAC, bias and the bench's pad and
far-end loads (ff, 0 C, 0.735 V, passives at +15 %, schematic, gates driven in antiphase
around a high level 65 mV below vdd) gives this differential gate capacitance a side at 5 GHz:

.. list-table::
   :header-rows: 1

   * - gates apart (V)
     - 0
     - 0.05
     - 0.10
     - 0.15
     - 0.20
     - 0.25
     - 0.30
     - 0.35
     - 0.405
   * - capacitance (fF)
     - 50.0
     - 49.0
     - 44.8
     - 37.0
     - 28.3
     - 24.2
     - 23.5
     - 24.3
     - 26.3

Around the balanced point the 756-fin pair has voltage gain to the pads, and its gate-drain
capacitance is multiplied. Once the gates are 0.2 V apart the pair is switched and the load
halves. A full-swing edge sees the mean over the swing, about 34 fF, and 50/34 = 1.47 is close
to the 1.44 to 1.47 measured for main at code 63 at that corner. The case without its fai gives
1.60 to 1.62, so the fai is not the cause.

Attempts
--------

Three attempts were made to bring the ratio under 1.1. None holds the other rows.

1. A fixed capacitance X a side on the driver gates makes the load more linear. It needs
   (50 + X)/(34 + X) of at most 1.1, so X of at least 126 fF, which would cut the ac bandwidth
   of main by (50 + 126)/50 = 3.5 times. ``predriver_bandwidth`` would fail, so this was only
   worked out, not run.
2. A larger mux swing drives the predriver harder. With the mux tail at 24 fins a unit instead
   of 16, main at code 63 at ff, 0 C, 0.735 V with passives at +15 % gave 1.519 against 1.416
   (the main case at code 63 alone with and without its fai, cut from the ``predriver`` bench,
   schematic, scratch runs ``m24`` and ``var0``). The ratio moves the wrong way.
3. A smaller mux swing drives it more gently. With the mux loads at 1.0 kohm a unit instead of
   1.3 kohm, the mux swing at tt fell from 0.377 to 0.309 V a side and the ratio of main at
   code 63 from 1.362 to 1.26 (same cut of the bench, scratch runs ``s1`` and ``var0``). At
   that slope, 1.1 needs about 0.20 V of mux swing at tt and 0.17 V at ss, where the off
   device of the predriver pair took 11 % of the tail at 0.21 V (design note "Predriver swing
   short at ss"), so ``predriver_swing`` would fail at ss.

The row compares a switching stage with its small-signal response at the point of largest load,
and no size in the slice makes the driver's gate capacitance linear. It stays a listed miss.
