Clock tree sized for stand-in loads
===================================

The first clk_buffer was sized against stand-in loads: three 16-fin NMOS gates a phase on
``ck_mux`` and one 24-fin gate on ``ck_ret``. The real next stages are about ten times
heavier on ``ck_mux`` (three ``mux2_cml`` clock pairs of 160 fins, 480 fins a phase) and twice
as heavy on ``ck_ret`` (54 fins a phase of retimer pass gates and keepers). The mux clock
switches also have their sources on the tail node, so their gate capacitance is small near
vss and large near vdd, which no grounded stand-in shows.

With the real cells as loads, the old tree gave these figures (``clk_buffer_tree`` bench at
tt, schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - old tree
     - needed
   * - ``ck_mux`` rise and fall, 20 to 80 %
     - 47.7 ps and 28.8 ps
     - at most 15 ps
   * - ``ck_mux`` against ``ck_muxb`` at vdd/2
     - 11.7 ps
     - at most 2 ps
   * - ``ck_ret`` crossing against ``ck_mux`` crossing
     - 12.4 ps early
     - at most 2 ps

The tree now has a second inverting stage with its own cross-coupled keepers, the mux driver
has 40 N and 32 P fins and the retimer driver 4 N and 5 P fins, so that the two branches
keep about the same fanout. The same bench now gives 9.5 ps edges on ``ck_mux``, 0.31 ps
between ``ck_mux`` and ``ck_muxb`` and 0.13 ps between the retimer and mux crossings at tt.
Every clock bench now loads the tree with the real ``mux2_cml``, ``tap_retimer`` and
``divider`` cells, with ``vbn`` from a ``bias`` cell, and only the duty-cycle detector keeps
a stand-in.
