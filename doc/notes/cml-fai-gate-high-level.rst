Driver gate high level lost to the fai
======================================

The first resized predrivers (1.5 to 2 kohm per size unit, 10 to 13 tail fins) with a fai
strong enough to carry the bandwidth row put the driver gate high level 67 to 79 mV below
vdd at ss, against 49 mV in the first lane (operating-point and ac runs of the main slice at
code 63 with driver, tap DAC and bias, schematic). The main tail of the driver falls by the
same amount, and the lane has only 6 mV above its 0.1 V row at ss.

Three currents come through the load resistor of the high side: the fai's differential DC
current, which lowers the high level by V/(2·alpha), the common-mode current of its output
tails, which must carry the peak port current at ff, and the off side of the predriver pair,
16 mV at ss with the 0.265 V mux swing. The first two do not depend on the load resistor for
a given alpha, so a larger load resistor with the output tails at one fin per unit only made
it worse.

The mux loads went to 1.3 kohm per size unit (0.33 V a side at ss), which cuts the off-side
part to 3 mV, and the fai was sized for alpha near 9 with one-fin output tails. In the
``predriver`` bench at ss (schematic) the gate high level is now 48.6 mV below vdd and the
static main tail at code 63 is 0.145 V, the same as in the first lane.
