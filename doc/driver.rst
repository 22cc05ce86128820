Driver, tap DACs, bias, pad and decap
=====================================

The output stage is a three-tap current-mode driver. Three NMOS differential pairs (pre, main
and post) share the two 50 ohm on-die terminations to vdd, and the far end adds its own 50 ohm
per side. The main pair pulls ``txn`` low for a one, so ``txp`` sits above ``txn``. The pre and
post pairs are wired to the opposite outputs, so their current subtracts from the main tap's
when their bit equals the main bit and adds to it on a transition. Each tail comes from its own
tap DAC, and one bias block sets both the DAC unit current and the ``vbn`` line of the CML
stages upstream.

With all 63 units on one side, 12 mA flows through 25 ohm (50 ohm on-die in parallel with the
far end), which gives 0.3 V per side and 600 mVppd at the pad at tt.

Driver
------

.. list-table::
   :header-rows: 1

   * - device
     - fins a side
     - units
   * - main pair
     - 756
     - 63
   * - post pair
     - 372
     - 31
   * - pre pair
     - 180
     - 15

Every pair has 12 fins a unit, so the three tails sit near the same voltage at full code and
the DAC replica can copy the pair with a whole number of fins. The gates swing from near vdd
down to vdd - 0.35 V. The on device has its gate at the predriver's high level, which is 40 to
50 mV under vdd, and the tail settles one gate-source voltage below that. With the real
predriver this is 0.177 V at tt and 0.147 V at ss.

The pair size is set by the tail headroom at ss. There the on device needs 0.57 V of
gate-source voltage at 21 uA a fin and 0.50 V at 13.5 uA a fin (``driver_op``, gates at vdd).
Pairs of 7.6 fins a unit left the main tail at 0.080 V at ss with the real predriver. The
next size that a quarter-unit replica can copy exactly is 12 fins a unit, and it gives the
main predriver 1.6 times the gate load (its bandwidth goes from 27.9 to 17.6 GHz at tt).

The tail dips while the gates cross. Both gates are then half the swing under the high level
(about 0.45 V at ss, 0 C, 0.665 V), and the pair cannot carry the whole tail current near
0.1 V, so the DAC cells leave saturation through the crossing. Without a tail capacitor the
lowest main tail at code 63 during the edges was 0.094 V at tt and 0.088 V at ss on the
one-unit replica bias, and 0.0875 V at ss with the predriver swing that the two-unit replicas
set (``predriver`` bench, ``tail_min_v``, schematic), under the 0.1 V budget. The main tail
therefore carries 2 pF, 32 fF a unit. It supplies the crossing's charge, and the lowest main
tail at code 63 becomes 0.138, 0.120 and 0.154 V at tt, ss and ff, a dip of 0.038, 0.026 and
0.049 V below the tail between edges (``predriver`` bench, ``signoff sim`` on the circuits of
commit 88c9ab8, schematic). The pre and post tails carry none: no row holds their headroom,
and at code 0 their tails float, where a capacitor would be charged through the idle pair.
The capacitor's charge depends on the code and on the data's transitions, so the model's
linear solve of the three pulse runs no longer gives pre and post the per-unit level of the
DC runs: ``tap_weight_deviation`` reads 9.7, 8.7 and 9.3 % at tt, ss and ff (model, built in
the clean-clone CI run of commit e1903f9 on transistor pulse runs) against 4.4 % at tt without
the capacitor (model bench on a scratch copy without ``Cmain``), while the DC levels per unit
of the same runs stay within 1.3 % (listed, design note "Tap weights of the model under the
main tail capacitor"). 1 pF left
a dip of 0.037 V at ss and 0.055 V at tt, which with the 3 sigma static tail of the mismatch
bench at ss (0.135 V) leaves 0.099 V, under the budget. The capacitor raises the common-mode
bump of the pads during the edges (33 to 55 mV at tt with 1 pF in the scratch runs of the
design note "Main driver tail under 0.1 V during the edges at code 63") and does not
lower the predriver bandwidth (14.19 GHz at tt with and without it). At ss, 0 C, 0.665 V with
passives at -15 % the trials of that note found that only a 16-fin unit with 3 pF held 0.1 V
(listed, ``driver_tail_crossing``).

With the saturated DAC cells planned for the tap DAC (96 fins a unit) the capacitor costs
less in tap weight. On a scratch copy of the circuits with those cells the model bench at tt
gives a ``tap_weight_deviation_pct`` of 8.27 % with the capacitor and 7.67 % without it, and
a ``check_pulse_error_pct`` of 2.32 and 2.57 % (Lane model, section "Model bench"). Without
it the lowest main tail at code 63 is 0.104, 0.087 and 0.126 V at tt, ss and ff and 0.054 V
at ss, 0 C, 0.665 V with passives at -15 %. A pair of 16 fins a unit, a predriver 4/3 as wide
and predriver loads 7 % lower were tried without the capacitor. None reaches 0.1 V at the
crossed corners within the predriver's bandwidth, current and energy figures, so the main
tail keeps its 2 pF (design note "Main driver tail under 0.1 V during the edges at code 63").

Tap DAC
-------

Each DAC has 63 unit cells of 16 fins, grouped so that bit ``ck`` drives 2^k of them through
one shared gate line. The DAC is monotonic by construction because the cells are identical and
a larger code only adds cells. A cell is switched at its gate rather than in its drain: a
transmission gate connects the gate line to ``vbn_dac`` when the bit is high, and a small NMOS
pulls it to vss when the bit is low. The gate line draws no DC current, so every on cell sees
exactly ``vbn_dac`` and carries the replica's unit current, and no switch sits in series with
the tail where the headroom is smallest.

The post DAC ties ``c5`` low and the pre DAC ties ``c4`` and ``c5`` low. Their unused cells stay
off and only add drain capacitance to their tails.

A code change settles within a few nanoseconds. When the main code steps from 31 to 32 (five
cell groups off, the 32-cell group on), ``vbn_dac`` dips by 30 mV while the new gate line
charges, since the line carries only 0.1 pF besides the cell gates, and its 8-fin diode brings
it back. The tail current is within 1 % of its new value 2.3 ns after the register edge at tt
(``driver_code_step``, schematic). Codes are loaded by the sequencer while the driver is idle,
so this is far inside the time the logic allows.

Note that the unit current is not constant with code. A tail carrying fewer units sits
higher, and the cells have a finite output resistance at 0.2 to 0.3 V of drain voltage. At tt
(``driver_op``, gates at vdd) the main tail carries 6.52 mA at code 31 and 12.32 mA at code 63,
that is 210 uA and 196 uA a unit. This shrinks the de-emphasis a little (10.24 dB at post code
22 against the ideal 10.41 dB) but keeps it monotonic.

Tap weights
-----------

Every tap is built from the same unit, 12 fins of pair and a 16-fin DAC cell, so the taps
deliver the same level per unit when their pairs run at the same current density. The unit
current is not constant with code, though. A tap's tail sits one pair gate-source voltage
under the predriver's high level, so it falls as the pair carries more units, and below about
0.25 V at ss the unit cells leave saturation. The first table gives each tap on its own
(``benches/tap_levels.py --corner C``, DC, tap slices, driver, DACs, bias, pads, channel and
far end, schematic).

.. list-table:: Far-end level per unit, each tap on its own at DC (mV)
   :header-rows: 1

   * - tap and code
     - tt
     - ss
     - ff
   * - main at 1
     - 10.55
     - 10.36
     - 11.66
   * - main at 15
     - 10.16
     - 9.76
     - 11.28
   * - main at 42
     - 9.63
     - 8.78
     - 10.83
   * - main at 63
     - 8.99
     - 7.72
     - 10.27
   * - pre at 15
     - -9.21
     - -7.99
     - -10.53
   * - post at 31
     - -9.17
     - -7.93
     - -10.49
   * - main's tail at 1 / 63 (V)
     - 0.432 / 0.177
     - 0.425 / 0.145
     - 0.457 / 0.202

At equal codes the smaller pairs therefore deliver less. Pre at 15 falls 9 % under main at 15
at tt and 18 % at ss, because pre then runs its pair at full density and main at a quarter.
At equal density, with the lane's sum of 63 units, the three taps agree within 1.1 %.

.. list-table:: Far-end level per unit at full code and a sum of 63 units (code law of the ``model`` bench, DC, schematic)
   :header-rows: 1

   * - tap (codes pre, main, post)
     - tt
     - ss
     - ff
   * - pre (15, 48, 0)
     - -8.93
     - -7.64
     - -10.17
   * - main (0, 63, 0)
     - 8.99
     - 7.72
     - 10.27
   * - post (0, 32, 31)
     - -9.01
     - -7.71
     - -10.28

The model takes each tap's level against code from the same DC runs (Lane model, Code law),
so the codes that the logic trains carry the compression. The compression is not mended.
Pairs of 24 fins a unit would lift the tails and cut the spread of the unit level at ss from
34 to 12 %, at twice the gate load of every predriver and with the DAC replica's copy of the
pair resized in the bias block. The trials are in the
design note "Pre and post taps weighed under main at ss".

Bias
----

The bias block holds four loops of one structure. A divider sets a reference at 0.6 vdd. An amplifier compares it with a node on a replica resistor and drives a PMOS source
into a diode-connected NMOS whose gate is the output line, and the line sets the replica's
tail. The loop therefore holds a fixed share of vdd across the replica resistor, and since
that resistor is an IP resistor the current follows vdd and the resistor corner.

The ``vbn_mux`` and ``vbn_pd`` replicas are two size units of the half-circuit that they bias:
the load resistor, the data device with its gate at vdd, the clock switch closed for the mux,
and the tail. Each replica tail therefore sits at its consumers' own drain voltage, and every
consumer tail copies the replica's current even where the stack leaves it little room. The
swing that a loop sets is the consumers' swing. The replica resistor is tapped so that all
amplifiers compare with the same 0.6 vdd and keep the input common mode that gives them room
(design note "Bias amplifier out of headroom"). The tap sits at 481 of the mux replica's
650 ohm, so the mux swings 0.54 vdd a side, and at 469 of the predriver replica's 750 ohm, so
the predriver replica's I·R is 0.64 vdd. The fai across the consumers' outputs and their input
gates under vdd leave the predrivers about 0.9 of that, 0.39, 0.36 and 0.41 V a side at tt, ss
and ff. Both targets are set by the swing rows at 3 sigma of the mismatch bench (document "Mismatch
of the driver's cells"): one-unit replicas at 0.52 and 0.6 vdd left 0.291 V for the mux
and 0.308 V for the predriver at ss against 0.3 and 0.33 V, and two units alone would leave the
predriver near 0.315 V, since its own tail and the loop amplifier keep a third of the variance.

``vbn_fai`` stays a plain current reference. Its replica is a 4-fin tail at 0.6 vdd of drain,
whose current times 2.8 kohm is held at 0.4 vdd, and the fai tails copy its gate voltage. The
DAC loop holds two unit cells under two units of the driver pair (24 fins, gate at vdd, as an
on device) with their drop across 683 ohm at 0.4 vdd. The real on gate sits 40 to 50 mV under
vdd, which puts the main tail about 30 mV under the replica's drain at tt, so the resistor is
683 ohm instead of the nominal 735 ohm.

.. list-table:: Replicas (``bias`` bench at tt, schematic)
   :header-rows: 1

   * - output
     - replica
     - scale
     - current at tt
     - consumers
   * - ``vbn_mux``
     - 104-fin data device, 64-fin clock switch, 128-fin tail, 650 ohm
     - two mux units (main is 5)
     - 0.563 mA
     - 10 units of mux tail (640 fins)
   * - ``vbn_pd``
     - 104-fin input device, 80-fin tail, 750 ohm
     - two predriver units
     - 0.576 mA
     - 10 units of predriver tail (400 fins)
   * - ``vbn_fai``
     - 4-fin tail, 2.8 kohm
     - 4 fai tail fins
     - 0.097 mA
     - fai tails, 40 fins
   * - ``vbn_dac``
     - two 16-fin unit cells under a 24-fin copy of the driver pair, 683 ohm
     - two DAC units of 63 a tap
     - 0.399 mA
     - the three tap DACs

The lines carry 0.1 pF each, and the amplifier outputs 5 pF. The diodes have 12 fins on
``vbn_mux``, 8 on ``vbn_pd`` and ``vbn_dac`` and 4 on ``vbn_fai``, which keeps the lines' own
impedance low enough that a current kick from the consumers dies out within 1 ns, while the
loop around the replica stays slow enough not to ring (design note "Bias lines ringing after a
kick"). The loops are compensated at ff, 0 C, 0.735 V with resistors at +15 %, where the gain
from tail gate to replica drop is highest.

The amplifiers are sized for their offset at 25 mV/sqrt(nfin). An amplifier offset Vos moves a
loop's current by about Vos over the voltage it servoes (0.27 V across the DAC replica resistor
at tt), and the replica's own threshold error moves every copy by gm/I times that error, so the
replica's fin count weighs as much as the amplifier's. The DAC, mux and predriver amplifiers
have 256-fin pairs and mirrors, the fai amplifier 32. The ``bias`` bench
moves each bias device's threshold by its sigma in turn and sums the effects in quadrature.

.. list-table:: 3 sigma spread from the bias devices' thresholds (``bias`` bench, commit 88c9ab8, schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - largest single device at tt (1 sigma)
   * - main tap current (%)
     - 6.9
     - 5.2
     - 8.0
     - ``Ndrep``, -2.1 %
   * - mux swing (%)
     - 8.5
     - 7.0
     - 9.0
     - ``Nmrep``, -2.6 %
   * - predriver swing (%)
     - 7.6
     - 5.8
     - 8.2
     - ``Nprep``, -2.3 %

The launch swing follows the main tap current, so it stays within ±10 % of its tt value at
3 sigma of the bias offsets at the three locked corners. At ff, 0 C, 0.735 V with resistors at
+15 % the unit cells run nearest their threshold and the spread is 12.0 %, over the ±10 %
there. A one-unit DAC replica and 64-fin amplifiers gave 11.6 % at tt (design note "Bias loop
offsets"). A four-unit replica gave 8.8 % at that crossing and 5.3 % at tt for 0.40 mA more at
tt, about 0.018 pJ/bit (``bias`` bench on a scratch copy, schematic). It is not fitted, since
the locked corners hold with two units and the energy is already over its target.

The amplifier tails are resistors, so each loop has no stable state at zero current and starts
from the supply ramp without a separate start-up circuit. With ``bias_en`` low the divider and
amplifier tails are cut, the PMOS sources are turned off and every line is clamped to vss.

The block draws 2.04 mA at tt (``bias`` bench, commit 88c9ab8, schematic), against 0.23 mA for the bias with a 2-fin tail replica and a
quarter-unit DAC replica that it replaced and 1.44 mA with one-unit mux and predriver
replicas. The two-unit replicas cost 0.58 mA of that at tt, and their higher targets make the
three muxes draw about 4 % more and the predrivers with their fais 3.85 mA instead of 3.70
(``predriver`` bench, ``signoff sim`` on commit 88c9ab8 against commit 5328687, schematic). In the lane at tt (``signoff sim`` on commit 88c9ab8,
schematic) the driver group, which holds the bias, went from 0.343 to 0.369 pJ/bit and the CML
group from 0.274 to 0.285 pJ/bit against the clean-clone CI run of commit 3243861, so the lane
draws 0.983 pJ/bit against 0.946, over the 0.9 target (printed, not gated; listed,
``energy_target_after_bias``). Replicas of one unit with the higher targets would save
0.57 mA, about 0.025 pJ/bit; scaled from the variance shares of the one-unit runs (an
estimate, not run) they would leave the predriver swing near 0.324 V at 3 sigma at ss, under
its 0.33 V (mismatch document, section "Results").

Pad and decap
-------------

``pad_esd`` holds 150 fF and two clamps of 256 fins: a gate-grounded ``nmos_lvt`` to vss and a
gate-tied ``pmos_lvt`` to vdd. The kit has no ESD model, so the size rests on an assumed
2.5 mA a fin for the FinFET drain junctions, which gives the 0.67 A peak of a 1 kV human-body
pulse. In the model the clamps add about 6 fF to the pad at 8 GHz.

``decap`` is 200 pF in two parts. 50 pF sits directly across the supply for the data-rate
current, and 150 pF is placed behind 1.5 ohm, close to sqrt(L/C) of the 0.5 nH package path,
to damp the package resonance.

Results
-------

All figures come from the schematic, in ``signoff sim`` runs of commit 5328687 (the code
step through a scratch configuration that lists its deck) except the package resonance table,
which is from the runs before the replica bias, and the ``predriver`` figures at ss and ff, which are of commit d0e84a4
(predriver document, section "Results"). The DC benches drive the driver gates with predriver
levels (vdd and vdd - 0.35 V scaled with vdd) through 250 ohm, and load the pads with 50 ohm
per side to a termination rail at the corner's vdd. Their gate high level is therefore 40 to
50 mV above that of the real predriver, and their tails sit higher than in the lane.

.. list-table:: Operating points (``driver_op``, pre 0, main 63, post 0)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - launch swing (mVppd)
     - 620
     - 534
     - 702
   * - output low (V)
     - 0.390
     - 0.395
     - 0.384
   * - main tail voltage (V)
     - 0.206
     - 0.171
     - 0.231
   * - main tail current (mA)
     - 12.44
     - 10.19
     - 15.30
   * - post tail at post 22, main 41 (V)
     - 0.275
     - 0.230
     - 0.316
   * - pre tail at pre 15, main 48 (V)
     - 0.204
     - 0.169
     - 0.228
   * - gate swing a side (V)
     - 0.350
     - 0.332
     - 0.367
   * - share of the main tail on the on side (%)
     - 99.8
     - 99.0
     - 99.9
   * - output low at 66 units (V)
     - 0.375
     - 0.381
     - 0.368
   * - compression at 66 units (%)
     - 0.1
     - -0.3
     - 0.3

The 66-unit case is main 63 with post 3 on a transition, so both add on one side. Compression
is one minus the 66-unit swing over 66/63 of the 63-unit swing.

The headroom budget is judged with the real predriver gates. The ``predriver`` bench drives
the whole driver from a mux, predriver and fai slice, with its own tap DAC and the bias block,
from a supply ramp. Its main case at code 63 gives the following.

.. list-table:: Main tap at code 63 with the real predriver (``predriver``, case ``main_hi``)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - main tail voltage (V)
     - 0.177
     - 0.147
     - 0.204
   * - main tail current (mA)
     - 11.93
     - 9.53
     - 14.89
   * - share of the main tail on the on side (%)
     - 99.96
     - 99.62
     - 99.99

.. list-table:: De-emphasis at the pad from DC levels (``deemphasis`` bench, tap slices into the driver, post 0 to 22, main 63 - post, schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - max_db
     - 10.24
     - 10.12
     - 10.25
   * - largest_step_db
     - 0.78
     - 0.69
     - 0.81
   * - smallest_step_db
     - 0.31
     - 0.35
     - 0.30

The ``deemphasis`` bench (``benches/deemphasis.py``) drives the three tap slices (mux, predriver
and fai) with static CMOS data, the mux clocks held high, into the driver, the tap DACs, the
pads and a 50 ohm far end. The de-emphasis of each code is -20*log10 of the steady swing (post
bit equal to the main bit) over the transition swing (post bit opposite), both read at DC. The
largest step is the last one (post 21 to 22), whose ideal value is 0.87 dB. A first version of
the bench drove the driver gates from bench sources and gave nearly the same figures.

.. list-table:: Bias start-up from a 1 ns supply ramp with ``bias_en`` high (``bias_startup``)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``vbn_mux`` settled (V)
     - 0.330
     - 0.324
     - 0.328
   * - ``vbn_pd`` settled (V)
     - 0.364
     - 0.362
     - 0.361
   * - ``vbn_fai`` settled (V)
     - 0.537
     - 0.559
     - 0.524
   * - ``vbn_dac`` settled (V)
     - 0.435
     - 0.456
     - 0.425
   * - ``vbn_mux`` within 2 % (ns)
     - 48
     - 65
     - 33
   * - ``vbn_pd`` within 2 % (ns)
     - 50
     - 68
     - 34
   * - ``vbn_fai`` within 2 % (ns)
     - 58
     - 89
     - 39
   * - ``vbn_dac`` within 2 % (ns)
     - 43
     - 62
     - 30
   * - main tail current within 2 % (ns)
     - 45
     - 66
     - 31
   * - 2-fin tail on a disabled bias, worst line (nA)
     - 0.28
     - 2.67
     - 0.15

The settled values are the operating point at full supply. The main tail current must be
within 2 % in at most 200 ns at every corner, which is the bring-up wait (``bias_settle``)
that the sequencer should allow.

The ``bias`` bench (``benches/bias.py``) feeds the three tap slices, at static data with the
mux clocks high, the three tap DACs (main at 63) and the driver into its pads and a 50 ohm far
end. It prints the operating point of every line, replica and tail, each tail's gm/gds from
the device's own gm and gds, the room of each amplifier output to its common source and to vdd,
the threshold spread, the start-up from a 1 ns supply ramp and the ring ratio after current
kicks of 50 uA for 30 ps of either sign on each line. Runs of commit 88c9ab8 through
``signoff sim``, the crossings through ``benches/design.toml``. At all 32 crossings of
``make crossed`` on commit 4d9c701 (``doc/corners_bias.rst``, schematic) every bias row holds:
the lowest tail gm/gds is 3.97 and the lowest mux swing 0.338 V, both at ss, 105 C, 0.665 V,
passives -15 %, the lowest amplifier margin 0.058 V at the same crossing, and the largest ring
ratio 0.068 at ff, 0 C, 0.735 V, res +15 %, cap -15 %.

.. list-table:: Bias lines into the three tap slices, the DACs and the driver (``bias`` bench, schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ff, 0 C, 0.735 V, res +15 %
     - ss, 105 C, 0.665 V, res -15 %
   * - ``vbn_mux`` (V)
     - 0.333
     - 0.327
     - 0.330
     - 0.312
     - 0.359
   * - ``vbn_pd`` (V)
     - 0.371
     - 0.370
     - 0.367
     - 0.343
     - 0.407
   * - ``vbn_fai`` (V)
     - 0.537
     - 0.559
     - 0.524
     - 0.468
     - 0.633
   * - ``vbn_dac`` (V)
     - 0.435
     - 0.456
     - 0.425
     - 0.388
     - 0.608
   * - mux replica swing (V)
     - 0.366
     - 0.342
     - 0.385
     - 0.387
     - 0.338
   * - main mux swing a side (V)
     - 0.366
     - 0.342
     - 0.385
     - 0.387
     - 0.338
   * - predriver replica I·R (V)
     - 0.432
     - 0.403
     - 0.455
     - 0.457
     - 0.400
   * - main predriver swing a side (V)
     - 0.390
     - 0.364
     - 0.407
     - 0.401
     - 0.365
   * - DAC replica drop (V)
     - 0.272
     - 0.255
     - 0.287
     - 0.288
     - 0.247
   * - main mux tail (V)
     - 0.209
     - 0.178
     - 0.235
     - 0.261
     - 0.140
   * - main mux tail gm/gds
     - 21.8
     - 11.6
     - 27.1
     - 34.9
     - 4.0
   * - main predriver tail (V)
     - 0.216
     - 0.203
     - 0.232
     - 0.242
     - 0.191
   * - main predriver tail gm/gds
     - 14.8
     - 9.6
     - 18.2
     - 25.0
     - 5.1
   * - lowest tail gm/gds (row ``bias_tail_gain``)
     - 14.8
     - 9.6
     - 18.2
     - 25.0
     - 4.0
   * - lowest amplifier margin to a rail (V)
     - 0.148
     - 0.126
     - 0.163
     - 0.173
     - 0.058
   * - worst ring ratio (row ``bias_line_ring``)
     - 0.054
     - 0.031
     - 0.066
     - 0.068
     - 0.025
   * - slowest line within 2 % after the ramp (ns)
     - 58
     - 89
     - 39
     - 45
     - 138
   * - main tail current, DAC at 63 (mA)
     - 11.91
     - 9.48
     - 14.88
     - 11.25
     - 12.03
   * - main current, 3 sigma (%)
     - 6.9
     - 5.2
     - 8.0
     - 12.0
     - 2.1
   * - mux swing, 3 sigma (%)
     - 8.5
     - 7.0
     - 9.0
     - 10.5
     - 5.0
   * - predriver swing, 3 sigma (%)
     - 7.6
     - 5.8
     - 8.2
     - 10.4
     - 4.3
   * - bias block supply (mA)
     - 2.04
     - 1.68
     - 2.53
     - 1.87
     - 2.30

.. list-table:: Tap code step, main 31 to 32 (``driver_code_step``)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - tail current within 1 % after the register edge (ns)
     - 2.3
     - 0.9
     - 2.1
   * - ``vbn_dac`` dip (mV)
     - 30.2
     - 27.5
     - 34.5

.. list-table:: Supply current at tt (``driver_op``)
   :header-rows: 1

   * - block
     - current
   * - driver (on-die terminations)
     - 6.22 mA, plus 6.22 mA drawn through the far end
   * - tap DACs (code inverters)
     - 6 nA
   * - bias
     - 1.44 mA with one-unit mux and predriver replicas (0.23 mA before the replica bias);
       2.04 mA with two-unit replicas (``bias`` bench, commit 88c9ab8; ``driver_op`` not rerun)
   * - pad_esd, both pads
     - 29 nA
   * - decap
     - none at DC

.. list-table:: Package resonance (``driver_decap_q``)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - Q
     - 1.36
     - 1.05
     - 1.77
   * - peak impedance (ohm)
     - 3.07
     - 2.68
     - 3.75
   * - resonance (MHz)
     - 575
     - 598
     - 583

Q is the geometric centre of the half-power points of the supply impedance over their spacing.
