Adjuster range lost to mismatch
===============================

With mismatch seeds the adjuster no longer reached 42 % and 58 % inputs. In the dcc bench at
ff (schematic) seed 2 spanned only 46.5 to 51.3 % over codes 0 to 63 and seed 3 49.0 to
53.0 %, against 39.9 to 59.7 % for the nominal circuit, and the loop failed at both inputs
for both seeds. A DC run of clk_rx alone over 20 seeds at ff put the full-scale DAC offset
at 0.05 to 2.25 times its nominal value (61 % sigma).

Every current source in clk_rx runs near threshold, where a 25 mV Vth step moves a 1-fin
device by about 60 %. The DAC reference passed through three 1-fin mirrors (Nmr, Npd, Npm)
on its way from the tail reference, and the tail and amplifier tails were bare mirrors of
the 8-fin Ntref.

Rdac now feeds a 16-unit reference stack straight from vdd, as Rtail feeds the tail
reference, and every stack of the DAC, both references and the three tails sit on source
resistors that drop about 0.1 V. The same DC run gives a full-scale sigma of 1.5 % and 3.0 %
for the full scale over the tail's drop, with a sigma of 0.55 LSB for the step at code 32.

That left the mirror amplifiers. Seed 3 still sat at 54 % at code 32 at ff, and runs with
the seed's shifts on one group of devices at a time gave 2.25 % from the two amplifiers,
0.5 % from the input pair and 0.3 % from the inverters. The amplifiers were grown fourfold
(32-fin pairs, 16-fin loads, 220 uA each), with Cfp and Cfn cut to 17 fF to keep the op and
on pole, and the DAC was raised 15 % for margin at ff, where the range is smallest. ss still
reaches 69 % at code 63 with the clock running.

The dcc bench at ff then corrects 42, 50 and 58 % inputs for the nominal circuit and four
seeds, to 49.59 to 50.83 %, and tt and ss pass as well (Duty-cycle detector and runs).
clk_rx now draws 0.89 mA at tt and 1.15 mA at ff (clk_tree bench, schematic), against 0.54
and 0.70 mA before, and clk_rx with clk_buffer stays at 1.25 mA at tt.
