Predriver swing short at ss
===========================

Once the ``predriver`` bench ran with the real driver, tap DACs and bias, the predriver
reached only 0.294 V a side at ss against 0.33 V, and the mux 0.211 V against 0.25 V
(schematic). At 0.665 V and 105 C the mux stack left its 72-fin tail 0.17 V, where it
carried 1.1 mA instead of about 1.5 mA. With only 0.21 V of input the off device of the
predriver pair took 11 % of the tail.

The mux got an 80-fin tail and 200 ohm loads, and the predriver pair 80 fins per size
unit instead of 64. The larger swing at ff then pushed the fai port current to 0.87 of its
tails in an operating-point check, so the fai output degeneration went from 2 to 4 kohm per
size unit. In the bench at ss the predriver now swings 0.343 V a side from a 0.265 V mux,
with 98.2 % of the main tail steered, and the fai ratio at ff is 0.71.
