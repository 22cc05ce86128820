Bias amplifier out of headroom
==============================

The first bias loops compared the replica with a reference at 0.75 vdd. With its inputs at
0.53 V, the NMOS input pair put its common source near 0.23 V, and the output, which sits near
the PMOS source gate at about 0.33 V, left the input device with only 0.1 V across it. The
amplifier gain collapsed and the bias currents came out 4 to 8 % low at tt (``driver_op``,
schematic).

The reference moved to 0.6 vdd and the replica drop to 0.4 vdd. The common source now sits
near 0.13 V and the input devices have about 0.27 V. The loop error at tt fell to about 1 mV.

A second case of the same fault showed at ss. ``vbn_dac`` rises to 0.57 V there, which left the
20-fin PMOS source of the DAC loop under 0.1 V and drove the amplifier output to its lower
limit. The DAC current came out 3 % low and ``vbn_dac`` took over 85 ns to settle. The source was
doubled to 40 fins, as in the ``vbn`` loop.
