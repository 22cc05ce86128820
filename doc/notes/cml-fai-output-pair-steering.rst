Fai output pair fully steered at dc
===================================

The first fai had an undegenerated output pair on a common tail at about 6 uA per fin. In
that weak inversion the pair steers fully within a few tens of millivolts. At full swing the
integrating nodes moved by only 21 mV, yet 95 % of the tail went to one port, so the port
current ratio read 0.94 in the ``predriver`` bench at tt (schematic).

The output tail was split into one tail a side with a degeneration resistor between the
sources (2 kohm per size unit), the same as the input pair. The port current ratio is now
0.63 at tt and 0.78 at ff (same bench, schematic, first-cut driver stand-in).
