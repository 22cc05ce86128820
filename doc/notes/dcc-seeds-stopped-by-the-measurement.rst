Duty-cycle seeds stopped by the measurement
===========================================

In ``make mismatch`` on commits 9a3e08d and 98f20e9, two of the 48 duty-cycle seed runs
stopped before giving any figure. Seed 9 at tt stopped at the trip points ("the ck_det mean
does not rise with the duty over the stepped run") and seed 13 at ss in the stepped-code run
("segment 0: the measured periods run past the next switch"). Both stops came from the
measurement, not from the circuit. With the measurement mended, the adjuster and detector of
both seeds correct the 42, 50 and 58 % inputs.

Trip curve at tt, seed 9
------------------------

The comparator's offset in each chop phase is placed on the clocked mean of the ``ck_det``
pair, which gives the trip point as a ``ck_det`` duty. The curve was made of the seven stepped
codes at a 50 % input together with the 42 and 58 % inputs at code 32, and the mean and the
duty had to rise together over all nine points. At seed 9 (runs below) the 58 % input gave 59.9315 % with
a mean of 137.072 mV and code 53 gave 59.9370 % with 136.887 mV. The duty is lower where the
mean is higher, so the run stopped.

The two sets of points do not lie on one curve. At equal ``ck_det`` duty the mean of a 42 or
58 % input sits -0.87 to +2.39 mV from that of the stepped run over the 46 seed runs of
``make mismatch`` on commit 98f20e9 that finished (+2.39 mV at ss seed 16), and +0.99 and
+0.26 mV at tt seed 9 in the runs below. That is up to 0.18 % of duty, and two points of
different sets that lie closer than that can come in either order. The stepped run of seed 9 rises at every code, and its
offsets of -0.03 and +0.03 mV lie between the means of codes 21 and 32 (-38.5 and 23.2 mV),
far from the two points that crossed.

The trip point is now read on the stepped run alone, as the section "Duty-cycle runs" of
``doc/dcc.rst`` describes it, and the mean and duty of the seven codes must still rise
strictly together. The other inputs must rise in both mean and duty with the input duty at
their own code (42, 50 and 58 % at code 32). That is the part of the old test that compares
points of one set. No trip point of the 46 finished seed runs moves, because none of their
other inputs lay between the two stepped codes around a trip point. Read on the stepped run
alone, their trip points are identical to the last bit.

Windows at ss, seed 13
----------------------

The code pins switch a quarter period before a rising edge of the bench clock, which is
83.75 ps after the edge before it. Each segment's periods were counted from the first rising
crossing of the pair after the switch time. The clock path delays a rising edge by 31 to 49 ps
at ff, 38 to 62 ps at tt and 49 to 84 ps at ss. At ss and code 0 the crossing launched ahead
of a switch therefore reaches ``ck_mux`` 4.8 to 11.4 ps before the switch (the 15 other
seeds), and the measured period ends that much ahead of the next switch. At seed 13 the delay
at code 0 is 83.7 ps. The crossing ahead of the first switch came 0.001 ps before it, the
measured period ended at 1393.77 ps, 0.02 ps after the next switch at 1393.75 ps, and the run
stopped. At that next switch the crossing came 0.02 ps after it, so the count of segment 1
would have started a period early. Note that the switch does not fall in the low phase of
``ck_mux``. It falls in the high phase at 383 of the 384 switches in the stepped runs of that
``make mismatch``.

The crossing on the switch was launched 84 ps before it and does not move with it. Two
probes of seed 13's stepped-run deck (ss, commit 98f20e9, schematic, 0.5 ps step, stopped at
1.7 ns), one as run and one with code 0 held through segment 1, place it within 1 fs of each
other. At the bench's 2 ps step the two differ by 20 fs, because the breakpoints of
the code pins change the time steps.

The periods are now counted on the bench clock. The k-th rising crossing of the ``ck_mux`` or
``ck_det`` pair is paired with the k-th rising crossing of ``ckp`` - ``ckn``. The first delay
must lie within a period, and no delay may differ from the one before by more than half a
period, which a lost or added crossing would cause. A segment starts at the crossing that the
first clock edge after its switch launched, and the last measured crossing must be launched
before the next switch (84 ps before it in this deck). Wherever the delay stays below
83.75 ps these are the windows of the old rule. Of the 188 pair waveforms in the stepped and
check runs of that ``make mismatch`` (``ck_mux`` and ``ck_det`` of every seed), 187 give the
same windows to the last bit. The one that differs is the ``ck_mux`` pair of ss seed 13.

Runs
----

.. list-table:: One seed a run. Before: benches/dcc.py outside signoff on commit 98f20e9,
   schematic. After: benches/dcc.py outside signoff on the working tree after commit 4d9c701,
   schematic
   :header-rows: 1

   * - run
     - before
     - after
     - CPU seconds, before / after
   * - tt, seed 9
     - stopped at the trip points
     - trip points 49.9693 and 49.9736 %, codes 48, 27 and 7, corrected ``ck_mux`` duty
       49.28 to 49.44 %
     - 17.7 / 33.3
   * - ss, seed 13
     - stopped in the stepped-code run
     - trip points 50.2404 and 50.0391 %, code 0 at 24.28 % and code 63 at 70.99 %, codes 46,
       33 and 19, corrected ``ck_mux`` duty 49.05 to 49.73 %
     - 13.1 / 31.8
   * - tt, seed 1
     - every printed figure as after
     - every printed figure as before
     - 41.6 / 38.6
   * - tt, seed 2
     - every printed figure as after
     - every printed figure as before
     - 35.8 / 36.4
   * - ss, seed 1
     - every printed figure as after
     - every printed figure as before
     - 38.9 / 29.9
   * - ss, seed 2
     - every printed figure as after
     - every printed figure as before
     - 35.5 / 42.9
   * - ss, nominal
     - every printed figure as after
     - every printed figure as before
     - 40.2 / 39.1
