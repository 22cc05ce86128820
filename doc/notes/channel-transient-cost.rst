Channel transient cost
======================

The first ladder had its loss branches in every section: five skin-effect RL pairs per
line, spaced a decade apart from 10 MHz to 100 GHz, and four Debye branches on every
capacitor, the mutual one included. A 20 ns transient of the channel netlist alone in ngspice (``benches/channel_run.py``) with a
1 ps maximum step had 2315 circuit equations and took about 12 s of analysis time. That is about
4 % of a 300-bit lane at the expected CPU second a bit, for the channel alone.

Cost follows the number of equations, so the branches were cut. The skin pairs went down
to four and the Debye poles to three, with weights fitted by least squares over the band
instead of sampled from the ideal curve, which also kept the fit within 8 %. The loss
branches now sit in every second section with twice the value, and the mutual
capacitance's Debye branches are folded into those to ground. The same transient now has
989 equations and takes 5 to 6 s. The price is a pulse response 1.1 % away from the
continuous line instead of 0.9 %, and an even mode with 20 % more dielectric loss.
