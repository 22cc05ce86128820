Full-scale adjuster code stopped the clock
==========================================

After the switch fix the DAC was scaled up to reach 0.375 % per LSB near code 32. The clock
at op and on then had about 20 ps edges and flat tops, and the duty follows the offset only
while the offset stays inside the edge. At codes 0 and 63 the full-scale DAC current was
larger than the tail current, the offset exceeded the swing, and ck_mux no longer crossed
vdd/2 in the ``clk_rx_dcc_code`` bench at tt (schematic). A DCC loop that runs into a rail
would lose its own clock.

A 20 fF capacitor was placed on op and on, which with the 750 ohm loads makes a 17 ps pole.
The clock there is close to a sine, so the duty moves smoothly with the offset. The DAC was
scaled back so that the offset at code 0 stays under half the amplitude at op and on (41 to
47 % over tt, ss and ff). The DAC reference is now mirrored
from the tail reference, so the offset and the swing scale together with res_scale and
temperature.

The slope still changes over corners, because the edge shape does. These figures are from
the ``clk_rx_dcc_code`` bench on the schematic with the stand-in loads of the first tree,
50 % input, duty of the ck_mux pair. The Clock path document has them with the real loads.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0
     - code 16
     - code 32
     - code 48
     - code 63
   * - tt
     - 35.98 %
     - 43.49 %
     - 50.00 %
     - 56.51 %
     - 63.47 %
   * - ss
     - 29.46 %
     - 40.59 %
     - 50.00 %
     - 59.42 %
     - 69.71 %
   * - ff
     - 39.83 %
     - 45.28 %
     - 49.99 %
     - 54.70 %
     - 59.75 %

Note that ff leaves the least room. A 42 % or 58 % input arrives at ck_mux as 41.9 % or
58.1 % there (``clk_rx_input_duty`` bench), so 1.7 to 2.1 % of range is left at ff for
mismatch.
