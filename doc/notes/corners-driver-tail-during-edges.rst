Main driver tail under 0.1 V during the edges at code 63
========================================================

The ``predriver`` bench drives the main tap at code 63 and prints ``tail_min_v``, the lowest
main tail voltage during the edges. In the crossed-corner runs of commit 26413c0 (schematic) it
is 0.094 V at tt and 0.088 V at the locked ss, 0.073 V at ss, 0 C and 0.665 V, and 0.069 V at
ss, 0 C, 0.665 V with ``res_scale`` at 0.85, the lowest of all 33 runs. Between edges the same
tail sits at 0.178 V at tt and 0.108 V at that last combination. The headroom budget of the
driver is 0.1 V. The lane met it at its trained codes (row ``lane_driver_tail``, 0.106 V at ss
in the clean-clone run of commit 99ca315), but no row holds the predriver bench's figure.

Two effects add up. At the gate crossing both devices of the main pair carry half the tail with
their gates about half a swing under vdd, so the common source falls further than with one side
fully on. The cold slow corner needs the most gate-source voltage for that current, so the tail
is lower at 0 C than at 105 C (0.073 against 0.088 V at 0.665 V with the locked passives),
which is temperature inversion in the pair. Resistors 15 % low then raise the tail current from
9.6 to 12.3 mA through the replica bias, which keeps the swing but lowers the tail between
edges from 0.146 to 0.108 V and its lowest point by a further 4 mV. The small last step
suggests that the DAC cells are already near triode and give up current.

This is not mended yet. Whether the dip costs tail current, and so eye, is not measured by the
predriver bench, and the lane has not been run at a crossed corner. The driver's pair and the
DAC cells set the figure, so the choices are a wider main pair (more gate load on the resized
predriver) or DAC cells with a lower saturation voltage.
