Main current against code lost at ff, 0 C
=========================================

The ``bias`` bench first stepped the main code with an operating point at each code in the
loop-gain deck, where each loop is broken by 1 GH and 1 F. Points that needed gmin stepping fell
back to the transient operating point, which the loop break defeats, and code 10 was lost at
tt. In the closed-loop deck, from the nominal point, code 10 was lost at ff and code 36 at ff,
0 C, 0.735 V with resistors at +15 %. A DC sweep from 63 down starts each point from the one
before and lost the code after 60 with the default 50 iterations a point. The codes now come
from one DC sweep of a code index (a pwl source maps it to the code and to the bit lines) with
300 iterations a point, and every code solves at the eight corners run.
