Lane operating point under KLU
==============================

With the two-unit mux and predriver replicas (Bias section of the driver document) two
operating points that had converged before failed.

* The lane's pulse runs at ff (codes pre 0, main 42, post 21 and pre 15, main 48, post 0),
  which the lane bench makes for itself when its circuits differ from the committed blocks
  data, stopped with "Transient op failed, timestep too small" after gmin and source stepping
  on KLU. The same deck solved its operating point on Sparse 1.3 with dynamic gmin stepping in
  24 s, with and without 1 Tohm shunts, to the same main tail (0.1423 V). On KLU, 1 Tohm
  shunts did not help, and gmin at 1e-13 converged after source stepping to a main tail of
  0.261 V, a different point.
* The DC tap levels at tt (main law, Sparse 1.3) failed at main 12 with data 0 after data 1,
  and every later point of the deck started from the failed solution and failed too, each
  after some three minutes of stepping; the lane bench ran 15 CPU minutes in that deck before
  it was stopped.

Cause: the replicas at two units and the loop amplifiers at 256 fins raise the gain around
each loop, and Newton's first steps from the previous point's solution, or from none, leave
the loops at a rail. Not taken further: what KLU does differently in its gmin stepping.

Fix:

* A lane deck whose operating point fails on KLU runs again on Sparse 1.3
  (``benches/lane.py``, ``run_deck``, used by the lane, supply and blocks runs); the failed log
  is kept as ``lane_klu_failed.log`` and the bench says so on its error output. The CPU of both
  runs is counted. KLU stays first, since it takes about three quarters of the CPU of Sparse on
  a converged lane.
* The DC tap-level deck has 1 Tohm shunts on every node (``rshunt``), as the duty-cycle clock
  decks do. Every point of the failing deck then converged in under a minute, with the levels
  of a run with gmin at 1e-13 to 5 uV (scratch copies of the failing deck, schematic).
