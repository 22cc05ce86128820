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

That bound is not the whole ratio. The runs of the next section put the driver's share at
1.14 to 1.18 at the locked corners, and the pair's own limiting supplies the rest.

Analysis
--------

The ratio was split into its two parts in a bench of its own, ``predriver_edge``
(``benches/predriver_edge.sp``, run through ``benches/design.toml`` outside CI). It holds main
at code 63 sixteen times on one bias. Every case has the predriver of main, and each is loaded
either by the main driver at code 63 with its DAC, pad and far end, as in the predriver bench,
or by a fixed capacitor of 34 or 50 fF a side in place of the driver gates. The fixed load is
linear, so it keeps the predriver's own limiting and takes away the driver's changing gate
capacitance. The figures are those of the predriver bench, the ac bandwidth at the balanced
point and the edge bandwidth from the measured input edge, each edge over ac the smaller of
fall and rise.

The runs are schematic, on the circuits of commit 22e80e8 with the bench of commit c6bc7a3,
``signoff sim`` at tt, ss and ff (run folders ``edge_tt``, ``edge_ss`` and ``edge_ff``, 198,
177 and 169 CPU seconds).

In the first table the mux drives the cases at full swing, as in the predriver bench.

.. list-table:: Main at code 63, mux at full swing (schematic, runs ``edge_tt``, ``edge_ss``, ``edge_ff``)
   :header-rows: 1

   * - load
     - fai
     - ac bandwidth (GHz), tt / ss / ff
     - edge over ac, tt / ss / ff
     - 10-90 % fall (ps), tt / ss / ff
   * - driver
     - no
     - 11.09 / 11.55 / 11.12
     - 1.417 / 1.360 / 1.425
     - 27.0 / 28.0 / 26.6
   * - driver
     - yes
     - 14.19 / 14.08 / 14.53
     - 1.371 / 1.321 / 1.388
     - 21.6 / 23.5 / 20.9
   * - 34 fF
     - no
     - 14.95 / 12.99 / 17.73
     - 1.205 / 1.196 / 1.231
     - 24.9 / 28.4 / 21.6
   * - 34 fF
     - yes
     - 18.08 / 15.08 / 21.84
     - 1.150 / 1.160 / 1.172
     - 20.7 / 24.4 / 17.7
   * - 50 fF
     - no
     - 10.61 / 9.20 / 12.60
     - 1.112 / 1.122 / 1.122
     - 34.6 / 39.2 / 29.9
   * - 50 fF
     - yes
     - 12.93 / 10.75 / 15.65
     - 1.067 / 1.092 / 1.076
     - 28.4 / 33.3 / 24.1

The driver cases give the bench's ac figures to the printed digit. Their edges are 4 to 6 %
faster than main at code 63 in the predriver bench (21.6 against 22.8 ps with the fai at tt,
runs ``edge_tt`` and ``pd1_tt``), so their edge over ac is higher by as much (1.371 against
1.297 at tt). The edge of main at tt shortens with the number of cases on the one bias, all
switching at once: 22.8 ps with six (run ``base_tt``), 22.6 ps with eight (``pd_tt``) and
21.6 ps with sixteen. Whether the bias lines or the time step cause it was not isolated. The
comparisons below are made inside this bench, where the effect is common to every case, and the
fai's edge gain of main agrees with that of the two predriver benches within 1.5 % (1.252
against 1.235 at tt). Placed between the two fixed loads, the driver loads the predriver like
48, 39 and 57 fF a side in the ac run at tt, ss and ff, and like 37, 33 and 44 fF over the edge
(bare cases, interpolated in 1/bandwidth and in edge time, extrapolated above 50 fF).

In the second table the predriver is bare, and the mux is replaced by a step source behind the
mux's load resistor (260 ohm at tt, with ``res_scale``). A CML mux is a switched current into
that resistor, so the source stands for a mux of smaller swing. The step is a share of the
replica's 0.54 vdd a side, centred on the mux's mid level, so the predriver's tail node stays
where the mux puts it, and it takes 15 ps at the source.

.. list-table:: Bare predriver of main at code 63 against step amplitude, edge over ac (schematic, runs ``edge_tt``, ``edge_ss``, ``edge_ff``)
   :header-rows: 1

   * - share of the mux swing
     - input step a side at tt (V)
     - driver, tt / ss / ff
     - 34 fF, tt / ss / ff
   * - 0.05
     - 0.019
     - 1.016 / 1.018 / 1.014
     - 1.025 / 1.021 / 1.027
   * - 0.25
     - 0.095
     - 1.191 / 1.117 / 1.250
     - 1.119 / 1.084 / 1.160
   * - 0.5
     - 0.189
     - 1.452 / 1.324 / 1.503
     - 1.283 / 1.219 / 1.343
   * - 0.75
     - 0.284
     - 1.453 / 1.363 / 1.474
     - 1.260 / 1.220 / 1.306
   * - 1
     - 0.378
     - 1.426 / 1.339 / 1.443
     - 1.229 / 1.187 / 1.273

At 5 % of the swing the stage is linear and both bandwidths agree within 3 %, which is the
accuracy of the method. The full step agrees with the mux-driven case within 1.5 %.

Two parts make up the ratio, and they multiply. The first is the predriver's own limiting. On
the linear 34 fF load it reads 1.20, 1.20 and 1.23 at tt, ss and ff, and 1.15, 1.16 and 1.17
with the fai. It grows with the step, because a pair that is driven well past its linear range
steers its whole tail within part of the input edge, and the output then starts from a sharper
current step than the ac response predicts for that input. The second is the driver's gate
load, which is heavier at the balanced point than over the swing. Taken as the driver case
over the 34 fF case, it is 1.18, 1.14 and 1.16 bare, and 1.19, 1.14 and 1.18 with the fai.
Miller multiplication alone does not explain the ratio, and neither does limiting alone.

No circuit in the slice brings both parts under 1.1 together with the other rows:

* The limiting part is 1.08 to 1.16 at a quarter of the swing (0.09 to 0.10 V a side) and
  falls under 1.1 only below that, while ``predriver_mux_swing`` asks for at least 0.3 V. At
  0.75 of the swing the bare ratio is still 1.36 to 1.47 with the driver and 1.22 to 1.31 on
  34 fF.
* A linear gate load at the driver's balanced-point value removes the Miller part and gives
  the lower limiting part of a slower stage. With a fixed 50 fF load and the fai the ratio is
  1.067 to 1.092, but the bandwidth is 12.93, 10.75 and 15.65 GHz, and 10.75 GHz at ss misses
  ``predriver_bandwidth`` (at least 12). The real driver can only reach that linearity through
  added capacitance (attempt 1 below), which costs still more bandwidth.
* The fai lowers the limiting part by 3 to 5 % and moves the driver's part by under 2 %. A
  stronger fai costs gate high level that the driver tail does not have (predriver document,
  section "Break-even of the fai").

The row therefore stays unmet, with an ``out_of_reach`` record on it. What the large-signal
bench can hold is the fai's own gain on edges, the row ``predriver_fai_edge_gain`` of the
predriver bench.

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

The row compares a switching stage with its small-signal response at the point of largest load.
Neither the pair's limiting nor the driver's changing gate load can be taken out without losing
a bandwidth or swing row (see the analysis above), so the row stays printed and unmet, with
these three attempts as its ``out_of_reach`` records.
