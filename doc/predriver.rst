Predriver and floating active inductor
======================================

Each tap runs through a half-rate CML mux (``mux2_cml``) into a CML predriver
(``predriver``) whose outputs drive the gates of one driver pair. A floating active inductor
(``fai``) sits across the predriver outputs. The three cells are leaves, and the tap slice
(``tap_slice``) connects them. Main, post and pre use the same cells with one integer
``size`` parameter, which the slice passes to all three, so every fin count and capacitor
scales with ``size`` and every resistor with its inverse.

.. code-block:: text

   predriver                              fai (p = outp, n = outn)

   vdd --+------------+                   vdd --+--------------+
         Rp           Rn                        Rxa            Rxb       Cxa, Cxb to vss
         |            |                         |              |
  outp --+            +-- outn                  xa --Nca  Ncb-- xb       cross pair on cc,
         |            |                         |      cc      |         Nr (gate vdd) to vss
       Ninn          Ninp                      N1p (gate p)   N1n (gate n)
      (gate inn)    (gate inp)                  s1a --Rdeg1-- s1b        tails N1ta, N1tb
         +----tail----+
            Ntail (vbn)                   N2p: gate xb, drain p    N2n: gate xa, drain n
                                          s2a --Rdeg2-- s2b        tails N2ta, N2tb

.. list-table::
   :header-rows: 1

   * - tap
     - ``size``
     - mux tail at tt
     - predriver tail at tt
     - load resistor
     - fai supply at tt (output tails)
     - driver pair (fins a side)
   * - main
     - 5
     - 1.41 mA
     - 1.43 mA
     - 300 ohm
     - 0.49 mA (0.22 mA)
     - 819
   * - post
     - 3
     - 0.84 mA
     - 0.86 mA
     - 500 ohm
     - 0.30 mA (0.13 mA)
     - 403
   * - pre
     - 2
     - 0.56 mA
     - 0.57 mA
     - 750 ohm
     - 0.20 mA (0.09 mA)
     - 195

The currents are from the ``predriver`` bench at tt (schematic, commit 88c9ab8, results
below); the bench prints the three muxes' current as one figure (2.81 mA), and the mux column
splits it by size, since the mux tails are scaled copies on one bias line. The output-tail
figures in brackets are from the runs of commit 5328687 and were not printed again. The
mux tails sit on ``vbn_mux``, the predriver tails on ``vbn_pd`` and the fai tails on
``vbn_fai``. The mux and predriver lines come from loops around a two-unit copy of the stage
itself, which hold the mux swing at 0.54 vdd and the predriver replica's I·R at 0.64 vdd, of
which the predrivers keep about 0.9 beside their fais (the driver document, section "Bias"). Each replica tail sits at the same drain voltage as the tails it
biases, so the currents follow vdd and ``res_scale`` and the swings hold over the corners.

Together the three predrivers and their fais draw 3.85 mA at tt (the own row
``predriver_current``, at most 5.2 mA, the draw of the first lane), and the three muxes
2.81 mA, against 5.2 mA and 4.6 mA in the first lane.

Mux
---

The mux has one tail of 64 fins per size unit on ``vbn_mux`` and loads of 1.3 kohm per size
unit (260 ohm for main). The clock pair (32 fins per unit) sits on the tail, and the even and
odd data pairs (52 fins per unit) sit on the clock pair. Clock and data come rail to rail from
CMOS stages. The clock devices are triode switches. The data devices have their gate at vdd
when on, so their source sits one gate-source voltage below vdd. The even input is selected
while ``ck`` is high.

Main keeps the tail and the clock pair of the first lane (80 and 160 fins). Its data pairs
went from 128 to 130 fins so that every count is a whole number of fins per unit, and its
loads from 200 to 260 ohm. The larger swing (0.33 V a side at ss instead of 0.265 V) keeps
the off device of the predriver pair under 1 % of the tail at ss, which returns about 13 mV
of driver gate high level at ss to the fai (see the break-even below). Pre and post now
scale with their taps, which saves 1.7 mA at tt against three equal muxes. Their clock pairs
shrink with them, so the clock buffer drives 320 fins of mux clock switches instead of 480,
and its mux branch has to follow (design note "Mux clock early after the muxes were
scaled").

The tail has to stay a current source where the stack leaves it least room, at ss, 105 C,
0.665 V with resistors at -15 %, where the replica asks for the most current. With 16 fins a
unit and 26-fin data devices the tail sat at 0.140 V there with gm/gds of 0.33, and the mux
swing fell to 0.276 V a side (design note "CML tails in triode under the old replica"). The
data devices now run at about 6 uA a fin, which holds their source 0.24 V up, the clock switch
drops 0.10 V, and the tail runs at 4.7 uA a fin, so it sits at 0.148 V with gm/gds of 5.0. The
clock pair kept its 32 fins a unit, since the clock tree rows were closed on that load. The
mux swings 0.354 V a side at tt, 0.332 V at ss, 0.372 V at ff and 0.329 V at the crossing
(``predriver`` bench, schematic).

The architecture asks for a tailless clock pair for headroom. It was tried in an
operating-point run of the main slice with driver, tap DAC and bias (schematic): clock
switches straight to vss, 48-fin data devices and the old 167 ohm loads. It gave 0.27 V a
side at tt, 0.22 V at ss and 0.32 V at ff. Without a tail the current is set by the data
device at nearly vdd of gate drive, which follows neither the bias nor the resistor corner,
so it tracks worse than the squeezed tail does (ss over tt 0.80 against 0.86). The tail
stays.

Predriver
---------

The predriver is a resistor-loaded pair (1.5 kohm per size unit) on a tail of 40 fins per
size unit on ``vbn_pd``. Its on device has its gate at vdd and its drain about 0.35 V lower,
so it works in triode. How much the off device conducts depends on the mux swing and on the
tail node. The pair has 52 fins per size unit, which keeps the tail node high enough that the
off side carries under 1 % of the tail at ss with 0.33 V of input. The tail was 13 fins a unit
and read gm/gds of 1.03 at the crossing above. At 40 fins it runs at about 7 uA a fin and
reads 7.4 there.

The load was chosen so that the predriver alone misses the bandwidth row at every corner and
the fai brings it back. Without the fai the main case at code 63 reaches 10.8 GHz at tt,
11.2 GHz at ss and 10.8 GHz at ff.

Floating active inductor
------------------------

The fai follows the Mahmoudi-Salama circuit (Chen and Takahashi, "Floating Active Inductor
Based Trans-Impedance Amplifier in 0.18 um CMOS Technology for Optical Applications",
Sections 3.1 and 3.2). Two transconductors are connected back to back. The input pair
(``N1p``, ``N1n``) senses the port voltage and drives the integrating nodes ``xa`` and
``xb``, and the output pair (``N2p``, ``N2n``) returns a current into the ports. Each side
then looks like L = C/(gm1·gm2) in series with R = g/(gm1·gm2), where C and g are the
capacitance and net conductance of an integrating node. The negative resistor is the
cross-coupled pair ``Nca``/``Ncb`` over the triode device ``Nr``, whose gate (Vb3 in the
paper) is tied to vdd. For differential signals it cancels part of the load conductance of
``xa`` and ``xb``. Both transconductors have split tails and a degeneration resistor between
their sources so that they stay linear at full swing.

.. list-table::
   :header-rows: 1

   * - device
     - per size unit
     - sets
   * - ``N1p``, ``N1n``, ``Rdeg1``
     - 4 fins, 32 kohm
     - gm1, linear over more than the port swing
   * - ``N1ta``, ``N1tb``
     - 1 fin each
     - 22 uA a side at tt
   * - ``Rxa``, ``Rxb``, ``Cxa``, ``Cxb``
     - 4 kohm, 6 fF
     - node gain and the inductive zero (about 6 GHz)
   * - ``Nca``, ``Ncb``, ``Nr``
     - 1 fin each
     - negative resistor
   * - ``N2p``, ``N2n``, ``Rdeg2``
     - 4 fins, 9 kohm
     - gm2
   * - ``N2ta``, ``N2tb``
     - 1 fin each
     - peak port current, 0.64 of the tails at ff

The predriver sees its load resistor in parallel with R + sL on each side. At low frequency
the fai takes a share of the signal current, so the swing with the fai is 0.90 of the swing
without it at tt. Above the zero the inductive branch opens and the full load resistor comes
back. The output tails are one fin per unit, the least that a whole number of fins allows,
and they set both the peak port current and the common-mode current that the fai draws
through the load resistors.

Because both transconductors have tails, a change of the port common mode moves neither the
integrating nodes nor the port currents, and the common mode has no loop through the fai.
The cross-coupled pair therefore has no common-mode pole to stabilise here. The common-mode
ring ratio of the bench stays near 1e-5, and it stayed there with the pair moved from the
integrating nodes onto the ports (see the open points).

Break-even of the fai
---------------------

A floating inductor peaks only by first shunting the load at low frequency. Take the half
circuit R || (Rs + sL) || C, with Rs and L the series resistance and inductance of the fai
per side and C the gate load, and hold the DC swing V = I·(R||Rs). For alpha = Rs/R the
largest bandwidth without peaking is k/((R||Rs)·C), and the fai carries the share
f = 1/(1+alpha) of the signal current at DC.

.. list-table::
   :header-rows: 1

   * - alpha
     - k
     - f
     - predriver and fai output tails over a plain predriver of the same bandwidth
     - bandwidth with the fai over the same predriver without it
   * - 0.5
     - 1.54
     - 0.67
     - 1.19
     - 4.64
   * - 1
     - 1.44
     - 0.50
     - 1.13
     - 2.89
   * - 2
     - 1.32
     - 0.33
     - 1.07
     - 1.99
   * - 3
     - 1.26
     - 0.25
     - 1.04
     - 1.68
   * - 5
     - 1.18
     - 0.17
     - 1.02
     - 1.42
   * - 10
     - 1.11
     - 0.09
     - 1.01
     - 1.22

The fourth column is (1 + f/0.8)/k, with the output tails sized to the peak port current at
0.8 (the own row ``predriver_fai_current``). It never falls below 1, even before the input
transconductor is counted, so against a plain predriver sized to the same bandwidth the fai
saves no current. The last column is what the bench calls the fai gain. It is large even for
a weak fai, because taking the fai away also removes its shunt.

The real circuit adds a cost that the linear model does not show. The driver gate high level
sets the driver's tail headroom (own row ``lane_driver_tail``, at least 0.1 V), and every
microampere that the fai draws from the high side comes through the load resistor. The
differential DC current lowers the high level by V/(2·alpha), and the common-mode current of
the output tails, sized for 0.8 at ff where the swing is largest, adds about 1.3 times as
much at ss. The fai therefore costs about 2.3·V/(2·alpha) of gate high level at ss,
whatever the load resistor is. The first lane spent 49 mV at ss, of which 16 mV came from
the off side of the predriver pair at a 0.265 V mux swing. With the larger mux swing that
part is 3 mV, and the 46 mV left for the fai allow alpha of about 9 at V = 0.35 V, for a
gain near 1.24.

The resized circuit lands there. In the main case at code 63 (bench ``predriver``, schematic,
runs ``r2`` below) the swing with the fai is 0.89 to 0.91 of the swing without it (alpha
8 to 10), the bandwidth rises by 1.27 at tt, 1.21 at ss and 1.29 at ff, and the gate high
level is 51.9, 47.9 and 57.4 mV below vdd at tt, ss and ff, against 40.7, 49.0 and 43.6 mV in
the first lane. The static main tail at code 63 is 0.145 V at ss as before, and 7 to 8 mV
lower at tt and ff. The full-swing edge stays faster than the ac response predicts (edge over
ac at least 1.23), so the fai loses no bandwidth to clipping, and its peak port current is
0.64 of its output tails at ff.

The output degeneration is 9 kohm a unit rather than the 8 kohm first chosen. With 8 kohm the
port current reached 0.815 of the tails at ff, 0 C, 0.735 V with resistors 15 % high, over the
0.8 of ``predriver_fai_current`` (design note "Predriver bandwidth under 12 GHz at ff with
resistors 15 % high"). The change cost about 1 % of bandwidth at the locked corners and gave
back about 1 mV of gate high level.

A plain predriver resized to the same bandwidth does better. An operating-point and ac run
of the main slice at code 63 (schematic) with 1.2 kohm and 16 tail fins per unit and no fai
gave 13.3 to 13.9 GHz over the corners for 1.75 mA at tt, against 1.90 mA for the predriver
with its fai, and its gate high level stays within 3 mV of vdd. The fai thus carries the
bandwidth row, as the architecture asks, at about 9 % more current and 46 mV less driver
gate headroom at ss than a plain predriver of the same bandwidth. The saving against the
first lane comes from sizing the predrivers to the row instead of to 17.6 GHz, and from
scaling the pre and post muxes.

Testbench
---------

Two testbenches run the same six cases, main, post and pre at their lowest and highest tap
code. ``benches/predriver.sp`` (bench ``predriver``) runs them with their fai and
``benches/predriver_bare.sp`` (bench ``predriver_bare``) without it. The fai's planted fault
reruns the bench that holds ``predriver_bandwidth`` at tt, ss and ff, and the bare cases play
no part in that row, so they are kept in a deck of their own and the fault reruns only the
cases with the fai. The fai's gain on edges compares a case with and without its fai at the
same corner, so the ``predriver`` deck runs one bare case beside its six, pre at code 0,
with its kick capacitors to ground as in the bare bench. Its gate load is the lightest, and
its gain was the smallest of the six at tt (``signoff sim`` runs ``base_tt`` and ``bare_tt``
of both benches on commit 22e80e8, schematic: 1.161 against 1.166 to 1.235 for the others).

Each case is a slice (mux, predriver and the tap slice's wire loads), its own ``tap_dac`` at
the case's code and a whole ``driver``, loaded by 150 fF of pad and a far end of 50 ohm and
150 fF per side. The case is the subcircuit ``pdcase`` in ``circuits/bench/pdcase.sp``, which
both decks include from ``$ROOT``. The fai of a case sits at the top level across its
predriver outputs, so one subcircuit serves both benches. The taps not under test have their
gates and tails at vss. In each deck one ``bias`` with ``bias_en`` tied high feeds ``vbn_mux``,
``vbn_pd``, ``vbn_fai`` and ``vbn_dac`` to the six cases. ``benches/predriver_post.py`` turns the vectors into figures,
with ``--bare`` for the bench without the fai.

The only sources are the supply, the CMOS data and clock inputs of the mux (through 50 ohm,
15 ps edges) and the kicks. The clock is held high, so the mux passes its even input.

The transient starts from a supply ramp (no operating point), and every stimulus comes after
t0 = 150 ns, which covers the bias start-up at every corner. The start-up runs at steps of up
to 50 ps, and a breakpoint every 2.5 ps from t0 keeps the step near 1 ps where the figures are
taken. Kicks of 2 fF times 0.7 V are coupled into the predriver outputs of the cases with a
fai, in difference at t0 + 2 and t0 + 4 ns and in common mode at t0 + 6 and t0 + 8 ns, one of
each sign. In the bare bench the kick capacitors go to ground, which loads the slices as the
kick sources do (they are ac grounds) without kicking them. The data then falls at t0 + 10 ns
and rises at t0 + 11 ns. The ac run drives the even data inputs at the balanced point and
takes the ratio of predriver output to predriver input, so the mux is part of the source
impedance but not of the figure.

A start-up of 60 ns instead of 150 ns (the bench at ss on a copy with t0 = 60 ns, schematic)
saved 13 % of the CPU time, but the bias was still settling and the ring ratios rose from about 1e-5 to 1.7e-3, so t0 stays at 150 ns.

The edge bandwidth is the ac bandwidth scaled by the ratio of two 10-90 % times: the one that
the ac response predicts for the measured input edge, and the one seen at the output. A
linear stage gives the ac figure back, and a fai that clips slows the edge and lowers the
figure. ``bandwidth_ghz`` is the smaller of the two, in both benches.

A case with a fai whose pre-kick common mode is not 0.16 to 0.30 V below vdd, or whose settled
swing is not 0.30 to 0.45 V a side, reports a bandwidth of 0 and ring ratios of 1. Nothing
gates a bare case, since a low bandwidth there would pass ``predriver_needs_fai``. The bare
run fails instead when a case has its common mode outside the same window or a swing outside
0.30 to 0.60 V.

Both benches print every case's figures under the case's name (``main_hi_bandwidth_ghz``,
``pre_lo_swing_v``), and the worst case under the plain name. The figures that need a word
beyond their name are these:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``predriver_bare.bandwidth_ghz``
     - lowest bandwidth of the six bare cases (own row ``predriver_needs_fai``, at most
       12 GHz, so a fai left unbiased fails ``predriver_bandwidth``)
   * - ``predriver.fai_gain_min``
     - smallest ratio of a case's bandwidth with the fai to the same case's bandwidth without
       it, over the six cases. No bench prints it. ``make figures`` takes it from the
       per-case bandwidths of both benches at each corner.
   * - ``predriver.fai_edge_gain``
     - 10-90 % edge time of pre at code 0 without its fai over that with it, the smaller of
       the fall and rise ratios (also printed as ``pre_lo_fai_edge_gain``). Own row
       ``predriver_fai_edge_gain``, at least 1.1. If the case with the fai is off its levels,
       the gain is 0
   * - ``predriver.tail_min_v``
     - lowest main tail voltage of the driver from 0.2 ns before the fall edge to 0.8 ns after
       the rise edge, main at code 63 with its fai
   * - ``predriver.output_dip_v``
     - undershoot of the low pad in the edges, main at code 63 with its fai: the lower pad in
       the 0.2 ns before the fall edge (``output_low_v``) less the lowest of the lower pad in
       the window of ``tail_min_v`` (``output_low_min_v``). Each pad falls at one of the two
       edges, so the lower pad at each time point holds both undershoots. No row holds it,
       since the lane's lowest pad also holds the channel (mismatch document, section
       "Headroom at the edges")
   * - ``predriver.current_ma``
     - predriver tails and every fai tail (``N1ta``, ``N1tb``, ``Nr``, ``N2ta``, ``N2tb``) of
       main, post and pre at their highest codes, before the first kick
   * - ``predriver.mux_current_ma``
     - tails of the three muxes in the same cases
   * - ``predriver.mux_swing_v``
     - lowest mux swing a side at the predriver inputs over the six cases, before the fall edge
       (own row ``predriver_mux_swing``, at least 0.3 V, the latch's need on ASAP7)
   * - ``predriver.steering_pct``
     - share of the main tail on the on side at code 63 (``predriver_steering``)
   * - ``predriver.steering_taps_pct``
     - lowest share of the pre, main and post tails on the on side, each at its highest code
       (own row ``predriver_steering_taps``, at least 95 %)

Results
-------

The table below is from ``signoff sim`` runs with the two-unit replica bias, worst over the six
cases except where a figure names its case. The ``predriver`` runs at tt, ss and ff have the
2 pF main tail capacitor alone (the working tree after commit 581652d, with the circuits of
commit 679b50b); the ``predriver`` run at ss, 105 C, 0.665 V with resistors at -15 % and
capacitors at +15 % (through ``benches/design.toml``) and the ``predriver_bare`` runs are of
commit 88c9ab8, with tail capacitors on all three pairs. Taking the pre and post capacitors
off moved the post case's edge bandwidth by 0.7, 0.3 and 1.4 GHz at tt, ss and ff (to 25.9,
23.9 and 28.2 GHz) and its fai current by under 0.002 of its tails.

.. list-table:: Predriver benches with the two-unit replica bias (schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ss, 105 C, 0.665 V, res -15 %
   * - bandwidth with the fai (GHz)
     - 14.19
     - 14.08
     - 14.53
     - 17.84
   * - bandwidth without the fai (GHz)
     - 11.09
     - 11.55
     - 11.12
     - 15.30
   * - peaking (dB)
     - 0.47
     - 0.33
     - 0.52
     - 0.18
   * - dm ring ratio
     - 1.3e-04
     - 2.0e-04
     - 8.6e-05
     - 2.3e-04
   * - cm ring ratio
     - 1.6e-04
     - 2.7e-04
     - 1.1e-04
     - 4.1e-04
   * - edge over ac bandwidth, lowest
     - 1.28
     - 1.27
     - 1.28
     - 1.24
   * - edge over ac bandwidth, highest
     - 1.37
     - 1.35
     - 1.41
     - 1.33
   * - fai port current over tail
     - 0.60
     - 0.52
     - 0.66
     - 0.48
   * - predriver swing a side (V)
     - 0.390
     - 0.364
     - 0.407
     - 0.365
   * - mux swing a side (V)
     - 0.366
     - 0.342
     - 0.385
     - 0.338
   * - main steering (%)
     - 99.98
     - 99.77
     - 100.00
     - 99.35
   * - lowest steering of the three taps (%)
     - 99.98
     - 99.77
     - 100.00
     - 99.35
   * - main tail current at code 63 (mA)
     - 11.91
     - 9.48
     - 14.88
     - 11.97
   * - static main tail at code 63 (V)
     - 0.176
     - 0.146
     - 0.203
     - 0.107
   * - lowest main tail in the edges (V)
     - 0.138
     - 0.120
     - 0.154
     - 0.089
   * - predrivers and fais (mA)
     - 3.85
     - 3.09
     - 4.83
     - 3.99
   * - muxes (mA)
     - 2.81
     - 2.29
     - 3.49
     - 3.06

Every row of the ``predriver`` bench holds at the three corners and at the crossing, and
``predriver_needs_fai`` at the three corners, except ``predriver_edge_ac_high``, a listed miss
(open points). Without its fai the predriver reaches 15.30 GHz at the crossing, where
``predriver_needs_fai`` stays a listed crossed-corner miss. Against the one-unit replicas
(commits 5328687 and d0e84a4: 0.368, 0.347 and 0.384 V a side at tt, ss and ff, muxes at
2.72 mA and predrivers with fais at 3.70 mA at tt) the predriver swings 5 to 6 % more, the
mux 3 to 4 % more, the bandwidth with the fai is within 2 %, and the lowest main tail in the
edges rises from 0.103 to 0.138 V at tt and from 0.096 to 0.120 V at ss with the tail
capacitors (driver document, section "Driver").

At main 63 the low pad sits at 0.4023, 0.4119 and 0.3933 V between the edges at tt, ss and ff
and falls to 0.3810, 0.3980 and 0.3718 V in them, an undershoot (``output_dip_v``) of 0.0213,
0.0139 and 0.0215 V (``signoff sim`` on the working tree after commit 179c3d4, schematic). Each
pad reaches its lowest 60 to 80 ps after it falls, and the lows of the two pads agree within
0.5 mV. The lane's lowest pad lies 38 to 50 mV under the DC level, because the channel lowers
the DC level and its reflections add to the undershoot.

Before the replica bias, figures are from the schematic, bench ``predriver`` run by
``signoff sim`` at each corner on the older sizes, when one deck still held the cases with and
without the fai, with the tap slice wire loads at 1x (runs ``r2_tt``, ``r2_ss``, ``r2_ff``) and at 2x (``-D wire=2x``, runs
``r2w2_tt``, ``r2w2_ss``, ``r2w2_ff``), worst over the six cases, with the driver at 12 fins a
unit and the fai's output degeneration at 9 kohm a unit.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - tt 2x
     - ss 2x
     - ff 2x
   * - bandwidth with the fai (GHz)
     - 13.62
     - 13.56
     - 14.00
     - 13.57
     - 13.50
     - 13.95
   * - bandwidth without the fai (GHz)
     - 10.77
     - 11.20
     - 10.83
     - 10.74
     - 11.16
     - 10.80
   * - smallest fai gain
     - 1.174
     - 1.132
     - 1.195
     - 1.175
     - 1.133
     - 1.196
   * - peaking (dB)
     - 0.47
     - 0.34
     - 0.51
     - 0.46
     - 0.33
     - 0.50
   * - dm ring ratio
     - 1.2e-5
     - 7.3e-6
     - 2.8e-5
     - 1.4e-5
     - 7.3e-6
     - 2.8e-5
   * - cm ring ratio
     - 3.2e-5
     - 1.7e-5
     - 7.2e-5
     - 3.3e-5
     - 1.7e-5
     - 7.2e-5
   * - edge over ac bandwidth
     - 1.23 to 1.37
     - 1.23 to 1.29
     - 1.23 to 1.42
     - 1.23 to 1.37
     - 1.23 to 1.29
     - 1.23 to 1.42
   * - fai port current over tail
     - 0.59
     - 0.50
     - 0.64
     - 0.59
     - 0.50
     - 0.64
   * - predriver swing a side (V)
     - 0.380
     - 0.349
     - 0.401
     - 0.380
     - 0.349
     - 0.401
   * - mux swing a side (V)
     - 0.378
     - 0.329
     - 0.412
     - 0.378
     - 0.329
     - 0.412
   * - driver steering (%)
     - 99.98
     - 99.65
     - 99.99
     - 99.98
     - 99.65
     - 99.99
   * - lowest main tail in the edges (V)
     - 0.094
     - 0.088
     - 0.107
     - 0.094
     - 0.088
     - 0.107
   * - predrivers and fais (mA)
     - 3.79
     - 3.01
     - 4.79
     - 3.79
     - 3.01
     - 4.79
   * - muxes (mA)
     - 2.90
     - 2.20
     - 3.73
     - 2.90
     - 2.20
     - 3.73

The bandwidth is the ac figure in every case, and main at code 63 sets it, loaded by the
756-fin pair. The first lane's bench, run the same way before the resizing (runs ``base_tt``,
``base_ss``, ``base_ff``), gave 17.64, 18.54 and 17.71 GHz and a lowest main tail in the edges
of 0.089, 0.084 and 0.100 V. Each bench run took 207 to 239 CPU seconds at 1x and 218 to 263
at 2x on this host, whose speed moved between runs, against 141 to 146 for the six cases of
the first lane.

The split into two benches was checked at tt alone (schematic, runs ``split_pd_tt`` and
``split_bare_tt``, side by side on a loaded host). ``predriver`` took 212 CPU seconds and
``predriver_bare`` 160, against 371 for the combined deck on the same host (run ``pred_tt``).
Every figure agrees with the combined deck within 0.3 %, and the smallest fai gain stays at
1.174. The exception is the ring ratios, which sit near 1e-5 and moved by up to 14 % (the
worst differential one from 1.24e-5 to 1.36e-5). Every corner of both benches then ran in the
closing clean-clone CI run of commit e436846 (doc/results.rst), with the same bandwidths with
and without the fai as the combined deck at ss and ff to the printed digit.

Edges
~~~~~

The full-swing edge of every case is faster than its ac response predicts, by 1.27 to 1.41
at the locked corners. The design note "Predriver edge faster than its ac response" splits
this for main at code 63 in a bench of its own (``predriver_edge`` in ``benches/design.toml``,
schematic, runs ``edge_tt``, ``edge_ss`` and ``edge_ff``). On a linear 34 fF load in place of
the driver gates the bare predriver reads 1.20 to 1.23, because the pair steers its whole
tail within part of the mux edge. The driver's gate load, heavier at the balanced point than
over the swing, multiplies this by 1.14 to 1.18. Both parts are needed to reach the 1.36 to
1.43 of the bare predriver with the driver (1.32 to 1.39 with the fai), and a small step of 5 % of the mux swing gives
1.01 to 1.03, as a linear stage must. The ratio is therefore a property of a switching stage
and not a sign of a fault, and ``predriver_edge_ac_high`` carries an ``out_of_reach`` record.

The fai's own gain on edges is held instead, as 10-90 % time of pre at code 0 without its fai
over that with it (``predriver_fai_edge_gain``, at least 1.1). The runs below are ``signoff
sim`` runs of commit 99e90b7 with the five-digit print of commit 98a42d9, schematic, on the
circuits of commit 22e80e8.

.. list-table:: Fai gain on edges, pre at code 0 (schematic)
   :header-rows: 1

   * - corner
     - run
     - gain
     - CPU (s)
   * - tt
     - ``pd1_tt``
     - 1.1681
     - 162
   * - ss
     - ``pd1_ss``
     - 1.1254
     - 154
   * - ff
     - ``pd1_ff``
     - 1.1769
     - 162
   * - ff, 0 C, 0.735 V, passives +15 %
     - ``pd1_ff_t0_v735_r115_c115``
     - 1.2858
     - 150
   * - ss, 0 C, 0.665 V, passives -15 %
     - ``pd2_ss_t0_v665_r85_c85``
     - 1.0998
     - 165

The gain misses its 1.1 at the cold, low-supply ss crossing with low passives (design note
"Fai edge gain short with passives 15 % low"), and the other crossings were not run. Main at
code 63, whose gate load the fai is sized for, reads 1.26, 1.20 and 1.27 at tt, ss and ff
(runs ``pd_tt``, ``pd_ss``, ``pd_ff`` of commit 1ad67bf, which ran it without its fai as a
second case), 1.42 at ff, 0 C, 0.735 V with passives at +15 % and 1.18 at the ss crossing
above. That second case cost 37 to 56 CPU seconds a corner on a shared host and never set
the figure, so the bench keeps pre at code 0 alone. The six cases of the unchanged bench took
148 CPU seconds at tt on the same host (run ``old_tt``), 14 fewer than with the bare case.
The extra case moves the other cases' figures a little, as the edge of main shortens with the
number of cases on the one bias (design note "Predriver edge faster than its ac response").
Against the unchanged bench at tt (run ``base_tt``) the highest edge over ac went from 1.374 to
1.376, and the worst ring ratios from 1.26e-4 to 1.38e-4 (differential) and from 1.64e-4 to
1.78e-4 (common mode).

Open points
-----------

* The edge comes out 27 to 41 % faster than the ac response predicts at the locked corners,
  and 24 to 44 % at ff, 0 C, 0.735 V with passives at +15 %, so the test that the two
  bandwidths agree within 10 % does not pass. ``predriver_edge_ac_high`` stays printed and
  unmet, with the three attempts of the design note "Predriver edge faster than its ac
  response" as its ``out_of_reach`` records and the analysis under "Edges" above.
* ``predriver_fai_edge_gain`` misses at ss, 0 C, 0.665 V with passives at -15 % (1.0998), and
  the other crossings were not run (design note "Fai edge gain short with passives 15 % low").
* No planted fault aims at ``predriver_stable_common_mode``. A stabiliser wired as positive
  feedback cannot move ``cm_ring_ratio`` here, because the common mode has no loop through the
  fai. With the cross-coupled pair moved from the integrating nodes onto the ports, the bench
  on a patched copy gave a common-mode ring ratio of 2.9e-5 at tt and 1.5e-5 at ss
  (schematic), and only the bandwidth row failed, at tt alone (11.51 GHz). The fai's planted
  fault is its output pair with the gates uncrossed (``fai_output_pair_uncrossed``), which
  fails ``predriver_bandwidth`` at 8.11, 9.18 and 7.91 GHz at tt, ss and ff with the output
  degeneration at 8 kohm a unit, and at 8.25 GHz at tt with 9 kohm (bench on a patched copy,
  schematic, run ``fault_tt``).
* Over the crossed corners the predriver alone passes 12 GHz where the resistors sit at
  -15 % (up to 14.81 GHz at ss, 105 C, 0.665 V), so ``predriver_needs_fai`` misses there while
  ``predriver_bandwidth`` holds. Without the fai the bandwidth spans 8.26 to 14.81 GHz over the
  crossings, so holding both rows everywhere would need a fai gain of 1.79 at ff, 0 C, 0.735 V
  with resistors at +15 %, where the fai reaches 1.37. That costs far more gate high level
  than the driver tail has ("Crossed corners", design review finding 29, and the design note
  "Predriver bandwidth under 12 GHz at ff with resistors 15 % high").
* At that ff crossing ``predriver_bandwidth`` gives 11.35 GHz, and the same note shows why
  raising it would use up ``predriver_needs_fai`` at the locked ss. It stays a listed miss.
  At ss, 105 C, 0.665 V with resistors at -15 % the predriver swung 0.317 V a side against
  0.33 V, because the mux and predriver tails lacked drain voltage there (design note
  "Predriver swing short at ss with resistors 15 % low"). With the replica bias and the wider
  tails it swings 0.349 V there (results below).

The lane carries the resized slices. In ``signoff sim`` runs of the lane bench on commit
dd58b81, before the fai's output degeneration went to 9 kohm a unit (schematic, 256 bits
compared at each corner) it had no errors, an eye of 140.0, 119.1 and 161.9 mVppd and 0.899,
0.881 and 0.912 UI at tt, ss and ff, its lowest main tail at 0.111, 0.107 and 0.121 V, and it
spent 0.883 pJ/bit at tt, of which 0.278 in the CML muxes and predrivers (0.404 in the first
lane).