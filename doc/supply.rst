Supply bench
============

The lane draws its current from the board through the package path (0.5 nH and 0.2 ohm) into
the lane node ``vdd``, where the on-die decap holds it (200 pF, 50 pF undamped and 150 pF
behind 1.5 ohm). The supply bench (``benches/supply.py``) measures what that path costs the
far-end eye. It runs the lane of the lane bench twice with the same codes and the same bits,
once from a stiff supply (the board source straight onto ``vdd`` through 1 mohm) and once
through the package path, and compares the two eyes.

Bench
-----

Each corner runs the chain of the lane bench first (``model_bench.train``: the model on the
committed blocks data of the corner, or on its own block runs at a setting that has none, and
the RTL's loops closed on the model). The two lanes then run with the tap
codes at the logic's DAC ports, the duty-cycle code that the loop loaded and the routed
``d8`` launch of the lane page (section "Routed d8 delays"). The decks are written by the lane
bench's own functions, and the two ngspice runs are started side by side, one process and
folder each (``stiff`` and ``package``).

The logic sends 34 words (272 bits) of its PRBS7 stream. The bench sends the first 25 of
them, 200 bits, and compares bits 65 to 191, one PRBS7 period, with the standard sequence. The
last word follows the compared bits, so that every compared bit has PRBS7 neighbours on every
tap.
The 65 lead-in bits (4.1 ns) cover about five decay times of the package resonance (575 MHz
at Q 1.36 at tt, decay time 0.75 ns), so the droop that follows the start of the clock and
the data has settled before the compared bits. The stiff supply has no resonance to wait
for, so its lane starts at the seventh word (bit 48) and compares the same bits 65 to 191
after 17 lead-in bits, one more than the lane bench. That takes 48 of its 200 bits off the
stiff run.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``eye_loss_pct``
     - stiff eye height less packaged eye height, over the stiff one, in %
   * - ``stiff_eye_height_mv``, ``package_eye_height_mv``
     - inner eye height at the far end over the compared bits
   * - ``stiff_eye_width_ui``, ``package_eye_width_ui``
     - eye width at zero differential
   * - ``stiff_errors``, ``package_errors`` and the ``_bits`` pair
     - bit errors and bits compared
   * - ``ripple_mvpp``, ``ripple_stiff_mvpp``
     - peak-to-peak of ``v(vdd)`` over the compared bits, packaged and stiff
   * - ``cpu_s``
     - CPU seconds of the two ngspice runs, with each run's own, its Newton iterations and
       its time points under the run's prefix, and the chain's as ``chain_cpu_s``

The ripple window is the one of the energy figures, from the first compared bit at the far
end (after the lane's latency) to the last. The row ``supply_eye_loss`` holds
``eye_loss_pct`` to at most 20 % at every corner. A negative loss means that the packaged
eye came out larger.

The bench fails, and prints no figures, where the lane bench would, when a run of the two
fails, when the logic sent fewer than 25 words, and when the stiff eye is closed, since no
loss can be taken against it.

Results
-------

The figures come from the supply bench in the whole sign-off run that ``.ci/run`` made in a
clean clone of commit f9414b3, on six of the machine's cores shared with other runs, with 1x
wire loads (schematic). The bench then sent 25 words, 200 bits, in each lane. In the closing
clean-clone CI run of commit e436846, with the stiff lane starting at the seventh word and the
routed delays of the changed flow, the eye loss was 0.12, 0.13 and 0.20 % at tt, ss and ff, the
stiff and packaged eyes 145.4 and 145.3, 120.6 and 120.4, and 163.3 and 163.0 mVppd, and the
packaged ripple 1.07, 1.06 and 1.32 mVpp (schematic, doc/results.rst).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - trained codes (pre, main, post), duty-cycle code
     - 2, 42, 19, 32
     - 0, 44, 19, 32
     - 0, 44, 19, 32
   * - ``d8`` launch after ``clk2`` (ps)
     - 186.4
     - 276.6
     - 111.2
   * - eye height, stiff / packaged (mV)
     - 145.71 / 145.23
     - 120.68 / 120.32
     - 163.14 / 163.03
   * - eye width, stiff / packaged (UI)
     - 0.905 / 0.905
     - 0.905 / 0.905
     - 0.917 / 0.919
   * - errors in 127 bits, stiff / packaged
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - ``eye_loss_pct``
     - 0.33
     - 0.30
     - 0.07
   * - ripple at ``vdd``, packaged / stiff (mVpp)
     - 1.07 / 0.003
     - 1.06 / 0.002
     - 1.31 / 0.003
   * - time points, stiff / packaged
     - 8086 / 8053
     - 8071 / 8071
     - 8692 / 8603
   * - CPU seconds, two decks / chain
     - 690 / 391
     - 641 / 353
     - 747 / 397

Earlier runs of the bench outside signoff had found the stiff lane at ff
stopping with "Timestep too small" just after a ``clk2`` rising edge. The bridge of the routed
launch now senses ``clk2`` through a 0.5 ps RC (design note "Lane stopped at a clk2 edge behind
the XSPICE delay"), and every run above went to its end.

Ripple
------

At tt the packaged ``vdd`` sits 2.8 mV below the board (the lane's mean current through
0.2 ohm). It moved by 1.6 mVpp over the compared bits at tt and ss in the first runs, with
24 words sent and the routed delays of an earlier flow run, and by 1.07 and 1.06 mVpp in the run
above. Most of that ripple lies between 0.5
and 0.9 GHz, around the package resonance, and follows the pattern of the data. The largest
excursion of the run comes at the start, when the clock starts, where ``vdd`` falls 4.9 mV
below the board. The architecture's budget for the supply ripple is 20 mV peak, so the
packaged lane keeps more than a factor of 4 in hand even at its start. The lane's current is
mostly the constant tails of the CML stages and the driver, and the switching current of the
CMOS part is small against the 200 pF of decap.

Decap and its area
------------------

The decap of the IP is ideal, so its area is estimated from the kit's decap cell. The
standard cell ``DECAPx10_ASAP7_75t_L`` of the ASAP7 library (30 fins of ``nmos_lvt`` and 30 of
``pmos_lvt``, l = 20 nm, each gate held on by the other device) is 1.188 um by 0.27 um. An ac
run of that cell from the kit's netlist at each corner's vdd and temperature gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - capacitance of one cell
     - 4.02 fF
     - 3.33 fF
     - 5.00 fF
   * - capacitance a fin
     - 0.067 fF
     - 0.056 fF
     - 0.083 fF
   * - capacitance a um2
     - 12.5 fF
     - 10.4 fF
     - 15.6 fF
   * - cells for 200 pF
     - 49,800
     - 60,000
     - 40,000
   * - area of 200 pF
     - 0.016 mm2
     - 0.019 mm2
     - 0.013 mm2

The leakage of one cell is 32 pA at tt, so 200 pF leaks about 1.6 uA. The series resistance of
the cells is not counted here, and the 1.5 ohm damping resistor is a separate element. Note
that a FinFET decap loses 17 % of its capacitance at ss, while the ideal decap of the IP
gains 15 % there through ``cap_scale``. The 230 pF that the simulation gives the decap at ss
would take 69,000 of these cells (0.022 mm2). The eye loss and the ripple leave the decap as
it is.
