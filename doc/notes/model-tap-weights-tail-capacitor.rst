Tap weights of the model under the main tail capacitor
======================================================

``tap_weight_deviation`` holds the far-end level per unit of pre and post within 5 % of main's,
from the model's own solve of the three pulse runs (codes 0, 63, 0; 0, 42, 21; 15, 48, 0). With
the 2 pF main tail capacitor it reads about 9 % at every corner, while the DC runs of the same
block data give per-unit levels within 1.3 % of each other.

Cause: the capacitor supplies the pair's current through the gate crossing and is recharged
through the pair afterwards, so each transition of the main tap carries a charge that depends
on the main code (the dip is deepest at 63) and on the data. The solve takes the three runs as
linear in the codes, so the difference between main at 63 and at 42 or 48 lands on post and
pre, 42/21 and 48/15 times larger. The lane and the model still agree on the eye within 2.5 %
(``model_agreement``), and the solved main level stays within 1.2 % of its DC level.

Attempts (``model`` bench, ``signoff sim``, schematic, with the two-unit replica bias):

.. list-table::
   :header-rows: 1

   * - tail capacitors
     - tt (%)
     - ss (%)
     - ff (%)
     - run
   * - none
     - 4.4
     -
     -
     - scratch copy of the circuits without ``Cmain``, tt only
   * - 32 fF a unit on main, post and pre (2, 1 and 0.48 pF)
     - 8.9
     - 6.3
     - 10.8
     - clean-clone CI run of commit 581652d
   * - 2 pF on main only
     - 9.7
     - 8.7
     - 9.3
     - working tree after commit 581652d with the circuits of commit 679b50b, own block runs
   * - none, saturated DAC cells of 96 fins a unit
     - 7.7
     -
     -
     - scratch copy of commit 4fd19d2 without ``Cmain``, ``/work/runs/pulse/m_nocap_tt``
   * - 2 pF on main only, saturated DAC cells of 96 fins a unit
     - 8.3
     -
     -
     - scratch copy of commit 4fd19d2, ``/work/runs/pulse/m_cap_tt``

Without the capacitor the main tail at code 63 dips 0.059 V at ss, and the mismatch bench's
tail headroom at 3 sigma falls to about 0.075 V, under its 0.1 V (mismatch document, section
"Headroom at the edges"), so the capacitor stays and ``tap_weight_deviation`` is listed. What is
left to try: 32 fF in each DAC unit cell, on the cell's side of its switch, so that the tail
capacitance and its charge grow with the code and an idle tap's tail carries none; a solve
that takes main's pulse per unit at each code from a run of its own; or a main pair whose
static tail sits high enough without the capacitor (a 16-fin unit, which costs predriver
bandwidth, design note "Main driver tail under 0.1 V during the edges at code 63"). None of
these was run.

With the saturated DAC cells the capacitor adds only 0.6 points at tt (8.3 against 7.7 %), so
most of the deviation there comes from main's full-code run itself. The check run at pre 12,
main 30, post 21, which the solve leaves out, agrees with the model within 2.3 % with the
capacitor and 2.6 % without it in the same runs. The capacitor stays (design note "Main
driver tail under 0.1 V during the edges at code 63").
