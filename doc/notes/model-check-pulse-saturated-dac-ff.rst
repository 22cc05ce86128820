Check pulse run over 5 % at ff on saturated DAC cells
=====================================================

The ``check_pulse_error`` row holds the model's far-end error on the pulse run at pre 12,
main 30, post 21, which the solve leaves out, at 5 % of that run's pulse peak. On the
circuits of commit 4fd19d2 it reads 3.09, 2.22 and 4.33 % at tt, ss and ff (run folders
``m_base_tt``, ``m_base_ss`` and ``m_base_ff``, 396, 376 and 539 CPU seconds). On a scratch copy with the saturated DAC
cells planned for the tap DAC (96 fins a unit, a 192-fin ``Ndrep``) it reads 2.32 % at tt and
2.76 % at ss, but 5.23 % at ff with the 2 pF main tail capacitor and 5.18 % without it.

.. list-table:: Model bench at ff (``benches/model_bench.py --workers 2``, model on transistor runs)
   :header-rows: 1

   * - circuits
     - ``check_pulse_error_pct``
     - ``tap_weight_deviation_pct``
     - CPU (s)
     - run folder under ``/work/runs/pulse/``
   * - commit 4fd19d2
     - 4.33
     - 9.26
     - 538
     - ``m_base_ff``
   * - saturated cells, 2 pF on the main tail
     - 5.23
     - 10.52
     - 377 and 115
     - ``m_cap_ff`` and ``m_cap_ff_relaxed``
   * - saturated cells, no capacitor
     - 5.18
     - 11.26
     - 491
     - ``m_nocap_ff``

On both scratch copies the bench itself stops at ff, because the lead-in of the run at
pre 0, main 42, post 21 moves 2.5 mV over its first 4 UI, more than the 0.5 % of its 458 mV
pulse (2.3 mV) that the block runs allow. The ff figures of the two scratch rows were
therefore taken with that check reporting instead of stopping (``m_cap_ff_relaxed`` reuses
the pulse runs of ``m_cap_ff``). The lead-in on today's cells passes.

Cause: not the capacitor, which moves the figure by 0.05 points. The saturated cells raise
the tap weight deviation at ff by 1.3 to 2 points as well, which points to main's pulse per
unit changing with its code more than the DC code law follows. The check codes, with main at
30, lie furthest from the 63-unit run that sets most of main's pulse. Fix: none yet. The
cells' behaviour at ff belongs to the DAC redesign, and the row needs listing if the cells
are merged as they are.
