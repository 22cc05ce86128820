Detector trip spread at ss with resistors low and capacitors high
=================================================================

The ``dcc_strobe`` bench moves the strobe over eight phases of clk8 and bisects the detector's
trip point at each. In the crossed-corner runs (schematic, ``doc/corners.rst``) the spread was
0.207 % at ss, 0 C, 0.665 V and 0.210 % at ss, 105 C, 0.665 V, both with ``res_scale`` 0.85 and
``cap_scale`` 1.15, against 0.1 % for ``dcc_strobe_trip_spread`` and 0.049 % at the locked ff.
At ten other combinations the bench stopped because a decision was not monotonic in duty: a 0
came 0.001 to 0.007 % of duty above a 1.

Cause
-----

The large spread came from the bench's bisection, not from the detector. After the first
bracket (the static guess ± 0.1 %) every run tested one duty a chop phase, the middle between the
lowest lower end and the highest upper end of the eight phase brackets. When two phases decide
apart at that duty, one phase's bracket ends there from above and another's from below, so the
lowest lower end and the highest upper end stay where they were and the next middle is the
same duty again. The run at ss, 0 C, 0.665 V, ``res_scale`` 0.85, ``cap_scale`` 1.15 shows
this. Its chop-low trips were 50.062 % at phase 0, 49.955 % at phases 3 and 6, and 50.007 % at
the rest. These are the midpoints of the first bracket's halves, which fits every bisection
run having tested about 50.006 %. The reported 0.207 % is therefore the width of the first
bracket, and repeated tests at one duty are exactly where a decision near the comparator's own
resolution can come out 0 above 1.

A probe of that run's last deck (chop low at 50.0055 %, with the averaging nodes saved) shows
what splits the phases. The input difference just before each strobe moved from -187 µV at the
first strobe to +29 µV at the sixth, as the averages were still settling from the static
start, and the decisions came out 0, 0, 0, 1, 0, 0, 1, 0. A 1 at +9 µV and a 0 at +23 µV show
that the comparator's threshold moves by some tens of µV from strobe to strobe. At the scale of
the bench (1 % of duty is 13.3 mV of difference at 0.665 V) these are 0.016 % and about
0.002 % of duty. Each strobe pulls the common mode of both inputs down by 47 mV, and it
recovers before the next strobe.

Fix
---

The bisection now tests the middle of the bracket with the lowest lower end and the middle of
the bracket with the highest upper end, one duty when they are the same bracket. Both outer
ends then move at every run, and no duty is tested twice. For two phases that trip at 49.98
and 50.02 %, the old rule tests 50.0 % four times and leaves a bound of 0.2 %, while the new
one ends at 0.05 % with no duty repeated (``tests/test_dcc_strobe_bisection.py`` holds the
new rule to that, in both phase orders).

.. list-table:: ``dcc_strobe`` with the new bisection (``signoff sim``, circuits of commit 94f3d1b, schematic)
   :header-rows: 1

   * - corner
     - ``trip_spread_pct`` before
     - after
     - CPU (s)
   * - ff
     - 0.049
     - 0.023
     - 349
   * - ``ss_t0_v665_r85_c115``
     - 0.207
     - 0.026
     - 415
   * - ``ss_t105_v665_r85_c115``
     - 0.210
     - 0.036
     - 546
   * - ``ss_t105_v665_r85_c85``
     - stopped, a 0 above a 1
     - 0.058
     - 556
   * - ``ff_t0_v665_r85_c115``
     - stopped, a 0 above a 1
     - 0.059
     - 590
   * - ``ff_t0_v735_r115_c115``
     - stopped, a 0 above a 1
     - stopped, a 0 at 50.0216 above a 1 at 50.019
     - 303
   * - ``ff_t105_v665_r115_c115``
     - stopped, a 0 above a 1
     - stopped, a 0 at 50.0006 above a 1 at 49.9951
     - 346
   * - ``ss_t0_v735_r85_c115``
     - stopped, a 0 above a 1
     - stopped, a 0 at 50.0419 above a 1 at 50.0241
     - 435

Three combinations still stop. At ``ff_t0_v735_r115_c115`` and ``ff_t105_v665_r115_c115`` the
values are the same as before. Their last run tested one duty a chop phase, so every phase still
shared one bracket, and the new rule chose the same duty as the old one. There a phase decided 0
at a duty 0.0026 and 0.0055 % above one at which it had decided 1 in an earlier run, that is 38
and 73 µV of input difference, the same size as the movement of the comparator's threshold in
the probe above. At ``ss_t0_v735_r85_c115`` the last run tested two duties for chop low, and a 0
came 0.018 % (260 µV) above a 1. The cause of this larger overlap was not found. It is larger
than the movement seen from strobe to strobe and of the size of the settling drift over the
first strobes, so a longer settle before the first strobe is the next try there. All three
overlaps are at least five times under the 0.1 % limit. The bench stops because it takes every 0
above a 1 as a fault. A bracket that spans such an overlap instead (from the highest 0 under
every 1 to the lowest 1 over every 0) would keep the figure an upper bound and let these runs
finish, but that is a change of the measurement and was not made. The other five combinations
that stopped before were not rerun.

The detector and the start of the bench were not changed.
