Predriver swing short at ss with resistors 15 % low
===================================================

The crossed corners ran the ``predriver`` bench at ss, 105 C, 0.665 V with ``res_scale`` at
0.85, and the predriver swing came out at 0.317 V a side, under the 0.33 V of
``predriver_swing``. Steering in the driver fell to 97.8 %. At the locked ss the same bench
gives 0.348 V, and at ss, 0 C, 0.665 V with resistors low it gives 0.342 V (schematic, crossed-
corner runs of commit 26413c0, both cap scales alike).

The replica bias raises every tail current as the resistors fall, so that I·R, and with it each
swing, holds. The predriver tail follows, from 1.12 mA at the locked ss to 1.38 mA, but the
``mux2_cml`` tail only goes from 1.10 to 1.25 mA (main tap, ``main_hi`` case), where 1.15/0.85
would need 1.49 mA. That tail has about 0.16 V of drain voltage at ss and runs into triode
before it reaches the current asked of it. The mux swing then falls with the load resistor,
from 0.329 to 0.276 V a side, and the predriver is no longer fully switched.

This is not mended yet. The mend belongs in ``mux2_cml``: a tail wide enough to carry the
current of the low-resistor corner at the drain voltage it has at ss, for example 24 fins a
unit instead of 16, checked against the predriver bandwidth and the mux's own headroom at the
same crossing.
