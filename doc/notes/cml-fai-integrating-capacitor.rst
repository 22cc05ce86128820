Fai behaved as a resistor
=========================

Driven alone with an ac current, the first fai showed a flat 2.6 kohm across its ports up to
300 GHz. Its integrating nodes carried only wire and gate capacitance (about 1 fF), so the
zero at g/C, where the inductive part begins, was above 150 GHz. In the predriver it only
lowered the gain.

Each integrating node now carries 6 fF per size unit as an IP capacitor, which puts the zero
near 25 GHz by hand estimate. In the ``predriver`` bench at tt (schematic, first-cut driver stand-in) the fai now raises the ac
bandwidth of main at code 63 from 28.5 to 30.7 GHz.
