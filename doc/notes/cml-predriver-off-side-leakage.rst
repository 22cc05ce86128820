Predriver swing stopped at 0.31 V
=================================

With 24 fins per size unit in the predriver pair (120 for main), the main predriver reached
only 0.31 V a side at tt (bench ``predriver``, schematic). The input swing from the mux is 0.25 V, and at 15 uA per fin the
on device needs about 0.54 V of gate drive. This puts the tail node near 0.16 V, which leaves
the off device 0.3 V of gate drive, so it carried 0.32 mA of the 2.2 mA tail. Raising the
current only lowered the tail node further.

The pair was raised to 64 fins per size unit. At the lower current density the on device
needs less gate drive, the tail node sits higher, and the off current drops by more than ten
times for the same 0.25 V input. The swing is now 0.35 V a side at tt (bench ``predriver``, schematic, first-cut driver stand-in).
