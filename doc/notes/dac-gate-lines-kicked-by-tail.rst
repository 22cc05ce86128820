DAC gate lines kicked by the tail
=================================

The model bench stopped at tt on its lead-in check. The lead-in of the pulse run at pre 0,
main 42, post 21 moved from -139.46 to -137.07 mV over its first 4 UI, more than 0.5 % of the
440 mV pulse (run folder ``/work/runs/gates/m0_tt``, 324 CPU seconds, schematic). The lead-ins
of the other runs moved by 1.79, 2.29 and 0.47 mV.

Cause
-----

A pulse run starts from the operating point, where the driver's gates are balanced and the main
tail sits at 0.086 V, and the tail then climbs to about 0.17 V. The step couples through the
cells' gate-drain capacitance onto the bit gate lines. Each line sat behind a 4-fin transmission
gate of a few kohm, so bit 5's line (8192 fins of gate) held the charge for nanoseconds, and
``vbn_dac`` behind its 64-fin diode moved as well. In subthreshold a millivolt of gate is about
2.5 % of the cell current. In operation every edge dips the tail by 20 to 40 mV, so the DAC
current carried a pattern-dependent error with a nanosecond memory, which the model's linear
pulse solve cannot represent.

Attempts
--------

A scratch deck holds the bias block and the three DACs (main at 63, pre and post at 0) and
steps the main tail from 0.086 to 0.171 V in 20 ps at tt. The table gives the main DAC current
against its value 11 ns after the step (decks in ``/work/runs/gates/probe``, about 9 CPU
seconds each, schematic).

.. list-table:: Main DAC current after an 85 mV tail step at tt
   :header-rows: 1

   * - transmission gates, ``vbn_dac`` diode, line capacitor
     - 0.3 ns (%)
     - 1 ns (%)
     - 3 ns (%)
   * - 4 fins, 64 fins, 0.1 pF (before)
     - 61.6
     - 19.8
     - -2.2
   * - 4 fins a cell, 64 fins, 0.1 pF
     - 36.0
     - 5.6
     - -2.9
   * - 4 fins a cell, 64 fins, 10 pF
     - 5.6
     - 5.2
     - 3.8
   * - 4 fins a cell, 512 fins, 0.1 pF
     - 0.84
     - -0.55
     - -0.31
   * - 4 fins a cell, 1024 fins, 0.1 pF (fix)
     - -0.19
     - -0.28
     - -0.16

Scaled transmission gates alone hand the charge to ``vbn_dac``, which then rose by about 19 mV. A
10 pF capacitor on the line kept it within 1.5 mV but held the charge until the loop removed
it, over more than 6 ns, since the integral of the error is the charge times the line's
resistance whatever the capacitor.

Fix
---

The transmission gates have 4 fins a cell in each device (128 for bit 5), and the ``vbn_dac``
diode has 1024 fins, four unit cells at the replica's density, fed by a 16384-fin source at the
mux loop's density. The line keeps 0.1 pF. ``Noff`` stays at 2 fins, and an off line of the post
DAC sits at 31 uV at tt. The diode adds 0.74 mA to the bias block at tt (2.62 against
1.88 mA), about 0.03 pJ/bit, and 1.0 mA at ss, 105 C, 0.665 V with passives at -15 %. The bias
bench's 50 uA kick moved the stiffer line by only 0.9 mV at ff, under the 1 mV that a ring ratio
needs, so that line now takes a 200 uA kick.

With the 2-fin clamp the 16384-fin source's leakage lifted the disabled line to 109 mV at ss,
and a 256-fin cell drew 8.2 uA (``bias_startup`` at ss, run folder ``/work/runs/gates/s1_ss``).
``Ndclamp`` therefore grew with the source to 32 fins, which brings the cell back to 475 nA, as
before the change.

.. list-table:: DAC loop, bias and bias_startup benches, schematic (before: run folders
   ``/work/runs/cells/f1_bias_*``, after: ``/work/runs/gates/b3_*`` and ``s2_*``)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``vbn_dac`` ring ratio, before
     - 0.018
     - 0.042
     - 0.019
   * - ``vbn_dac`` ring ratio, after (200 uA kick)
     - 0.016
     - 0.008
     - 0.024
   * - DAC loop phase margin (degrees), before
     - 75.7
     - 83.2
     - 70.3
   * - DAC loop phase margin (degrees), after
     - 88.0
     - 90.0
     - 86.5
   * - DAC loop gain (dB), after
     - 43.3
     - 34.2
     - 44.3
   * - main tail within 2 % of a supply ramp (ns), after
     - 59.2
     - 66.4
     - 42.1
   * - bias block supply (mA), after
     - 2.62
     - 2.20
     - 3.22

At ss, 105 C, 0.665 V with passives at -15 % and at ff, 0 C, 0.735 V with resistors at +15 %
and capacitors at -15 % (``b3_ssx`` and ``b3_ffx``) the DAC loop keeps 30.9 and 44.6 dB, 90.9
and 86.5 degrees, and the ``vbn_dac`` ring ratio is 0.006 and 0.023.

.. list-table:: Lead-in change over the first 4 UI of each pulse run (mV), model bench, schematic
   :header-rows: 1

   * - run (pre, main, post)
     - before, tt
     - after, tt
     - after, ff
   * - 0, 63, 0
     - 1.79
     - -0.74
     - -0.67
   * - 0, 42, 21
     - 2.39
     - 0.23
     - 0.23
   * - 15, 48, 0
     - 2.29
     - -0.43
     - -0.34
   * - 12, 30, 21 (check)
     - 0.47
     - 0.37
     - 0.31

The runs are ``/work/runs/gates/m0_tt`` (before, 324 CPU seconds), ``/work/runs/gates/m2_tt``
and ``/work/runs/gates/m2_ff`` (after, 363 and 516 CPU seconds), read from their pulse runs with
the bench's own lead-in check. These runs still had the driver pairs at 12 fins a unit. After
the fix the check pulse error reads 3.61 % at tt and 4.92 % at ff (at most 5); with the pairs
at 13 fins a unit it reads 5.13 % at ff (model bench, ``signoff sim`` on commit 4240274,
schematic), so ``check_pulse_error`` is on the pending list. The tap weight deviation reads 15.8 and 14.5 % (at most 5). That row
was already open before the cells became 256 fins. The DC levels per unit of the three taps
agree within 1 %, while main delivers 13 % less a unit at code 63 than at code 1, which points
at the main DAC's compression rather than the gate lines. That was not pursued here.
