No operating point for two benches at ss and 0 C
================================================

In the crossed-corner runs, two benches stopped before their transient because ngspice found no
operating point: ``cmos_path`` at ss, 0 C and 0.735 V (all four passive combinations, which
simulate the same circuit) and ``clk_tree`` at ss, 0 C, 0.665 V with ``res_scale`` at 0.85
(both cap scales), so neither bench has a figure there. Dynamic and true gmin stepping and
source stepping all fail, and the transient operating point ends in "timestep too small". Every
other combination of both benches found its operating point, and so did ``divider_reset`` at
every combination.

The cause is not found. Op-only runs of the failing decks ruled out the obvious suspects:
``cmos_path`` still found no operating point with its twelve ``mux2_cml`` input stand-ins
replaced by linear capacitors, and neither did ``clk_tree`` with ``rshunt`` of 1 TΩ on every
node, so neither the stand-ins' internal nodes nor a floating node alone explains it. Both
failures are at the cold slow corner, where leakage is lowest and the latches and keepers of
the divider, the CMOS muxes and the data flops are least defined at DC.

This is not mended yet. The smallest mend is in the two benches: start the transient from a
supply at 0 V that ramps up, as ``bias_startup`` does, so that the operating point is that of
an unpowered circuit and the latches settle as they would at power-up. A ``.nodeset`` of the
latch nodes from a converged neighbouring combination would serve as well.
