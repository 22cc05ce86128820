Detector latch balanced at power-up
===================================

The first dcc_det held its decision in a symmetric NAND set-reset latch. With the strobe low
both StrongARM outputs sit at vdd, so the latch has no input, and the operating point put q
and qb at vdd/2. The transient then stopped 80 ps in with a time step too small on the latch
(static-input detector run at tt, schematic).

Nq3, the pull-up of q from qb, now has two fins against one in Nqb3. The operating point then
starts the latch with q high, so dcc_out is high until the first strobe, and every decision
after that is unchanged.
