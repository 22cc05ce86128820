Systematic error of the bias loop amplifiers
============================================

Each loop amplifier held its tap 5 to 19 mV away from the 0.6 vdd reference (mux 6.7, 10.3 and
11.6 mV at tt, ss and ss, 105 C, 0.665 V with passives at -15 %, predriver 7.0, 10.8 and 12.0,
DAC 5.0, 8.2 and 15.0, fai 3.5, 5.1 and 19.1) against a pair offset of 3.1 mV at 1 sigma with
the mirror (tt and the crossing from the ``bias`` bench on the circuits of commit 22e80e8, run
folders ``/work/runs/cells/old_bias_*``, schematic; the figures at ss come from an earlier
reading and were not rerun).
The PMOS sources ran at 30 to 40 times the current density of the mirror devices
(40 fins at about 1.4 uA a fin against 256 fins at 0.033 uA a fin), so each amplifier output
had to sit 120 to 170 mV under its mirror diode, and the amplifier's gain of about 15 turned
that into the error. The mux swung 0.366 V at tt against the 0.378 V of 0.54 vdd.

Each source now runs at its mirror's current density, so the output rests at the mirror's
voltage. The first sizing (1792 fins on the mux and predriver lines) took the error under
1.5 mV, but the source's drain added about 15 % to the ``vbn_mux`` line and the ring ratio at
ff rose to 0.097 (0.065 with a 40-fin source on a scratch copy). The mux and predriver
amplifiers now run at twice the tail current (6 kohm) with 10 pF, so that their sources are
768 fins, and the ring ratio at ff is 0.077. The fai source has 384 fins and the DAC source
1024. The largest error is now 1.25 mV (predriver loop at ss, 105 C, 0.665 V, passives -15 %)
and at most 0.61 mV at the locked corners (``bias`` bench, run folders ``/work/runs/cells/f1_bias_*``,
schematic).
