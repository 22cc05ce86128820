Mismatch bench operating points lost on KLU
===========================================

With the new bias (256-fin DAC cells, one-unit replicas, larger PMOS sources) two nominal
operating points of the ``mismatch`` bench at tt were lost on KLU after gmin and source stepping
("Transient op failed, timestep too small"): the bias alone (``bias_lines``) and the slices deck
``group23``. The same bias deck solved on Sparse 1.3, and on KLU after any of several small
changes to the bias (scratch copies of the failing deck, schematic), so the failure belongs to
KLU's stepping rather than to the circuit, as in the design note "Lane operating point under
KLU".

Fix: a mismatch deck whose operating point is lost on KLU runs again on Sparse 1.3
(``benches/mismatch.py``, ``run_deck``), and the failed log is kept beside it as
``*_klu_failed.log``. At tt ``group23`` took that path and every row was then measured (run
folder ``/work/runs/cells/f1_mismatch_tt``, schematic).
