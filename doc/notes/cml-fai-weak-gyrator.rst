Fai loop too weak to peak
=========================

With the predriver load raised to 1.5 kohm per size unit, the first lane's fai (1 kohm per
unit on the integrating nodes, 60 kohm input and 4 kohm output degeneration) added only 11 %
of bandwidth at ss, and neither the input degeneration (8 to 130 kohm per unit) nor the
integrating capacitor (3 to 24 fF per unit) moved the figure by more than about 3 %
(operating-point and ac runs of the main slice at code 63, schematic). Driven alone through
the same loads, its port measured 12 kohm differential at ss, nearly flat in frequency.

Both transconductors were heavily degenerated, and an integrating node of 200 ohm gave a
voltage gain of 0.2 at most, so the gyrator loop was weak. Most of the low-frequency shunt
came from the drain conductance of the output pair rather than from the loop, and there was
little inductance to tune.

The integrating nodes now carry 4 kohm per unit, the input degeneration is 32 kohm per unit
(linear over more than the port swing with one-fin tails) and the output degeneration 8 kohm
per unit. Lower output degeneration (0.5 to 1 kohm) gave more bandwidth but steered the
output pair fully at DC at ff. In the ``predriver`` bench (schematic) the fai now raises the
bandwidth of main at code 63 by 1.28 at tt, 1.22 at ss and 1.31 at ff, with at most 0.55 dB
of peaking and a port current of 0.67 of its tails at ff.
