Lane stopped at a clk2 edge behind the XSPICE delay
===================================================

The lane launches ``d8`` at the routed logic's arrival through an XSPICE ``adc_bridge`` on
``clk2`` and a ``dac_bridge`` back to the bench flops. Two things went wrong with it.

The first decks with the bridges took 3980 time points where the same 64-bit deck had taken
3101 without them (tt, schematic, outside signoff). ngspice lowers ``trtol`` from 7 to 1 for
the whole deck once it holds an XSPICE device, which tightens the time step of every node.
The deck sets ``.option xtrtol=7``, which keeps the value of every lane run before.

The supply bench at ff then stopped with "Timestep too small", 2.5 ps after a ``clk2`` rising
edge: with bridge thresholds 1 mV either side of vdd/2 both runs, with 0.4 and 0.6 vdd the
stiff run alone at 10.04 ns. The same stiff deck, run on its own outside signoff, stopped at
13.04 ns with 20 ps bridge edges and again with thresholds at 0.3 and 0.7 vdd, each time just
after a ``clk2`` rising edge. The bridge's search for its threshold crossing on the divider's
fast edge is the cause as far as these runs show. With the bridge sensing ``clk2`` through
1 kohm and 0.5 fF (a 0.5 ps pole, far below the edge) the same deck finished (8433 time
points, 295 s of analysis), and the lane bench uses that RC.
