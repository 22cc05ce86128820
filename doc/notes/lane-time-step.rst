Lane time step
==============

The first whole transistor lane at tt (lane bench, schematic) ran with a 1 ps maximum step and took 1.85 CPU
seconds a bit, against a budget of one. About 80 % of the time is device evaluation, at
roughly three Newton iterations a time point, and the step was held at its maximum almost
everywhere, so the cost follows the number of time points. Tighter or looser tolerances
(``reltol``, ``abstol``, ``vntol``) and device bypass changed nothing, and KLU was slower
than the default solver on this circuit.

The same lane bench ran at tt (schematic) with maximum steps of 1, 2, 2.5 and 3 ps. The far-end eye
height was 126.58, 126.16, 126.03 and 125.64 mV, and the eye width 0.913 UI in every run,
with zero errors in 256 bits each time. The lane now runs at 2.5 ps, which keeps the eye
height within 0.5 % of the 1 ps run. The channel alone differs from its S21 by 0.43 % of the
pulse peak at 2 ps (Channel), so the step adds well under 1 % there too. The lead-in was cut
from 40 to 16 bits and the simulated tail after the last bit from 64 to 28 unit intervals,
because the lane's latency is about 18 unit intervals at every corner.

Dropping the keepers from the bench's data flops was tried too, since clk2 never stops and
their latches could be dynamic, which would have saved 64 devices. The lane's operating point
then failed at tt (gmin stepping, source stepping and the transient operating point all
failed), because the slave storage nodes float while the divider holds clk2 low. The keepers
are back, and the operating point converges at every corner.
Dropping only the master keepers, whose store is driven at the operating point, kept the
operating point but raised the lane's CPU time at tt by about 60 %, with identical figures,
so the flop keeps all four keepers.
