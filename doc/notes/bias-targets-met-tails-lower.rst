Tails lower once the bias holds its targets
===========================================

With the loop amplifiers' error gone and the DAC replica copying its cells, every loop delivers
the current that its replica resistor asks for, a few per cent more than before at ss. Two rows
that the old, lower currents had met are now missed.

* ``bias_tail_gain`` at ss, 105 C, 0.665 V with passives at -15 % (both cap spreads): the mux
  swings 0.352 V there against 0.338 V before (0.359 V is 0.54 vdd), so each mux tail carries
  about 4 % more and sits at 0.127 V instead of 0.140 V, and its gm/gds falls from 3.97 to 2.76
  (``bias`` bench, run folders ``/work/runs/cells/f1_bias_ss_t105_v665_r85_*`` against
  ``/work/runs/cells/old_bias_ss_t105_v665_r85_c85``, schematic). The locked corners hold (6.7 at
  ss). The mux tail (64 fins a unit at 4.7 uA a fin) is outside the bias block and was not
  changed. A tail at a lower density, as the DAC cells got, is the likely fix.
* ``mismatch_driver_tail_3sigma`` at ss: 0.090 V against 0.105 V before (at least 0.1 V;
  ``mismatch`` bench, run folder ``/work/runs/cells/f1_mismatch_ss``, schematic). The main
  current at ss is now 9.84 mA against 9.48 mA, and the fai tails now carry their reference's
  current, so the predriver's high level is a few millivolts lower. The static main tail at
  code 63 is 0.135 V (``bias`` bench at ss, run folder ``/work/runs/cells/f1_bias_ss``) against
  the 0.147 V that the driver document gave with the old bias. Two attempts were made in the bias block. A DAC
  replica of two cells gave 0.088 V, and one of four cells, which cuts the main current's spread
  at 3 sigma from 7.1 to 5.7 % at ss, gave 0.090 V. The tail is set by the driver pair's size,
  and the third attempt, a wider pair, mends the row (section "Driver pair").

The four-cell replica also brought ``mismatch_output_low_3sigma`` at ff back over its limit
(0.328 V, at least 0.32 V), which the two-cell replica had missed at 0.3199 V (run folders
``/work/runs/cells/c1_mismatch_ff`` and ``/work/runs/cells/t4_mismatch_ff``).

Driver pair
-----------

A wider pair carries the same current at a lower density, so its on device needs less
gate-source voltage and the tail sits higher. Every pair went from 12 to 13 fins a unit (main
819, post 403 and pre 195 fins a side), so that every tap's tail keeps the same density, and
the DAC replica's copy of the pair went from 48 to 52 fins (four units). The headroom is the
figure of ``mismatch_driver_tail_3sigma``, the static main tail at code 63 at 3 sigma less the
dip at the edges stated for the mismatch bench (0.040, 0.030 and 0.050 V at tt, ss and ff).
The last column takes the dip that the ``predriver`` bench measures on the same circuits,
rounded up to 5 mV, instead of the stated one.

.. list-table:: Main tail at code 63 against the pair size (schematic)
   :header-rows: 1

   * - fins a unit
     - corner
     - static tail (V)
     - dip at the edges (V)
     - 3-sigma headroom (V)
     - with the measured dip (V)
     - predriver bandwidth (GHz)
   * - 12
     - tt
     - 0.175
     - 0.0290
     - 0.118
     - 0.128
     - 13.84
   * - 12
     - ss
     - 0.135
     - 0.0225
     - 0.090
     - 0.095
     - 13.90
   * - 12
     - ff
     - 0.205
     - 0.0343
     - 0.136
     - 0.151
     - 14.16
   * - 13
     - tt
     - 0.187
     - 0.0310
     - 0.130
     - 0.135
     - 12.75
   * - 13
     - ss
     - 0.148
     - 0.0245
     - 0.104
     - 0.109
     - 12.82
   * - 13
     - ff
     - 0.217
     - 0.0363
     - 0.148
     - 0.158
     - 13.03

The 12-fin rows are the runs of the bias work (``mismatch`` in ``/work/runs/cells/f1_mismatch_*``,
``predriver`` in ``/work/runs/cells/f4_predriver_tt``, ``f1_predriver_ss`` and
``f4_predriver_ff``). The 13-fin rows are of commit ff7843a (``predriver`` in
``/work/runs/tail/f13_predriver_*`` through ``signoff sim``, and ``mismatch`` run directly with
one worker in ``/work/runs/tail/f13_mismatch_*_direct``, seeds 1 to 8). The static tail
is the mismatch bench's nominal one, and the predriver bench's tail between edges agrees with it
within 1 mV. The spread hardly moves (sigma 4.81 mV at ss against 4.88 mV), and ``bias.ndrep``
and ``bias.ntrep`` still carry 35 and 16 % of its variance.

At ss the row now holds with 3.6 mV to spare on the stated dip of 0.030 V. The measured dip of
0.0245 V would round up to 0.025 V and leave 8.6 mV, but it would leave ``predriver_tail_dip_stated``
only 0.5 mV. Every other row of the ``mismatch`` bench holds at the three corners, and
``mismatch_output_low_3sigma`` at ff, the closest, reads 0.3282 V against 0.3284 V before (at
least 0.32 V).

The wider pair loads the predrivers, and ``predriver_bandwidth`` falls by 8 %, with 0.75 GHz
left at tt. ``predriver_fai_edge_gain`` reads 1.162, 1.117 and 1.173 at tt, ss and ff (at least
1.1), ``predriver_edge_ac_high`` stays over its limit as before (1.44, 1.37 and 1.52, at most
1.1), and every other predriver row holds. ``driver_op`` and ``deemphasis`` hold at tt, ss and ff
(runs ``/work/runs/tail/f13_driver_op_*`` and ``/work/runs/tail/f13_deemphasis_*``). The static
main tail of ``driver_op`` rises from 0.171 to 0.184 V at ss, its output low moves by under 1 mV,
and the de-emphasis moves by under 0.02 dB. The ``bias`` bench holds its rows at tt, ss and ff
with the larger pair copy in the DAC replica (runs ``/work/runs/tail/f13_bias_*``).
``bias_dac_cell_gain`` rises from 17.8 to 21.4 at ss, ``bias_loop_error`` at ff moves from
0.202 to 0.214 mV and the others move by under 0.5 %. The bias tables of the driver document
are of the 12-fin pairs and were not restated, and the bias bench's crossed corners were not
run.

Two crossed corners were run on both pair sizes (``predriver`` through the crossed-corner
configuration, run folders ``/work/runs/tail/f12_predriver_*`` on a copy of commit b550e2c and
``/work/runs/tail/f13_predriver_*``). At ff, 0 C, 0.735 V with passives at +15 %
``predriver_bandwidth`` falls from 11.35 to 10.46 GHz, further under the 12 GHz that it already
missed there. At ss, 0 C, 0.665 V with passives at -15 % the lowest main tail during the edges
rises from 0.066 to 0.078 V, the bandwidth falls from 17.22 to 15.81 GHz and
``predriver_fai_edge_gain`` reads 1.104 against 1.102. The other crossings were not run.

A pair of 14 fins a unit was not tried, since 13 fins hold the row with margin at the locked
corners. By the step from 12 to 13 fins, one more fin would leave about 11.7 GHz of
predriver bandwidth at tt, under 12 GHz. Larger ``bias.ndrep`` and ``bias.ntrep`` were not
tried either.
