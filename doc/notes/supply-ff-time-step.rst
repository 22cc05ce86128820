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

Fix: ``lane.run_deck`` runs a deck that stops on its time step once more without the
``xtrtol`` line, keeping the failed log as ``lane_step_failed.log`` and adding both runs' CPU.
A deck without the line, or a second stop, still fails the bench.
