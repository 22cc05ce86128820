CI over its 30 minutes
======================

The clean-clone CI run of commit 70d107a took 38 min 25 s of wall time on 8 cores against the
aim of 30 minutes: 75 s of unit tests, the spec check of the whole sign-off in 1640 s and its
faults check in 583 s, with about 200 CPU minutes of benches.

Cause
-----

Three things set the time, and only the first was known when the run was made.

The benches repeated work. The lane, model and supply benches each made the same block runs at
a corner (three whole-lane pulse runs and the duty-cycle runs, about 450 CPU seconds), nine
chains where three do.

signoff starts the benches in the order of the rows that read them, whatever the order of the
``[[bench]]`` entries. The locked limits close with the flow's rows, so with 8 jobs the flow
started after the eighteen corner runs of the lane, model, de-emphasis, predriver, duty-cycle
and supply benches, 22 minutes into one run and 13 minutes into another. It then ran alone
for its last minutes. The flow was also slow for its size, because its detailed router left
about 800 violations after its first pass and rerouted every tile that held one.

The faults check gives each of its four faults a run of its own with a quarter of the jobs
(``-j 2`` on 8). The fai's fault reran the whole twelve-case predriver deck at tt and ss and
then at ff, two rounds of about 300 s, and the flow's fault reran the flow.

Fix
---

- The lane and supply benches train on the committed blocks data of ``tests/cases/`` when it
  was made at their corner's exact setting on the same circuits. The model bench makes the
  block runs at every corner anyway and holds the committed data to them by its own rows
  (doc/lane.rst, doc/model.rst).
- The predriver bench is two decks, the six cases with their fai and the six bare, so the fai's
  fault reruns half the deck.
- The flow's detailed router converges in four shorter passes (doc/flow.rst, Run time), runs on
  eight threads, and its fault ends the router after its first pass.
- ``make signoff`` runs two jobs a core, which starts the flow within the first minutes and
  gives each fault three jobs, so a fault's three corners run at once.
- The strobe bench runs its two chop phases side by side, the stiff lane of the supply bench
  starts six words later, and the unit tests run on one worker a core beside the sign-off.

Result
------

The aim is still missed. The closing clean-clone CI run of commit e436846, with every fix
above, took 31 min 53 s of wall time (``.ci/run`` with an empty HOME on 8 cores): spec check
1564 s, faults check 344 s, and 220 CPU minutes in all, the unit tests beside the sign-off
included. The benches used 181 CPU minutes in the spec check (doc/cpu.rst), which 8 cores
give in 22.6 minutes, so the check ran 15 % over the bound that its CPU sets. The flow
started 7 minutes in, and the three lanes, which started first, ended it, since at two jobs a
core they shared their cores with the block runs of the model, duty-cycle and supply benches.

An earlier clean-clone CI run of commit ef788c5 had the first three fixes with the flow on
four threads, one and a half jobs a core and the unit tests ahead of the sign-off. It took
32 min 31 s: spec check 1484 s and faults check 405 s. There the flow started 13 minutes into
the spec check and ran alone for its last 3 minutes, and the flow of its fault ran alone for
the last 3 minutes of the faults check.

What is left is CPU, not order. Below 30 minutes with some margin the spec check needs about
25 CPU minutes less. The largest items are the supply bench (35 CPU minutes for its six lanes),
the duty-cycle bench (33, five circuits at three corners), the model bench (27), the lanes (25)
and the flow (24).

Second round
------------

Three more causes were found by timing single runs outside the sign-off, each at one corner,
on the otherwise idle machine.

The whole-lane decks ran on ngspice's default solver, Sparse 1.3 (the lane's log says so).
The same pulse run of the model bench at tt, cut to its first 1.5 ns and run twice side by
side, took 64.2 CPU seconds on Sparse 1.3 and 46.0 on KLU (``.options klu``), with 3118 and
3003 Newton iterations; the pad, tail, clock and supply waveforms of the two runs differ by
at most 23 uV and 10 nA. The lane bench at tt on KLU printed the same figures as the CI run
of commit e436846 to every printed digit but model_agreement (0.900211 against 0.900223 %),
in 435 CPU seconds of ngspice against 507; the supply bench at ff printed an eye loss of
0.19953 % against 0.19956 % in 545 CPU seconds against 775 (the CI figures were taken on a
loaded machine, so part of each gain is the load). The predriver deck at tt took 174 CPU
seconds on Sparse 1.3 and 172 on KLU, run side by side, to the same figures, and the
duty-cycle bench at tt 644 CPU seconds against 651 in CI: their matrices are small, and they
keep the default. The lane, supply and model benches' whole-lane decks take KLU.

OpenROAD's OpenMP threads spin while they wait. The flow, run alone on two threads, spent
8.8 and 26.6 CPU seconds in its two global placements; in the CI run, on eight threads
beside the other jobs, it spent 108 and 181. The flow bench now runs the flow with
``OMP_WAIT_POLICY=PASSIVE``. Its detailed router is real work: alone on two threads it took
1043 CPU seconds, against 888 on eight threads in CI. A placement density of 0.45, that
density with a core utilisation of 30 %, and placement without timing drive each left 473
to 549 violations after the router's first pass, as the committed settings leave 520, and
took 1368 to 1650 CPU seconds for the whole flow against 1384, so the settings stay.

numpy's BLAS starts a thread a core in every test worker. ``make test`` took 229 CPU
seconds with it and 162 with ``OPENBLAS_NUM_THREADS=1``, which the Makefile now exports.

The clean-clone CI run of commit 9872f5b, with these fixes and nothing else running, took
29 min 6 s of wall time (``.ci/run`` with an empty HOME on 8 cores, exit 0, SIGNOFF OPEN with the
one listed miss): spec check 1379 s against 1564, faults check 364 s against 344. The flow
started 6 minutes into the spec check and its fault again ended the faults check. The model
bench held the committed blocks data, made on Sparse 1.3, to its own KLU runs within 0.0001 %
of the pulse peak at tt and ss and 0.022 % at ff (blocks_committed_pulses, at most 0.5 %),
with the same codes. ``doc/cpu.rst`` still holds the CPU of the run of commit e436846, since
its deck benches are timed again on an idle machine, which was not free after this run. The
aim is met with 54 s to spare, so the next bench that adds CPU must
bring its own saving or move the run over it again.

Third round
-----------

The bias, mismatch and tap-weight changes add the mismatch bench (about 3 CPU minutes a
corner), the bias bench (77 CPU seconds at tt), the DC tap levels of the model bench (about
55 CPU seconds a corner) and wider mux and predriver devices, which slow every deck that holds
them (the duty-cycle bench's clock decks hold three muxes and the bias). In CI the command
benches took 191 CPU minutes against 134 in the run of commit 9872f5b, so with the deck
benches and the unit tests a whole run needs about 27 minutes of 8 cores before its faults
check, and the aim is out of reach of scheduling alone.

Two priority schemes were measured in clean-clone CI runs on the same circuits:

- Every simulation of a command bench at niceness 10, so that the flow, the deck benches and
  the unit tests take the CPU first (commit c116905): 36 min 39 s, spec check 1823 s, faults
  check 372 s. The flow started 2.5 minutes in and took 10.7 minutes, but the whole-lane
  transients, about 300 to 450 CPU seconds each on one thread, shared the cores with some
  twenty shorter simulations and the last lane ran alone at the end.
- The whole-lane transients of the lane and supply benches at niceness 0 with the flow and
  every other simulation at 10 (commit 70eeda7): the duty-cycle bench at tt, starved behind
  them, did not finish within its 30 minutes, and the spec check ended in an error after
  1923 s.

Both were taken out, so every simulation runs at the niceness that the sign-off gives it, as
in the run of commit 9872f5b. The closing clean-clone CI run of commit ec146e6 took 39 min 51 s
(spec check 1959 s, faults check 428 s): the flow started 9.4 minutes into the spec check and
ended it, and its fault ended the faults check. ``ci_wall_time`` is on the pending list again.

Fourth round
------------

The project's CI run of commit 420676d, the closing commit after ec146e6 with documents and a
run-folder fix of the duty-cycle bench, failed after 2503 s with the spec check failed and the
faults check passed. The part of its output that was kept does not name the failing item. In
the clean-clone run of commit ec146e6 two benches had ended close to their time-outs: the
duty-cycle bench at tt 29.6 minutes after its start against 30, and the predriver deck 18 of
20, so a run a few per cent slower (2503 s against 2391) times out there.

The duty-cycle bench was slow for three reasons, each read off that run's folders:

- Five circuits (nominal and four seeds) ran three at a time, so the bench took two rounds.
- The check of seed 3 at tt solved the nominal operating point at its own first code. That
  point failed without the 1 Tohm shunt, and ngspice's gmin and source stepping held the seed
  for ten minutes before the retry with the shunt converged.
- The clock runs held the ``tap_retimer`` and the ``divider`` (326 transistors) as loads of
  ``ck_ret`` and ``ck_div``, on which the bench reads no duty. They took two thirds of the CPU
  of a clock run.

Mends, each measured on the schematic on its own bench at one corner outside signoff:

- One worker a seed: the bench lasts as long as its slowest seed (151 s of wall time at tt).
- Every clock run has the 1 Tohm shunt (same duty to 0.0005 % at tt), and a seed's check starts
  from the nominal operating point of its stepped run. Seed 3's check at tt then converged at
  once; seed 2's check at ss still failed from it and started from that point with none solved,
  as the bench's last fallback does, 0.002 % of duty from the run of commit ec146e6. KLU took
  23 % less CPU on the stepped run, but its operating point failed at the same checks, so the
  clock runs stay on Sparse 1.3.
- Gate loads of the same charge stand for the retimer's and the divider's clock pins
  (Duty-cycle correction document, Stepped-code run): every duty of the stepped run within
  0.0013, 0.0019 and 0.0012 % of the run with the cells at tt, ss and ff, in 43, 29 and 32 %
  of its CPU. The bench at tt gave the same codes at every seed and input and took 300 CPU
  seconds against 705. The model bench's duty runs use the same decks, so the committed blocks
  data were made again; only their adjuster and detector parts moved, by at most 0.002 % of
  duty.
- The DC tap levels alter the code and data sources in place of an ``alterparam`` and a reset
  before each point: the main tap's law at tt took 28 CPU seconds against 38, to the same
  levels.
- The predriver decks' time-out went to 30 minutes and the flow's to 40, each about 1.7 times
  the wall time it took in that run.
- ``make signoff`` runs four jobs more than two a core, 20 on eight cores, so that the flow,
  the twentieth job, starts with the first instead of 9.4 minutes in.

The clean-clone CI run of commit 4033410 (``.ci/run`` with an empty HOME on 8 cores, nothing
else running) was green in 36 min 25 s: SIGNOFF OPEN with the four listed failures, spec check
1748 s against 1959, faults check 432 s against 428, 902 unit tests. The command benches took
173 CPU minutes against 204, the duty-cycle bench 1014 CPU seconds at its three corners
against 2976 and at most 6.5 minutes of wall time a corner. The flow started with the first jobs
and ended 28 minutes in; the lane at ff, one ngspice process that shared the cores with some
forty others from the start, ended the spec check a minute later. Every figure of the results table
equals that of the run of commit ec146e6 but the lowest corrected duty at ss, 48.96 % against
48.95.

What is left is CPU again. The benches of the spec check add to 212 CPU minutes (CPU of the
benches, generated from this run, its deck benches timed again side by side four at a time),
26.5 minutes of eight cores at best, and the faults check, which starts after it, takes 7
minutes, most of it the flow's fault. Below 30 minutes the spec check needs about 50 CPU
minutes less. The largest items are the supply bench (37 CPU minutes for its six lanes), the model
bench (32), the lanes (27) and the flow (25); each is a whole-lane transient or the routed
logic that a row reads.

The closing clean-clone CI run of commit 3243861, which changes only where the duty-cycle bench
names its nominal operating point file and two comments, was green in 31 min 36 s on the same
machine: spec check 1506 s, faults check 384 s, the same four listed failures and every figure
of the results table the same. Its command benches took 149 CPU minutes against 173 for the
same work, so the two runs differ by the load and speed of the machine, not by the benches;
a run of these benches takes 31 to 37 minutes here. ``ci_wall_time`` stays on the pending list
with both figures.

After the two-unit replicas
---------------------------

The clean-clone CI run of commit e1903f9 (two-unit mux and predriver replicas, the main tail
capacitor, the mismatch bench with its bias devices chained through the lines) was green in
35 min 40 s: spec check 1785 s, faults check 351 s. The mismatch bench took 162, 156 and
189 CPU seconds at tt, ss and ff (152 to 167 in the run of commit 581652d) against 186 at ss
in the run of commit 3243861, before the chaining. The model bench at ff took 822 CPU
seconds against 607 at tt, since two of its three pulse runs fall back from KLU to Sparse 1.3
(design note "Lane operating point under KLU"). No other change was made for the run time,
and ``ci_wall_time`` stays on the pending list.

The two-core run
----------------

The timed two-core run of commit 98f20e9 (``make two-core``, ``signoff run -j 2`` pinned to
two of the eight cores, the other six left to short bench runs) ended SIGNOFF OPEN with the two
listed failures in 71 min 21 s: spec check 3675 s, faults check 606 s, 139 CPU minutes for the
whole run. Its benches add up to 119 CPU minutes (``doc/cpu.rst``, generated from it), against
207 in the clean-clone CI run of commit e1903f9 on the same benches but the mismatch bench.
Every bench took about half the CPU seconds there that it took in CI, where some forty
simulations share the eight cores, so the CPU figures of a CI run measure the load as much as
the benches. The cause (shared caches and memory bandwidth, or the host under the eight
virtual cores, which report one thread each) was not measured.
The mismatch bench, now with its slice devices chained through the driver gates, took 41 to
48 CPU seconds a corner there.

The closing clean-clone CI run of commit 9cde4a6, with nothing else on the machine, was green
in 19 min 8 s: spec check 918 s, faults check 228 s. Its benches ran at about the CPU seconds
of the two-core run (the lane 290 to 344 CPU seconds a corner against 522 to 603 in the run of
commit e1903f9, the mismatch bench 43 to 56), although the benches differ from those of commit
e1903f9 only by the mismatch bench's slices deck, which saved about 5 CPU minutes. The
30-minute aim is met in this run, but the earlier runs on the same kind of machine show that it
is not met with margin, so ``ci_wall_time`` stays on the pending list.
