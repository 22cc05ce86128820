No operating point for two benches at ss and 0 C
================================================

In the crossed-corner runs, two benches stopped before their transient because ngspice found no
operating point: ``cmos_path`` at ss, 0 C and 0.735 V (all four passive combinations, which
simulate the same circuit) and ``clk_tree`` at ss, 0 C, 0.665 V with ``res_scale`` at 0.85
(both cap scales), so neither bench had a figure there. Dynamic and true gmin stepping and
source stepping all failed, and the transient operating point ended in "timestep too small".
Every other combination of both benches found its operating point, and so did
``divider_reset`` at every combination.

Op-only runs of the failing decks ruled out the obvious suspects: ``cmos_path`` still found no
operating point with its twelve ``mux2_cml`` input stand-ins replaced by linear capacitors, and
neither did ``clk_tree`` with ``rshunt`` of 1 TΩ on every node.

Cause in ``clk_tree``
---------------------

The bench holds the four averaging nodes of ``dcc_det`` at vdd/2 with ``.ic``, so that the
detector does not load ``ck_det`` unevenly while its averages drift from the operating point.
At this corner the powered deck converges only by source stepping (gmin stepping fails), and
with the ``.ic`` nodes held while the sources are stepped, source stepping fails as well. A
plain ``op`` of the same deck, which ignores ``.ic``, converged by source stepping, and the
transient of the deck without the ``.ic`` line found its operating point (scratch copies of
the run deck of ``clk_tree`` at ``ss_t0_v665_r85_c85``). Removing one block instead (the
divider, the retimer, the muxes, the muxes with the bias, or the buffer) made even the plain
``op`` fail, so no single block is at fault.

Fix in ``clk_tree``
-------------------

The clock supplies (``vdd_rx``, ``vdd_buf`` and ``vdd_ld``) now rise from 0 V in 100 ps, so
the operating point is that of an unpowered tree, which solved at all five corners run. The
bias moved to a steady supply of its own with ``bias_en`` tied high, because its loops need
some 30 ns to settle from a ramp and the mux tails must see a settled ``vbn``. The clock blocks hold no loop,
and the divider stays in reset until 300 ps, so the window from 1.5 ns is unchanged. The rows
hold where the bench failed, and at the locked corners the three row figures moved by less
than 0.01 ps against the crossed-corner runs of commit 26413c0:

.. list-table:: ``clk_tree`` with the ramp start (``signoff sim``, circuits of commit 94f3d1b, schematic, 1x wire)
   :header-rows: 1

   * - corner
     - ``ck_mux`` rise (ps)
     - ``ck_mux`` fall (ps)
     - ``ck_ret`` against ``ck_mux`` (ps)
     - CPU (s)
   * - tt
     - 9.30
     - 6.06
     - -0.13
     - 61
   * - ss
     - 13.29
     - 7.84
     - -0.15
     - 48
   * - ff
     - 7.48
     - 5.13
     - -0.15
     - 51
   * - ``ss_t0_v665_r85_c85``
     - 11.72
     - 6.91
     - -0.30
     - 60
   * - ``ss_t0_v665_r85_c115``
     - 11.72
     - 6.90
     - -0.31
     - 50

The limits are 15 ps for both edges and ±2 ps for the skew. The other 30 crossed combinations
were not rerun with the ramp.

At ``ss_t0_v665_r85_c85`` the bias puts ``vbn`` at 0.633 V, 32 mV under vdd, so the PMOS source
of the ``vbn`` loop is in triode. An operating point of the bias alone there still regulates,
with the replica 4 mV off its reference (its current 1.5 % low, 54.3 against 55.1 uA) where
the loop error at tt is about 1 mV, so the loop has little margin left at this crossing.

``cmos_path``
-------------

A scratch copy of its failing deck from the crossed run at
``ss_t0_v735_r85_c85``, with its four supplies (``vdd_div``, ``vdd_mux``, ``vdd_ret`` and
``vdd_bench``) rising from 0 V in 100 ps and nothing else changed, found its operating point
and ran the first 1.5 ns without error (16 CPU seconds), where the unchanged copy stopped at
its operating point. The divider left its reset and ``clk4`` and ``clk2`` toggled. The same
start was then put into the bench: ``benches/cmos_path.py`` ramps its four supplies from 0 V
in 100 ps. With it ``cmos_path`` ran at all four passive crossings of ss, 0 C, 0.735 V with no
bit error in 64 bits (``signoff sim benches/design.toml cmos_path``, 187 to 194 CPU s a run,
schematic), and at tt its figures were those of the run before the ramp (``d8`` arrival 10.76
to 14.73 ps).

The lane
--------

The lane's own pulse runs at ff, 0 C, 0.735 V with the passives at +15 % had stopped at their
operating point in the crossed runs of the lane. They were run again once the lane launched
``d8`` through the routed delay (``signoff sim benches/design.toml lane --corner
ff_t0_v735_r115_c115``, schematic, 920 CPU s): the chain and the lane both ran, with no error
in 256 bits, a 139.9 mVppd and 0.893 UI eye, a lowest main tail of 0.124 V and 38.3 time points
a bit. The lane's deck still starts with its supplies at vdd. Which change let its operating
point converge was not isolated.
