Mux clock early after the muxes were scaled
===========================================

Once the pre and post muxes scaled with their taps, the ``clk_tree`` bench (schematic) gave
``ck_ret`` against ``ck_mux`` of 1.68 ps at tt, 2.17 ps at ss and 1.39 ps at ff, against
0.12, 0.27 and 0.04 ps before, and ``clock_retimer_skew`` missed its 2 ps at ss.

The mux clock pairs now add up to 320 fins (160, 96 and 64) instead of 480, while the mux
branch of ``clk_buffer`` is still sized for 480 fins (40 and 32 fins in its last stage). The
lighter load brings ``ck_mux`` ahead of ``ck_ret``.

The last stage of the mux branch scales with its load, to 27 fins of nmos and 21 of pmos a
side. With that change ``clk_tree`` gave -0.12, -0.15 and -0.15 ps at tt, ss and ff, with the
slowest ``ck_mux`` edge at 9.3, 13.3 and 7.5 ps (schematic), and ``clk_buffer`` now has it.
