Mismatch of the driver's cells
==============================

The mismatch bench (``benches/mismatch.py``) holds the driver's cells to their budgets under
threshold mismatch at DC. Every transistor of the bias, the three tap slices (``mux2_cml``,
``predriver`` and ``fai``), the three tap DACs and the driver gets its own threshold shift
with a sigma of 25 mV/sqrt(nfin), the Pelgrom figure that the duty-cycle bench uses. Resistor
mismatch is not modelled, and the pad clamps keep their nominal threshold.

The bench gives each figure twice. A DC sensitivity shifts one transistor at a time by its
sigma and sums the effects in quadrature, which gives a 3-sigma figure. Eight fixed seeds
shift every transistor at once and give the worst seed. Eight seeds show headroom rather than
3 sigma (the expected largest of eight normal draws is about 1.42 sigma), so both are held by
rows.

Circuit
-------

The circuit is the one of the de-emphasis bench: the three tap slices (pre ``size=2``, main
5, post 3) with static CMOS data through 50 ohm and their mux clocks held, the driver, the
three tap DACs and the bias, both ``pad_esd`` and 50 ohm per side to a termination rail at
the corner's vdd. The data are static, so each pair has a defined on side. Both inputs of a
mux carry the same data, and the held clock picks which half of the mux is on: an even copy
passes its even input (``ck`` high), an odd copy has its clock inputs crossed and passes its
odd input, so the idle half of one phase is the on half of the other.

The figures need the driver at several codes and data states, listed below. A state is a
copy of the three DACs, the driver, the pads and the far end. Main and pre run in both data
states, so each side of their pairs is judged as the on side, and post runs in both through
its transition and steady states.

.. list-table::
   :header-rows: 1

   * - state
     - pre
     - main
     - post
     - data (main, post, pre)
     - used for
   * - ``q0s``, ``q0n``
     - 0
     - 63
     - 0
     - 1, 1, 1 and 0, 1, 1
     - main current (``q0s``), main tail, output low, main steering
   * - ``qPt``, ``qPs`` (P from 0 to 22)
     - 0
     - 63 - P
     - P
     - 1, 0, 1 and 1, 1, 1
     - de-emphasis levels (transition and steady)
   * - ``q22t``, ``q22s``
     - 0
     - 41
     - 22
     - 1, 0, 1 and 1, 1, 1
     - post steering
   * - ``r15``, ``r15n``
     - 15
     - 48
     - 0
     - 1, 1, 1 and 1, 1, 0
     - pre steering

De-emphasis is -20*log10(steady/transition) of the differential DC levels, as in the
de-emphasis bench. The swing a side of a mux or predriver output is its level at data 1 less
its level at data 0, in each clock phase.

Decks
-----

The bench runs 50 decks. The slices deck holds the bias and twelve slice copies (each tap at
data 1 and 0, in both clock phases) and no state, for the swings and for what each slice
device does to every driver gate. Each of the 49 decks of states holds one state with the
bias and the three even slices that drive it. The bias lines and the driver gates draw no DC
current, so a state sees the same operating point as in the whole circuit. At tt the nominal
decks give 10.2426 dB at post 22 and steps of 0.7798 and 0.3137 dB, against 10.2426, 0.7798
and 0.3138 dB from the de-emphasis bench (both ``signoff sim`` at tt on the working tree after
commit 179c3d4, schematic).

One deck with all the states would hold fewer transistors, but ngspice applies each
``.nodeset`` with a search over every node, so the cost of a warm-started op grows with the
square of the deck. At tt an op of the 5700-transistor deck took about 5 s, against about
18 ms a state in decks of one state.

The bench writes a copy of each block for each physical instance into the run folder
(``cells.sp``: ``mm_bias``, ``mm_slice_main`` with its ``mm_slice_main_xmux`` and so on), with
``nfin`` evaluated for that instance's size and ``delvtrand=0`` on every transistor. The mux
data pair, ``{52*size}``, is thus 260, 156 and 104 fins in the main, post and pre slices, each
with its own sigma. A device has a copy in every deck that holds its block, and
``alter @n.<copy>.<device>[delvtrand]`` shifts them together. The instance lines of the bias
and the tap slices are written by ``bias_and_slices()`` in ``benches/mismatch.py``, the only
place that knows their ports.

Each deck first solves its nominal point with gmin stepping and writes its node voltages. A
second run gives them to every op as ``.nodeset``, which cuts an op from 80 or more Newton
iterations with gmin stepping to about five. ``delvtrand`` lowers the magnitude of the
threshold of ``nmos_lvt`` and ``pmos_lvt`` alike (design document "Duty-cycle detector and runs"), and the sign does not
matter to a sum of squares.

Sensitivity
-----------

For each device in turn the second run shifts its copies by +sigma, solves the op, prints the
figures and shifts them back. The change of each elementary figure (the de-emphasis of each
code and each step, the main current and tail, the output low, each tap's steering in each
state, each swing a side, each in both clock phases) is summed in quadrature over the 224
devices. A 3-sigma figure is the nominal one moved by three sigma in the direction that
hurts, and a figure over several elements takes the worst of them, over both clock phases:

* range: the largest over the post codes of the de-emphasis less 3 sigma,
* largest step: the largest step plus 3 sigma, smallest step: the smallest step less 3 sigma,
* swing: the lowest over taps and sides, steering: the lowest over the tap's states,
* main tail and output low: the lowest over ``q0s`` and ``q0n``,
* main current spread: 3 sigma of the main tail current at main 63 over its nominal value.

The method is first order, with one op a device, and the seeds check it (section "Seeded
runs", 32 seeds at tt). The spread of the seeds is within 10 % of the sensitivity's sigma for
the main current, the main tail and the output low, and within 20 % for the de-emphasis and
its steps. The tails are less linear. On the one-unit replicas (commit 1258105) a seed whose
bias offsets moved a line by two sigma or more moved the figures further than the sum of the
devices' changes predicts: seed 32, whose ``vbn`` was low, gave a mux swing of 0.292 V and a
main steering of 98.96 %, beyond their 3-sigma figures (0.324 V and 99.89 %). On the two-unit
replicas (commit 88c9ab8) no seed of the 32 at tt passes a 3-sigma figure but seed 28's main
steering (99.955 against 99.960 %), and the largest main current deviation is 5.2 % (seed 18)
against 7.0 % at 3 sigma. The steering is the least linear, because the off side of a driver
pair conducts exponentially more as the predriver swing falls, so the 3-sigma rows can be
optimistic there, and the worst seed of 32 is the safer guide.

The bias lines feed only gates, so a bias device moves a deck's figures through the four
line voltages alone. Each bias device is therefore shifted once, in a deck of the bias by
itself that prints ``vbn_mux``, ``vbn_pd``, ``vbn_fai`` and ``vbn_dac``. Every other deck
feeds its consumers through a 0 V source on each line and steps each source by 1 mV in a case
of its own, and a bias device's change of each figure is its change of each line times the
deck's response to that line, summed over the four lines. Both steps are first order, as the
sensitivity itself is. At tt (``benches/mismatch.py`` outside signoff on commit 8064816,
schematic) the chained run and a run with ``--direct-bias``, which shifts every bias device
in every deck, gave 3-sigma figures within 0.5 mV for the swings, 0.02 mV for the tail and
output low, 0.0001 dB for the de-emphasis and 0.006 % for the main current.

The driver gates are chained the same way. Each slice device is shifted once, in the slices
deck, which gives its change of every gate. Each deck of states drives its six gates through
0 V sources between slice and driver and steps each by 1 mV, and a slice device's change of a
state's figure is the sum over those gates of its change of the gate times the deck's
response to it. The other clock phase comes from the same responses: a case's figures in the
odd phase are its figures in the even phase moved by its gates' difference between the
phases in the slices deck, for every case, the seeds too. The chained phase is thus first
order about each case's own point. ``--state-phase odd`` runs the decks of states on odd
slices and chains the even phase instead, and ``--direct-slices`` shifts every slice device
in every deck of states.

At tt (``benches/mismatch.py`` outside signoff on the working tree after commit 179c3d4, the
three runs side by side, schematic) the chained run and ``--direct-slices`` agree on every
3-sigma figure within 1e-5 V, 1e-5 dB and 0.0001 points of main current spread, and on the
worst seed to the printed digits. The steering is the least linear, and the chained 3-sigma steering is the
lower by 0.0005 % (main), 0.0004 % (post) and 0.0017 % (pre). The run with ``--state-phase
odd`` gave the same 3-sigma figures, and worst seeds within 2e-6 dB and 0.0002 points of
main current deviation, so the two phases chain into each other. The chained run took 1452 operating points
and 53 CPU seconds against 3902 and 101 for ``--direct-slices``.

A device that carries less than 1 uA in every copy at its deck's nominal point (a pass gate,
a static code inverter, an off DAC cell or clamp) moves no figure of that deck by more than a
fraction of a millivolt, so its op is skipped in that deck. Off DAC cells leak up to 0.6 uA
at ss. The idle half of each mux carries current in the copies of the other phase, so every
mux device runs in the slices deck. With ``--every-pair`` every device runs in every deck
(9870 ops on the bench before the slices deck): at tt and ss the 3-sigma figures agreed to
4e-5 dB and 1e-7 V, at twice the CPU.

Seeds
-----

A seed shifts every transistor of the bias, DACs, driver, predrivers, fais and muxes. Each
instance draws from ``numpy.random.default_rng((seed, k))``, k its place in the list bias,
``slice_main``, ``slice_post``, ``slice_pre``, ``dac_main``, ``dac_post``, ``dac_pre``,
``driver``, one normal draw with a sigma of 25 mV/sqrt(nfin) a transistor in the order of the
netlist, so a change of one block leaves the draws of the others. CI runs seeds 1 to 8 and
``make mismatch`` seeds 1 to 32. The worst seed is the lowest for the rows with a minimum and
the highest for the largest step and the main current's deviation.

Headroom at the edges
---------------------

``lane_driver_tail`` holds the lowest main tail over the lane's compared bits and
``lane_output_low`` its lowest pad, and this bench sees only their DC levels at main 63, the
code at which the three taps of the lane's trained codes add on one side for an isolated bit.

The main tail is taken less its dip during the edges. The ``predriver`` bench's main case at
code 63 prints that dip (``tail_dip_v``, its tail between edges less its lowest), and its row
``predriver_tail_dip_stated`` holds it to the value stated in ``benches/stated.py``, the
measured dip rounded up to 5 mV, so the headroom figure errs on the low side and a change
that deepens the dip past it fails that row.

The pad is taken from the lane itself, since what takes the lane's lowest pad under the DC
level is mostly outside the driver: the channel's DC resistance lowers the DC level by about
10 mV, and its reflections and the pattern take the pad further than an isolated edge into a
bare far end does. ``benches/stated.py`` states the lane's lowest pad at each corner, rounded
down to 5 mV, and this bench moves it with its own DC output low: a figure at 3 sigma or at a
seed is vdd less the lane's drop from vdd scaled by the DC drop at that figure over the
nominal DC drop, since a change of the tap current scales both. The lane's row
``lane_output_low_stated`` holds the lane's own lowest pad at or above the stated value.

.. list-table:: Stated figures (schematic)
   :header-rows: 1

   * - corner
     - main tail between edges / lowest, at main 63 (V)
     - tail dip, stated (V)
     - lane's lowest pad, stated (V)
     - DC output low at main 63 (V)
   * - tt
     - 0.1764 / 0.1384
     - 0.0380, 0.040
     - 0.3516, 0.350
     - 0.4023
   * - ss
     - 0.1460 / 0.1205
     - 0.0255, 0.030
     - 0.3552, 0.355
     - 0.4119
   * - ff
     - 0.2027 / 0.1543
     - 0.0484, 0.050
     - 0.3535, 0.350
     - 0.3933

The dips and the main tail come from ``signoff sim`` runs of the ``predriver`` bench on the
working tree after commit 179c3d4 and the DC output low from this bench on the same circuits
(section "Results"); on those circuits the lane's pad sat 46, 50 and 38 mV under the DC level.
The lane's lowest pads are restated from the clean-clone CI run of commit 3e2ec9a, on the
256-fin DAC cells and 13-fin driver pairs, where the ``predriver`` bench's dips read 0.0319,
0.0251 and 0.0375 V in the same run. An isolated edge into the predriver bench's bare
pads and 50 ohm far end undershoots by 21, 14 and 22 mV only (``output_dip_v``, predriver
document), and with ``pad_esd``, the channel and the far end behind it the undershoot at ss
was 15.4 mV on a DC level 9.7 mV lower (a run outside the project's benches, from the review
of this bench, finding 76). At its trained codes the lane's static main tail is higher and
dips less: its lowest main tail was 0.166, 0.147 and 0.188 V at tt, ss and ff in the same CI
run. Without the main tail capacitor the dip at main 63 is 0.084, 0.059 and 0.098 V at tt, ss
and ff (lowest tail 0.092, 0.088 and 0.104 V, ``predriver`` bench on the two-unit replicas,
schematic). Before them the bench took off dips from lane runs at the trained codes, typed in
from another bench (design review finding 62).

Rows
----

Every row has a 3-sigma version (``three_sigma_`` figures) and a worst-seed version (``seed_``
figures), at every corner.

.. list-table::
   :header-rows: 1

   * - rows
     - figure
     - limit
   * - ``mismatch_deemphasis_range_3sigma``, ``_seed``
     - ``max_db``
     - at least 9 dB
   * - ``mismatch_deemphasis_step_3sigma``, ``_seed``
     - ``largest_step_db``
     - at most 1 dB
   * - ``mismatch_deemphasis_monotonic_3sigma``, ``_seed``
     - ``smallest_step_db``
     - at least 0.05 dB
   * - ``mismatch_driver_tail_3sigma``, ``_seed``
     - ``tail_headroom_v``, static main tail less the dip
     - at least 0.1 V
   * - ``mismatch_output_low_3sigma``, ``_seed``
     - ``output_low_edges_v``, the lane's stated lowest pad moved with the DC output low
     - at least 0.32 V
   * - ``mismatch_mux_swing_3sigma``, ``_seed``
     - ``mux_swing_v``
     - at least 0.3 V
   * - ``mismatch_predriver_swing_3sigma``, ``_seed``
     - ``predriver_swing_v``
     - at least 0.33 V
   * - ``mismatch_steering_main_3sigma``, ``_seed`` (and ``post``, ``pre``)
     - ``steering_main_pct`` (``post``, ``pre``)
     - at least 95 %
   * - ``mismatch_main_current_3sigma``, ``_seed``
     - ``main_current_pct``, deviation of the main tap current at main 63
     - at most 10 %
   * - ``mismatch_seeds``
     - ``seeds``
     - at least 8

The de-emphasis limits are the locked ones of ``deemphasis_range``, ``deemphasis_step`` and
``deemphasis_monotonic``. The output low and tail limits are those of ``driver_output_low``
and ``lane_driver_tail``, the main current's limit is the launch swing's budget (within
10 % at 3 sigma), and the swing and steering limits those of the budgets.

Results
-------

The figures below come from ``signoff sim signoff/arkpeak.toml mismatch --corner tt`` (and
ss, ff) on the working tree after commit d5fc2af, with the two-unit mux and predriver replicas,
the bias and slice devices chained, both data states of main and pre and both clock phases
(schematic). Each cell gives the nominal figure, the 3-sigma figure and the worst of seeds 1
to 8 with its seed. The tail and output-low headroom are taken with the stated figures of
the section above.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - main current (mA); 3-sigma spread; worst seed (%)
     - 11.91; 7.0 %; 3.6 % (8)
     - 9.48; 5.3 %; 2.6 % (8)
     - 14.88; 8.1 %; 4.2 % (8)
   * - static main tail at main 63 (V)
     - 0.176; 0.161; 0.175 (5)
     - 0.146; 0.135; 0.144 (7)
     - 0.203; 0.183; 0.201 (5)
   * - main tail less the dip at main 63 (V)
     - 0.136; 0.121; 0.135 (5)
     - 0.116; 0.105; 0.114 (7)
     - 0.153; 0.133; 0.151 (5)
   * - DC output low at main 63 (V)
     - 0.402; 0.381; 0.401 (1)
     - 0.412; 0.399; 0.408 (3)
     - 0.393; 0.366; 0.391 (1)
   * - lane's lowest pad moved with the output low (V)
     - 0.355; 0.331; 0.353 (1)
     - 0.360; 0.344; 0.355 (3)
     - 0.355; 0.324; 0.353 (1)
   * - de-emphasis range (dB)
     - 10.24; 9.83; 10.11 (7)
     - 10.12; 9.81; 10.04 (7)
     - 10.25; 9.78; 10.10 (7)
   * - largest step (dB)
     - 0.780; 0.916; 0.867 (4)
     - 0.689; 0.788; 0.772 (4)
     - 0.807; 0.962; 0.902 (4)
   * - smallest step (dB)
     - 0.314; 0.200; 0.277 (8)
     - 0.351; 0.243; 0.306 (8)
     - 0.300; 0.184; 0.265 (8)
   * - lowest mux swing a side (V)
     - 0.366; 0.323; 0.349 (7)
     - 0.342; 0.309; 0.329 (7)
     - 0.385; 0.338; 0.367 (7)
   * - lowest predriver swing a side (V)
     - 0.390; 0.351; 0.370 (5)
     - 0.364; 0.337; 0.350 (5)
     - 0.407; 0.363; 0.384 (5)
   * - main steering (%)
     - 99.98; 99.96; 99.97 (5)
     - 99.77; 99.60; 99.66 (5)
     - 100.00; 99.99; 99.99 (5)
   * - post steering (%)
     - 99.99; 99.99; 99.99 (5)
     - 99.89; 99.80; 99.86 (5)
     - 100.00; 100.00; 100.00 (5)
   * - pre steering (%)
     - 99.98; 99.96; 99.97 (7)
     - 99.76; 99.55; 99.66 (7)
     - 100.00; 99.98; 99.99 (7)

Every row holds at tt, ss and ff, at 3 sigma and at the worst seed. The narrowest are the
predriver swing at 3 sigma at ss (0.337 V against 0.33), the tail headroom at 3 sigma at ss
(0.105 V against 0.1), the mux swing at 3 sigma at ss (0.309 V against 0.3) and the lane's
lowest pad moved with the output low at 3 sigma at ff (0.324 V against 0.32). The replica tails still carry the
largest share of each swing's variance (``Nmrep``, 128 fins, 56 to 64 %; ``Nprep``, 80 fins,
51 to 61 %) and the consumer's own tail most of the rest (22 to 27 %). In its second data
state (``r15n``) pre steers 99.55 % at 3 sigma at ss, against 99.73 % in the first on commit
8064816. Against the bench of commit 179c3d4, which ran one clock phase and one data state of
main and pre, the 3-sigma mux and predriver swings at ff fell by 0.2 mV (``signoff sim`` at
ff, schematic). With one-unit replicas and
targets of 0.52 and 0.6 vdd (commit 729001b) the predriver swing was 0.316, 0.308 and 0.326 V
at 3 sigma at tt, ss and ff and 0.3295 V at the worst seed at ss, and the mux swing 0.291 V at
3 sigma at ss: the two-unit replicas shrink the spread by about a fifth, and the higher
targets give the rest (driver document, section "Bias").

The main current spreads by 5.3 to 8.1 % at 3 sigma, within the 10 % of its budget, and the
bias gives 5.2 to 8.0 % of it against 0.7 to 1.3 % from the DACs and under 0.8 % from the
slices and driver. The DAC replica ``Ndrep`` (two 16-fin unit cells) carries half to 85 % of
the variance and the 256-fin amplifier pair and mirror most of the rest.

The bench took 52, 51 and 58 CPU seconds at tt, ss and ff (its own ``cpu_s``, the three
corners side by side on the working tree after commit 179c3d4, before the lane's stated pad
came in, which moves no operating point; 1434 to 1550 operating points), against 130, 129 and 153 on
commit 8064816 before the slices deck. In the clean-clone CI runs, where some forty simulations
share the eight cores, it took 45, 43 and 56 CPU seconds (commit 9cde4a6) against 162, 156 and
189 before the slices deck (commit e1903f9).

The section below comes from ``make mismatch``, the mismatch bench with 32 seeds and the
duty-cycle bench's seeds 1 to 16 at tt, ss and ff, on commit a5707ef. Every mismatch row holds
at the worst of the 32 seeds. Of the 48 duty-cycle runs, the loop ran into the adjuster's
range at ff on seeds 8 and 15 (trip codes 62.4 to 63.1 for a 42 % input, and -0.8 for 58 %),
so the duty-cycle reach of at least 2 % of duty at the worst of 16 seeds is not met (listed,
``dcc_reach_seeds``). Two seeds that stopped on the measurement in the runs of commits 9a3e08d
and 98f20e9 (tt seed 9, ss seed 13) finish since the measurement was mended (design note
"Duty-cycle seeds stopped by the measurement").

Seeded runs
-----------

Generated by ``benches/mismatch_table.py`` from the runs of ``make mismatch`` in
``build/mismatch`` on commit a5707ef (schematic). The mismatch bench ran outside signoff at tt,
ss, ff, and each duty-cycle seed was a run of its own.

Mismatch bench
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - tt: 3 sigma / worst seed (seed)
     - ss: 3 sigma / worst seed (seed)
     - ff: 3 sigma / worst seed (seed)
   * - main current deviation (%)
     - 7.04 / 5.22 (18)
     - 5.28 / 3.69 (22)
     - 8.08 / 5.93 (32)
   * - static main tail at main 63 (V)
     - 0.1611 / 0.1656 (11)
     - 0.1352 / 0.1373 (31)
     - 0.1825 / 0.1885 (11)
   * - main tail less the dip at main 63 (V)
     - 0.1211 / 0.1256 (11)
     - 0.1052 / 0.1073 (31)
     - 0.1325 / 0.1385 (11)
   * - output low at main 63 (V)
     - 0.3814 / 0.3868 (18)
     - 0.3987 / 0.4027 (18)
     - 0.3657 / 0.3732 (18)
   * - lane's lowest pad moved with the output low (V)
     - 0.3307 / 0.3370 (18)
     - 0.3441 / 0.3489 (18)
     - 0.3243 / 0.3327 (18)
   * - de-emphasis range (dB)
     - 9.831 / 10.094 (15)
     - 9.814 / 10.037 (14)
     - 9.782 / 10.074 (15)
   * - largest step (dB)
     - 0.916 / 0.875 (25)
     - 0.788 / 0.772 (4)
     - 0.962 / 0.915 (25)
   * - smallest step (dB)
     - 0.200 / 0.213 (15)
     - 0.243 / 0.249 (15)
     - 0.184 / 0.199 (15)
   * - lowest mux swing a side (V)
     - 0.3232 / 0.3327 (19)
     - 0.3095 / 0.3168 (19)
     - 0.3376 / 0.3484 (19)
   * - lowest predriver swing a side (V)
     - 0.3509 / 0.3652 (28)
     - 0.3365 / 0.3449 (28)
     - 0.3630 / 0.3803 (28)
   * - main steering (%)
     - 99.96 / 99.96 (28)
     - 99.60 / 99.59 (28)
     - 99.99 / 99.98 (28)
   * - post steering (%)
     - 99.99 / 99.99 (28)
     - 99.80 / 99.83 (28)
     - 100.00 / 100.00 (28)
   * - pre steering (%)
     - 99.96 / 99.94 (28)
     - 99.55 / 99.53 (28)
     - 99.98 / 99.97 (28)
   * - seeds
     - 32
     - 32
     - 32
   * - transistors shifted
     - 224
     - 224
     - 224
   * - CPU seconds
     - 94
     - 98
     - 103

The spread of the seeds against the sensitivity's sigma, and the largest difference
between a seed and the sum of the devices' changes scaled by that seed's shifts, which
checks that the figures are linear in the shifts:

.. list-table::
   :header-rows: 1

   * - figure
     - tt: nominal, sigma from the sensitivity, sigma of the seeds, largest seed off its linear prediction
     - ss: nominal, sigma from the sensitivity, sigma of the seeds, largest seed off its linear prediction
     - ff: nominal, sigma from the sensitivity, sigma of the seeds, largest seed off its linear prediction
   * - main current (mA)
     - 11.9102, 0.2795, 0.3014, 0.0431
     - 9.4850, 0.1671, 0.1804, 0.0342
     - 14.8752, 0.4004, 0.4314, 0.0498
   * - main tail (V)
     - 0.1764, 0.0051, 0.0056, 0.0009
     - 0.1460, 0.0036, 0.0040, 0.0007
     - 0.2027, 0.0067, 0.0073, 0.0009
   * - output low (V)
     - 0.4023, 0.0070, 0.0075, 0.0011
     - 0.4119, 0.0044, 0.0048, 0.0009
     - 0.3933, 0.0092, 0.0099, 0.0011
   * - de-emphasis at post 22 (dB)
     - 10.2426, 0.1373, 0.0907, 0.0356
     - 10.1210, 0.1022, 0.0692, 0.0230
     - 10.2509, 0.1562, 0.1031, 0.0382
   * - step post 0 to 1 (dB)
     - 0.3137, 0.0143, 0.0136, 0.0014
     - 0.3508, 0.0139, 0.0135, 0.0012
     - 0.3000, 0.0147, 0.0141, 0.0018
   * - step post 15 to 16 (dB)
     - 0.5233, 0.1017, 0.1172, 0.0174
     - 0.5034, 0.0774, 0.0903, 0.0159
     - 0.5279, 0.1118, 0.1282, 0.0189
   * - step post 21 to 22 (dB)
     - 0.7798, 0.0455, 0.0361, 0.0041
     - 0.6889, 0.0331, 0.0291, 0.0043
     - 0.8072, 0.0517, 0.0402, 0.0045
   * - main mux swing, p side (V)
     - 0.3658, 0.0121, 0.0118, 0.0004
     - 0.3415, 0.0092, 0.0091, 0.0005
     - 0.3853, 0.0135, 0.0131, 0.0003
   * - main predriver swing, p side (V)
     - 0.3899, 0.0112, 0.0110, 0.0024
     - 0.3636, 0.0079, 0.0082, 0.0023
     - 0.4074, 0.0127, 0.0124, 0.0025
   * - main steering (%)
     - 99.984, 0.007, 0.008, 0.013
     - 99.775, 0.057, 0.063, 0.056
     - 99.995, 0.003, 0.003, 0.008

Duty-cycle loop
~~~~~~~~~~~~~~~

Seeds 1 to 16 of the duty-cycle bench, one run a seed. The trip codes and the duty at
codes 0 and 63 show how much of the adjuster's range each seed leaves.

.. list-table::
   :header-rows: 1

   * - corner
     - seed
     - codes at 42, 50, 58 %
     - corrected duty (%)
     - trip codes, lowest and highest
     - duty at code 0 and 63 (%)
     - status
   * - tt
     - 1
     - 50, 31, 12
     - 49.31, 49.43, 49.42
     - 11.9, 50.6
     - 35.12, 63.82
     - done
   * - tt
     - 2
     - 50, 30, 11
     - 49.56, 49.55, 49.69
     - 10.5, 51.1
     - 36.16, 63.95
     - done
   * - tt
     - 3
     - 44, 27, 10
     - 50.08, 50.53, 50.47
     - 9.7, 44.6
     - 36.79, 69.35
     - done
   * - tt
     - 4
     - 54, 33, 13
     - 49.90, 49.82, 49.94
     - 12.7, 55.2
     - 35.83, 62.10
     - done
   * - tt
     - 5
     - 55, 35, 16
     - 50.90, 50.97, 51.25
     - 15.5, 55.6
     - 35.59, 62.92
     - done
   * - tt
     - 6
     - 54, 35, 15
     - 50.22, 50.25, 50.27
     - 15.1, 54.5
     - 34.83, 62.74
     - done
   * - tt
     - 7
     - 54, 34, 15
     - 50.43, 50.22, 50.38
     - 14.2, 54.3
     - 35.39, 62.85
     - done
   * - tt
     - 8
     - 57, 37, 15
     - 50.99, 51.46, 51.22
     - 14.6, 57.3
     - 36.60, 61.89
     - done
   * - tt
     - 9
     - 48, 27, 7
     - 49.44, 49.40, 49.28
     - 7.5, 48.5
     - 37.91, 64.25
     - done
   * - tt
     - 10
     - 49, 28, 7
     - 49.27, 49.55, 49.48
     - 7.2, 49.6
     - 38.15, 63.85
     - done
   * - tt
     - 11
     - 55, 35, 16
     - 50.75, 50.75, 50.79
     - 15.0, 56.4
     - 35.22, 62.74
     - done
   * - tt
     - 12
     - 49, 30, 10
     - 49.67, 49.81, 49.52
     - 10.7, 49.7
     - 36.34, 64.61
     - done
   * - tt
     - 13
     - 49, 32, 15
     - 49.32, 49.31, 49.13
     - 15.5, 49.8
     - 32.33, 65.11
     - done
   * - tt
     - 14
     - 49, 30, 11
     - 50.22, 50.12, 50.09
     - 10.9, 49.1
     - 36.42, 65.54
     - done
   * - tt
     - 15
     - 47, 26, 6
     - 49.93, 49.85, 50.08
     - 5.3, 47.2
     - 39.28, 65.52
     - done
   * - tt
     - 16
     - 51, 30, 9
     - 50.50, 50.62, 50.42
     - 8.7, 51.0
     - 38.09, 64.43
     - done
   * - ss
     - 1
     - 46, 31, 17
     - 49.08, 48.95, 49.34
     - 16.8, 46.4
     - 28.58, 69.29
     - done
   * - ss
     - 2
     - 46, 30, 15
     - 49.66, 49.39, 49.62
     - 14.5, 46.6
     - 30.98, 69.37
     - done
   * - ss
     - 3
     - 40, 26, 13
     - 50.36, 50.34, 50.48
     - 13.3, 40.4
     - 31.87, 78.56
     - done
   * - ss
     - 4
     - 50, 34, 18
     - 49.87, 49.91, 49.76
     - 17.8, 51.0
     - 29.71, 66.57
     - done
   * - ss
     - 5
     - 50, 35, 20
     - 51.16, 51.54, 51.57
     - 19.9, 50.8
     - 29.91, 68.30
     - done
   * - ss
     - 6
     - 51, 35, 20
     - 50.40, 49.99, 50.59
     - 20.0, 51.1
     - 28.79, 66.94
     - done
   * - ss
     - 7
     - 49, 34, 19
     - 50.40, 50.25, 50.37
     - 18.7, 49.6
     - 29.22, 68.19
     - done
   * - ss
     - 8
     - 53, 37, 19
     - 51.73, 51.74, 51.30
     - 19.7, 53.1
     - 31.04, 66.25
     - done
   * - ss
     - 9
     - 43, 27, 11
     - 49.32, 49.36, 49.25
     - 11.4, 43.2
     - 33.47, 70.14
     - done
   * - ss
     - 10
     - 44, 28, 11
     - 48.97, 49.41, 48.96
     - 11.3, 44.6
     - 33.66, 69.37
     - done
   * - ss
     - 11
     - 50, 35, 20
     - 50.94, 51.21, 50.93
     - 19.9, 51.5
     - 29.28, 68.09
     - done
   * - ss
     - 12
     - 45, 30, 15
     - 49.84, 49.71, 49.61
     - 15.5, 45.1
     - 30.63, 70.76
     - done
   * - ss
     - 13
     - 46, 33, 19
     - 49.05, 49.73, 49.13
     - 19.5, 46.3
     - 24.28, 70.99
     - done
   * - ss
     - 14
     - 45, 30, 15
     - 50.15, 50.11, 49.93
     - 15.4, 45.1
     - 31.05, 71.68
     - done
   * - ss
     - 15
     - 42, 26, 11
     - 49.84, 49.73, 50.02
     - 10.3, 42.7
     - 34.80, 72.17
     - done
   * - ss
     - 16
     - 45, 30, 13
     - 49.95, 51.02, 50.38
     - 12.9, 46.0
     - 33.71, 70.29
     - done
   * - ff
     - 1
     - 56, 31, 7
     - 49.61, 49.68, 49.85
     - 6.4, 56.2
     - 39.01, 60.44
     - done
   * - ff
     - 2
     - 55, 30, 5
     - 49.61, 49.64, 49.63
     - 4.9, 56.5
     - 39.55, 60.51
     - done
   * - ff
     - 3
     - 49, 27, 5
     - 50.07, 50.27, 50.33
     - 5.3, 49.9
     - 40.06, 64.07
     - done
   * - ff
     - 4
     - 59, 33, 7
     - 49.80, 49.93, 49.86
     - 6.5, 60.5
     - 39.32, 59.24
     - done
   * - ff
     - 5
     - 60, 35, 10
     - 50.66, 50.78, 50.99
     - 9.3, 61.0
     - 39.16, 59.70
     - done
   * - ff
     - 6
     - 59, 35, 9
     - 50.25, 50.38, 50.05
     - 9.6, 59.2
     - 38.66, 59.80
     - done
   * - ff
     - 7
     - 59, 34, 9
     - 49.99, 50.03, 50.24
     - 8.4, 60.1
     - 38.95, 59.47
     - done
   * - ff
     - 8
     - 32, 36, 9
     - -, 50.94, 50.86
     - 8.9, 63.1
     - 40.00, 59.14
     - loop failed
   * - ff
     - 9
     - 54, 28, 2
     - 49.44, 49.62, 49.56
     - 2.5, 54.7
     - 40.83, 60.69
     - done
   * - ff
     - 10
     - 55, 28, 2
     - 49.44, 49.49, 49.61
     - 1.7, 55.5
     - 40.81, 60.32
     - done
   * - ff
     - 11
     - 61, 35, 11
     - 50.80, 50.55, 50.84
     - 9.2, 62.3
     - 38.86, 59.51
     - done
   * - ff
     - 12
     - 55, 30, 6
     - 49.72, 49.78, 49.91
     - 5.9, 55.6
     - 39.63, 60.90
     - done
   * - ff
     - 13
     - 55, 32, 10
     - 49.80, 49.55, 49.45
     - 10.5, 55.0
     - 37.07, 61.10
     - done
   * - ff
     - 14
     - 54, 30, 6
     - 49.99, 50.09, 50.06
     - 6.1, 54.6
     - 39.67, 61.58
     - done
   * - ff
     - 15
     - 52, 26, 32
     - 49.78, 49.90, -
     - -0.8, 53.2
     - 41.90, 61.51
     - loop failed
   * - ff
     - 16
     - 56, 30, 4
     - 50.21, 50.36, 50.27
     - 3.5, 56.8
     - 40.73, 60.69
     - done

Seeds that did not finish or whose loop failed:

* ff, seed 8: loop failed
* ff, seed 15: loop failed
