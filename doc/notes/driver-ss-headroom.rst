Driver headroom at ss
=====================

With pairs of 480, 240 and 120 fins (7.6 fins a unit) the main tail sat at 0.080 V at ss with
the real predriver (``predriver``, case ``main_hi``, schematic) and at 0.092 V in
``driver_op``, below the 0.1 V of the headroom budget. The on device needs about 0.57 V of
gate-source voltage at 21 uA a fin, and the predriver holds its gate 49 mV under vdd. The DAC
replica copied the pair with 2 fins over a quarter unit cell, so its own cell also ran at
0.09 V of drain voltage, in triode, and ``vbn_dac`` rose to 0.57 V at ss.

Larger pairs alone do not fix this. An earlier ``driver_op`` trial at ss with pairs of 720, 360
and 180 fins and the old replica gave 0.126 V, but at 11.9 mA instead of 10.1 mA. The replica
still held its cell in triode at 0.09 V, so the real cells, now with more drain voltage, drew
more current and gave back part of the headroom.

Every pair moved to 12 fins a unit (756, 372 and 180 fins) and the replica's copy of the
pair to 3 fins, so the replica cell still sees the drain voltage of the real cells. With the real predriver
the main tail now sits at 0.145 V at ss and carries 9.51 mA, with 99.6 % of it on the on side.
``vbn_dac`` fell to 0.457 V at ss and settles within 2 % in 24 ns instead of 139 ns
(``bias_startup``), because its PMOS source now has room to work. The cost is 1.6 times the
gate load on the main predriver, whose bandwidth fell from 27.9 to 17.6 GHz at tt
(``predriver``, schematic), still above the 12 GHz it must reach.
