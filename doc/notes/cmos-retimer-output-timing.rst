Retimer outputs moved right after the select window
===================================================

In the first tap_retimer each output came straight from its latch inverter. The pair then
changed about 10 ps after the ck edge that ends its select window and had settled 44 ps
before the next one opened (``cmos_path`` bench at tt, schematic). With ck_mux and ck_ret
from matched branches of the clock buffer, 10 ps is all the mux2_cml clock pair has to hand
over before its input moves.

A two-stage buffer (1 fin, then 2 fins) now follows every output latch. The next latch
in each chain still takes the latch inverter, so the internal timing did not change. The
outputs now hold 19 ps after their window and settle 37 ps before it at tt.
