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
  at 3 sigma from 7.1 to 5.7 % at ss, gave 0.090 V. The tail is set by the driver pair's size
  (12 fins a unit), which is outside this work.

The four-cell replica also brought ``mismatch_output_low_3sigma`` at ff back over its limit
(0.328 V, at least 0.32 V), which the two-cell replica had missed at 0.3199 V (run folders
``/work/runs/cells/c1_mismatch_ff`` and ``/work/runs/cells/t4_mismatch_ff``).
