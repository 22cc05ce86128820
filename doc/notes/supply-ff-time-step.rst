Stiff supply deck stopped on its time step at ff
================================================

In the clean-clone CI run of commit 3e2ec9a the supply bench's stiff-supply lane at ff stopped
at 4.536 ns with "Timestep too small" (``supply_eye_loss`` without a figure). The same deck
run again on Sparse 1.3 stopped at the same time (94 CPU seconds), so the solver was not the
cause. It ran through to its end without ``.option xtrtol=7`` (ngspice's own truncation for a
deck with XSPICE bridges, 336 CPU seconds), with ``trtol=1`` (334 s) and with gear
integration (269 s); run folder ``/work/runs/lead/supply_ff``, schematic.

Cause: the stop goes with the relaxed truncation tolerance that the lane decks use to save
time points (design note "Lane stopped at a clk2 edge behind the XSPICE delay"). Why this one
deck stops with it on the current bias and DAC circuits, while the package deck of the same
bench at ff and every lane deck ran through, was not found.

A first fix ran any lane deck that stopped on its time step once more without the line. The
clean-clone CI run of commit fb38147 then took the second run's figures, but signoff voided
the bench's run at ff, since the bench printed ngspice's error from the first run, and a run
with an ngspice error is not a result.

Fix: the supply bench writes its stiff deck without ``.option xtrtol=7``, at ngspice's own
truncation for a deck with XSPICE bridges, and keeps the relaxed setting for its packaged deck,
which that setting was made for. The stiff decks of that CI run ran to their end without the line at
every locked corner (table below). The lane bench's decks are unchanged.

.. list-table:: Stiff decks of the clean-clone CI run of commit 3e2ec9a without ``.option xtrtol=7`` (ngspice outside signoff, schematic)
   :header-rows: 1

   * - corner
     - result
     - CPU (s)
     - run folder
   * - tt
     - ran to its end
     - 183
     - ``/work/runs/lead/supply_tt``
   * - ss
     - ran to its end
     - 147
     - ``/work/runs/lead/supply_ss``
   * - ff
     - ran to its end
     - 336
     - ``/work/runs/lead/supply_ff/a``
