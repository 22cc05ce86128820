Duty-cycle detector and runs
============================

``dcc_det`` tells the duty-cycle loop whether the 8 GHz clock at ``ck_det`` is high for more
or less than half its period. A chopper passes the ``ck_det`` pair straight or swapped, each
side is averaged by two RC poles, and a StrongARM comparator decides between the two averages
when ``strobe`` rises. A set-reset latch holds the decision on ``dcc_out`` until the next
strobe. The detector sits on ``ck_det`` and ``ck_detb`` of ``clk_buffer``, whose 1-fin
branch drivers feed nothing else.

Ports and conventions
---------------------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``ck``, ``ckb``
     - in
     - ``ck_det`` pair, rail to rail
   * - ``chop``
     - in
     - low: side a averages ``ck``; high: side a averages ``ckb``
   * - ``strobe``
     - in
     - the comparator decides on the rising edge and resets while low
   * - ``dcc_out``
     - out
     - decision, held between strobes
   * - ``vdd``, ``vss``
     - supply
     -

With ``chop`` low, ``dcc_out`` is 1 when the duty at ``ck_det`` is above the detector's trip
point. With ``chop`` high the averages are swapped, so ``dcc_out`` is 1 when the duty is
below it. The logic uses ``dcc_out XOR chop``, which reads "duty high" in either phase. A
comparator offset of x % of duty puts the two trip points at 50 - x and 50 + x, and the loop
loads the rounded mean of the two trip codes, which cancels it. Where the trip codes lie more
than 10 codes apart, a fixed bend term moves the mean towards the duty midpoint (Logic,
Duty-cycle loop). In the lane ``chop`` and ``strobe`` come from the logic (``dcc_chop``,
``dcc_strobe``) and ``dcc_out`` goes back to it. The lane bench ties both inputs low through
200 ohm.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - part
     - size
     - reason
   * - chopper
     - four 1-fin pass gates (N and P)
     - about 10 kohm, small beside R1, and the load that ``clk_buffer`` was sized for
   * - first pole
     - 250 kohm, 10 fF (2.5 ns)
     - R1 is 25 times the driver and pass gate, so their strength barely moves the average
   * - second pole
     - 125 kohm, 20 fF (2.5 ns)
     - C2 is twice the input pair's gate and takes the strobe kick
   * - input pair
     - 128 fins each
     - 3.1 mV offset sigma from the pair, 0.22 % of duty
   * - latch NMOS, PMOS
     - 16 and 8 fins
     - their offset is divided by the pair's gain
   * - tail
     - 16 fins
     - decisions within 280 ps down to 20 uV at every corner
   * - reset PMOS
     - 4 fins
     - clear ``op``, ``on``, ``dp`` and ``dn`` well inside the strobe's low time
   * - output latch
     - 1-fin NAND pair, one 2-fin pull-up
     - the wider pull-up starts the latch with ``dcc_out`` high at power-up (design note
       "Detector latch balanced at power-up")

The poles are 2.5 ns rather than 2 ns because res_scale and cap_scale shorten both at ff,
where 2 ns left 139 uVpp of 8 GHz ripple at each comparator input (design note "Detector
ripple above 0.1 mV at ff"). Loaded by each other and by the comparator's gates, the slower
pole is about 11 ns at tt. After a step at the pins the difference of the averages is within
1 % of its final value in 50 ns and within 0.1 % in 75 ns (static-input step at tt,
schematic), and about a third slower at ss, where both passives are 15 % high. The logic's
settle time after reset is 12 cfg_clk cycles, 120 ns, which covers the 0.1 % point at ss with
margin. One percent of
duty is about 14 mV between the averages at 0.7 V.

The strobe kicks the averages by about 75 mV in common mode while it is high, because the
input pair then conducts from a tail near ground. The differential part of the kick is
proportional to the input difference and its decision-dependent part stays below 3 uV, so
it moves no trip point. The detector draws about 1 uA at a 100 MHz strobe and 4.6 uA at
500 MHz, against a budget of 0.1 mA.

The comparator's input-referred offset, from the static search below with 25 mV/sqrt(nfin)
on every device (tt, schematic, six seeds): 1.90, -5.71, 0.99, -5.09, -1.87 and 0.65 mV, a
sigma of about 3.4 mV or 0.24 % of duty. The nominal detector has 0.03 mV.

Trip point against the strobe phase
-----------------------------------

The strobe is locked to clk8, so whatever ripple is left at the comparator inputs at the
strobe's phase stays as a fixed error. The ``dcc_strobe`` bench (``benches/dcc_det_strobe.py``)
checks it at ff, where the ripple is largest. Each chop phase has its own detector behind two
inverters, the second the size of the ``ck_det`` driver, fed from a 50 ohm source with 20 ps
edges. The averages start at the trip voltage from the static search and settle for 27 ns,
then the detector is strobed eight times, 2 ns apart, each an eighth of a clk8 period later
in the cycle. The duty at the pins is first bracketed within 0.1 % of the static guess and
then bisected four times, and the row takes the largest spread that the eight brackets allow.
The cases of the two chop phases run as two decks side by side, each in a folder of its own,
which halves the bench's wall time. Every case has its own sources, so the split changes
nothing in a case but the time steps that its deck shares.

.. list-table::
   :header-rows: 1

   * - figure (dcc_strobe bench, ff, schematic)
     - chop low
     - chop high
   * - trip point, eight phases
     - 50.044 to 50.068 %
     - 50.038 to 50.063 %
   * - spread over eight phases, upper bound
     - 0.049 %
     - 0.049 %
   * - clocked trip less the static search placed on the clocked mean
     - -0.010 %
     - -0.0003 %

The trip points are the middles of brackets 0.0245 % wide, so the spread that they show is
no finer than that. The run that made these figures took 450 CPU seconds with its static
search, and the same bench took 309 in the CI run of commit 99ca315 (CPU of the benches),
with the same spread of 0.049 %. The row
``dcc_strobe_trip_spread`` holds the spread below 0.1 % at ff. The ripple itself,
behind the same driver with the strobe idle and a 52 % input, is 47 uVpp a side at tt and
92 uVpp at ff.

Duty-cycle runs
---------------

``benches/dcc_runs.py`` holds the runs that the dcc bench and the blocks data use. Each run
works in its own folder, from the header and netlist that signoff hands over or, outside it,
from the corner table of ``benches/spice.py``.

Stepped-code run
   ``clk_rx`` and ``clk_buffer`` drive three ``mux2_cml`` and ``dcc_det``, the loads whose
   clocks the bench reads, and gate loads on the ``ck_ret`` and ``ck_div`` pairs, with a 50
   ohm, 20 ps bench clock. A gate load is an n-type FinFET gate over a channel at ground and a
   p-type one over a channel at the supply, 21 fins each on a ``tap_retimer`` pin and 6 on a
   ``divider`` pin, so that it draws the charge of the cell's pin over a clock period at each
   corner (table below). The two cells' 326 transistors took two thirds of the run's CPU,
   and no duty that the bench reads is taken on their clocks. The clock benches keep the
   cells themselves. One transient steps through codes 0, 11, 21, 32, 42, 53 and 63 at a 50 %
   input, then holds code 32 at 42 % and 58 %. Each code is switched a quarter period before an
   input rising edge, and its periods are counted from the crossing that the first input edge
   after the switch launches, so a clock-path delay near a quarter period at ss cannot put a
   crossing on the switch. Two periods are dropped and one is measured.
   The duty of the ``ck_mux`` and ``ck_det`` pairs is taken at their crossings, and the mean
   and common mode of the ``ck_det`` pair are kept for the trip points. The detector's
   averages start at vdd/2, where the running loop keeps them. The run uses a 2 ps maximum
   step, which holds codes 0 and 63 within 0.02 % of a 0.5 ps run at tt. A 4 ps step was
   0.3 % off, partly from interpolating crossings between coarse points. Against a full
   nominal sweep, linear interpolation between the seven codes stays within 0.36 LSB of every
   code at tt and ff. Codes 8 apart leave 0.33 LSB and 6 apart 0.21 LSB, because most of it
   is the adjuster's own step-to-step spread, so the cheaper set is used.

.. list-table:: Gate loads against the cells, stepped run of the nominal circuit (schematic,
   runs of benches/dcc_runs.py outside signoff on the circuits of commit 4033410)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - charge per volt into a ``tap_retimer`` pin, cell / gate load
     - 1.94 / 1.97 fF
     - 1.73 / 1.72 fF
     - 2.26 / 2.36 fF
   * - charge per volt into a ``divider`` pin, cell / gate load
     - 0.56 / 0.56 fF
     - 0.49 / 0.49 fF
     - 0.65 / 0.68 fF
   * - largest difference of a ``ck_mux`` or ``ck_det`` duty over the nine segments
     - 0.0013 %
     - 0.0019 %
     - 0.0012 %
   * - CPU seconds of the run, cells / gate loads
     - 97 / 42
     - 119 / 35
     - 111 / 36

Trip points
   The comparator's offset in each chop phase comes from a static search: every detector
   pin sits at the clocked common mode plus or minus half a difference, through 1 kohm, and
   one strobe decides from a settled start. Both phases are bisected side by side to 20 uV.
   The offset is then placed on the clocked mean of the ``ck_det`` pair from the stepped run,
   which gives the ``ck_det`` duty where the decision changes. A clocked search would need
   about 40 ns of transient a step. The ``dcc_strobe`` bench compares the two methods at ff
   (table above).

Mismatch
   A seed gives every transistor of ``clk_rx``, ``clk_buffer`` and ``dcc_det`` a
   ``delvtrand`` drawn from a sigma of 25 mV/sqrt(nfin), written into a copy of the netlist.
   Each cell draws from its own ``numpy.random.default_rng((seed, k))``, so a detector gets
   the same shifts in its static search as in the clock runs. A small deck on this kit's
   BSIM-CMG showed that ``delvtrand=0.025`` moves the gate voltage at 1 uA by exactly 25 mV
   for ``nmos_lvt`` and ``pmos_lvt``, lowering the magnitude of the threshold in both.

Check run
   The same clock path runs the codes that the loop loaded, in rising code order, with four
   periods dropped after each switch, and gives the corrected duty of the ``ck_mux`` pair.

With some seeds the operating point of the whole clock path ended with NaN on every node,
which gmin and source stepping did not mend, and which seeds failed changed with any small
change of the deck. Every clock run therefore has 1 Tohm from every node to ground
(``rshunt``, under 1 pA), which moves no duty of the stepped run at tt by more than
0.0005 %. A seeded stepped run solves the nominal operating point of the same deck first
(code 0 at a 50 % input) and hands it to the seeded one as ``.nodeset``, and the seed's check
run starts from that same nominal point whatever its first code. A failed operating point is
tried again with a lower ``gmin``, and last the seeded transient starts from the nominal
operating point with none solved. On seed 1 at tt that start moved no duty by more than
0.003 %.

In the clean-clone CI run of commit ec146e6 the check of seed 3 at tt solved its own nominal
operating point at its first code; that point failed without the shunt, and its gmin and
source stepping held the seed for ten minutes of wall time, so the bench at tt took 29.6 of
its 30 minutes. From the stepped run's nominal point the same check converged at once
(tt, 50 CPU seconds). KLU took 23 % less CPU than Sparse 1.3 on the stepped run at tt (75
against 97 s, same duty to 0.0001 %), but its operating point failed at that check, from
either starting point, so the clock runs stay on Sparse.

dcc bench
---------

``benches/dcc.py`` runs the nominal circuit and seeds 1 to 4 at one corner, one worker a
seed, so that the bench lasts as long as its slowest seed. For each it makes the stepped-code run and the trip points, builds the duty plant of
the model (``model.dcc.DutyPlant``) at 42, 50 and 58 % inputs, lets the logic's loop find the
code in Icarus (``benches.logic_run.dcc_loop``), and checks that code on the transistors. It
prints each case (trip points, trip codes, loaded code, corrected duty and the model's duty at
that code) and the figures of the locked rows:

* ``duty_min_pct`` and ``duty_max_pct`` over every corrected case,
* ``input_low_pct`` and ``input_high_pct``, the inputs that every seed and the nominal
  circuit corrected, out from 50 %,
* ``seeds``, the seeds whose three inputs were all corrected.

A loop that ends in FAULT_DCC leaves its case out of the duty figures, its seed out of
``seeds`` and its input out of the range, so it always fails a row.

The figures below come from the dcc bench in the clean-clone CI run of commit 99ca315 on the
schematic (nominal and seeds 1 to 4, 42, 50 and 58 % inputs):

.. list-table::
   :header-rows: 1

   * - figure (dcc bench, schematic)
     - tt
     - ss
     - ff
   * - lowest corrected ``ck_mux`` duty
     - 49.28 %
     - 48.96 %
     - 49.32 %
   * - highest corrected ``ck_mux`` duty
     - 50.53 %
     - 50.44 %
     - 50.39 %
   * - inputs corrected by every seed
     - 42 to 58 %
     - 42 to 58 %
     - 42 to 58 %
   * - seeds with all three inputs corrected
     - 4
     - 4
     - 4
   * - lowest and highest trip code of any phase
     - 9.8, 55.3
     - 13.3, 51.1
     - 4.9, 60.8
   * - model against transistors at the loaded code, largest
     - 0.14 %
     - 0.15 %
     - 0.22 %
   * - comparator offset of seeds 1 to 4
     - 1.90, -5.48, 1.03, -4.72 mV
     - 1.40, -5.97, 0.46, -5.62 mV
     - 2.02, -5.63, 1.08, -4.66 mV
   * - CPU seconds, three workers
     - 603
     - 766
     - 621

Every trip code stayed inside 0 to 63. The tightest case is seed 4 with a 42 % input at ff,
whose chop-high trip code is 60.8, about 0.7 % of duty from the end of the range. When both
phases dither between the same pair of codes the loop loads the lower one, so the corrected
duty can sit up to one LSB below the trip point (design note "Duty-cycle result more than one
LSB from 50 %").
Seed 1 ends 0.2 to 1.0 % low at every input and corner, because its ``ck_det`` pair runs
about 0.4 % above its ``ck_mux`` pair at tt and the loop corrects the pair that the detector
sees.

The bench cost 10 to 13 CPU minutes a corner in the CI run of that commit, against a budget
of about 5. Each seed needs the stepped run (5.3 ns of the loaded clock path at a 2 ps step),
the check (3 ns) and one operating point, and with the cells as loads a nanosecond of that
path cost about 10 CPU seconds at tt. With the gate loads the bench at tt took 300 CPU seconds
against 705 with the cells (both outside signoff, one worker a seed, with the same codes at
every seed and input and the corrected duties within 0.0007 %).

Adjuster range with mismatch
----------------------------

With the seeds the first ``clk_rx`` could not reach 42 % and 58 % inputs, because its DAC
reference and tails were bare mirrors near threshold and its mirror amplifiers were small.
The design note "Adjuster range lost to mismatch" has the failing runs and the mend. After it:

.. list-table::
   :header-rows: 1

   * - ``ck_mux`` duty at a 50 % input (dcc bench, schematic)
     - tt
     - ss
     - ff
   * - code 0, nominal
     - 35.82 %
     - 29.92 %
     - 39.37 %
   * - code 63, nominal
     - 63.64 %
     - 69.28 %
     - 60.19 %
   * - code 0, seeds 1 to 4
     - 35.10 to 36.78 %
     - 28.32 to 31.78 %
     - 39.04 to 40.05 %
   * - code 63, seeds 1 to 4
     - 62.03 to 69.33 %
     - 66.60 to 79.34 %
     - 59.23 to 64.10 %

What was not run
----------------

* ``clk_sweep``, the full 64-code sweep of the Clock path document, was not rerun after the
  ``clk_rx`` mend. ``clk_tree``, ``clk_code`` and ``clk_input`` were, at every corner, and
  the Clock path document carries their figures.
* The full 64-code sweep behind the choice of stepped codes ran on the first ``clk_rx`` only,
  at tt and ff.
* ``dcc_strobe`` runs at ff alone, and with nominal devices.
* The dcc bench was not rerun after the bend term was added to the loop. The term cannot move
  the code of a loop whose trip codes lie within 10 codes of each other, and the offsets of
  seeds 1 to 4, at most 6 mV (0.43 % of duty), keep theirs within 3 codes at every corner.
* The loop has not been closed around the transistor detector. It runs on the model, and the
  settle time against the detector's 11 ns pole comes from the step response above.
* Four seeds a corner prove no yield. The crossed corners and the doubled wire loads were
  not run on these blocks.
