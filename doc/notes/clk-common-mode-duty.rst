Both clock phases high for 53 %
===============================

In the first cut of clk_rx, clk8 and clk8b were both high for 53.4 % of the cycle, and
both ck_mux outputs for 54.1 % (``clk_buffer_tree`` bench at tt, schematic). The crossing of
each pair was correct, so a differential duty read 50 %. The error was common to both
phases, which the cross-coupled keepers only partly remove and a differential detector
cannot see.

Two things added up. The first inverters after the mirror amplifiers had a 2:1 NMOS to PMOS
ratio, so their outputs rose slowly and fell fast. In clk_buffer the loads are NMOS gates,
whose capacitance is largest near vdd. A falling output must remove more charge than a
rising one before it reaches vdd/2, so every branch driver made the high phase longer.

The ratios are set for equal rise and fall at tt: 2:3 in the first clk_rx inverters, 3:4 in
the clk_buffer trunk and 8:6 in the mux and retimer drivers. The same bench now gives
50.2 % at clk8 and 49.98 % at ck_mux at tt, 49.6 % at ss and 50.2 % at ff.

These runs used the stand-in loads of the first tree. The tree has since been resized for
the real loads, and its figures are in the Clock path document (design note "Clock tree
sized for stand-in loads").
