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
     - 819
     - 63
   * - post pair
     - 403
     - 31
   * - pre pair
     - 195
     - 15

Every pair has 13 fins a unit, so the three tails sit near the same voltage at full code and
the DAC replica copies four units of the pair (52 fins). The gates swing from near vdd
down to vdd - 0.35 V. The on device has its gate at the predriver's high level, which is 40 to
50 mV under vdd, and the tail settles one gate-source voltage below that. With the real
predriver this is 0.187 V at tt and 0.148 V at ss (``predriver`` bench, run folders
``/work/runs/tail/f13_predriver_*``, schematic).

The pair size is set by the tail headroom at ss. There the on device needs 0.57 V of
gate-source voltage at 21 uA a fin and 0.50 V at 13.5 uA a fin (``driver_op``, gates at vdd).
Pairs of 7.6 fins a unit left the main tail at 0.080 V at ss with the real predriver. Pairs
of 12 fins a unit gave the main predriver 1.6 times the gate load (its bandwidth went from 27.9
to 17.6 GHz at tt) and held the tail until the bias loops delivered their full current. The
static main tail at ss then fell to 0.135 V, and its 3-sigma headroom after the edge dip to
0.090 V. At 13 fins a unit the static tail is 0.148 V and the headroom 0.104 V at ss, and the
predriver bandwidth falls from 13.8 and 13.9 GHz to 12.8 GHz at tt and ss (``mismatch`` and
``predriver`` benches, schematic, runs listed in the design note "Tails lower once the bias
holds its targets").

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

On the committed circuits (256-fin cells, 13-fin pairs) the capacitor is no longer what sets
the tap weights. In the clean-clone CI run of commit 3e2ec9a (model, built on transistor pulse
runs) ``tap_weight_deviation`` reads 17.1, 20.0 and 15.3 % at tt, ss and ff, and main's cells
deliver 13.0, 21.6 and 12.6 % less a unit at code 63 than at code 1 at DC
(``dc_main_compression_pct``). A unit cell in weak inversion keeps gm/gds well above 3 but
its current still follows its drain at about 0.6 to 0.8 per volt, and the linear solve of the
three pulse runs puts that code dependence on pre and post. On the 96-fin scratch cells above
the capacitor's share was 0.6 % at tt (8.27 against 7.67 %); on the 256-fin cells it was not
run. Both rows stay listed
(pending rows ``tap_weight_deviation`` and ``dac_code_compression``).

Tap DAC
-------

Each DAC has 63 unit cells of 256 fins, grouped so that bit ``ck`` drives 2^k of them through
one shared gate line. The unit current is about 190 uA at tt and 210 uA at ss with passives at
-15 %, so a cell runs at 0.8 uA a fin. At ss, 105 C, 0.665 V with passives at -15 % the main
tail at code 63 sits at 0.076 V, and the cells must stay current sources there (gm/gds at least
3, row ``bias_dac_cell_gain``). Cells of 16 fins at 12 uA a fin read 0.24 there, and cells of
96 fins 1.65 (design note "DAC unit cells that were not current sources"). The DAC is monotonic by construction because the cells are identical and
a larger code only adds cells. A cell is switched at its gate rather than in its drain: a
transmission gate connects the gate line to ``vbn_dac`` when the bit is high, and a small NMOS
pulls it to vss when the bit is low. The gate line draws no DC current, so every on cell sees
exactly ``vbn_dac`` and carries the replica's unit current, and no switch sits in series with
the tail where the headroom is smallest.

Every step of the tail couples onto the gate lines through the cells' gate-drain capacitance,
and the cells run in subthreshold, where 1 mV of gate moves their current by about 2.5 %. The
transmission gates are therefore scaled with the bit, 4 fins of NMOS and 4 of PMOS a cell (128
each for bit 5), so that every on gate line sits on ``vbn_dac`` through the same small
resistance. ``vbn_dac`` itself rests on a 1024-fin diode carrying 0.75 mA at tt, which brings it
back within 0.3 ns of an 85 mV step of the main tail. With 4-fin transmission gates on every bit
and a 64-fin diode, an 85 mV step of the main tail (the start of a pulse run, from the balanced
operating point) left the main current 20 % high 1 ns later, and the lane's pulse runs did not
settle (scratch deck at tt, run folder ``/work/runs/gates/probe``, schematic, and design note
"DAC gate lines kicked by the tail"). The line keeps its 0.1 pF. A large
capacitor lowers the kick but holds the charge until the loop removes it, nanoseconds later.

The post DAC ties ``c5`` low and the pre DAC ties ``c4`` and ``c5`` low. Their unused cells stay
off and only add drain capacitance to their tails.

A code change settles within a few nanoseconds. When the main code steps from 31 to 32 (five
cell groups off, the 32-cell group on), ``vbn_dac`` dipped by 30 mV with the 16-fin cells while
the new gate line charged, and the line's 8-fin diode brought it back. The tail current was
within 1 % of its new value 2.3 ns after the register edge at tt (``driver_code_step``,
schematic). These figures are of the 16-fin cells. The 256-fin cells load the gate lines 16
times as much and the line now has a 1024-fin diode, and ``driver_code_step`` has not been rerun.
Codes are loaded by the sequencer while the driver is idle, so a step many times slower would
still be inside the time the logic allows.

Note that the unit current is not constant with code. A tail carrying fewer units sits
higher, and the cells have a finite output resistance. The ``bias`` bench steps the main code
with the real predriver on the gates and reads the current a unit against that at 63.

.. list-table:: Main current a unit against code (``bias`` bench, run folders ``/work/runs/cells/f1_bias_*`` and ``/work/runs/cells/f2_bias_*``, schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ff, 0 C, 0.735 V, res +15 %
     - ss, 105 C, 0.665 V, res -15 %
     - ss, 0 C, 0.665 V, res -15 %
   * - code 10 (uA)
     - 209.1
     - 178.7
     - 257.5
     - 187.8
     - 273.7
     - 249.2
   * - code 20 (uA)
     - 204.3
     - 173.6
     - 251.6
     - 183.9
     - 264.3
     - 242.6
   * - code 30 (uA)
     - 200.5
     - 169.7
     - 246.9
     - 180.9
     - 255.6
     - 236.7
   * - code 31 (uA)
     - 200.1
     - 169.3
     - 246.4
     - 180.7
     - 254.7
     - 236.1
   * - code 32 (uA)
     - 199.7
     - 168.9
     - 246.0
     - 180.4
     - 253.7
     - 235.4
   * - code 42 (uA)
     - 196.2
     - 165.2
     - 241.6
     - 177.8
     - 242.9
     - 229.0
   * - code 50 (uA)
     - 193.4
     - 162.1
     - 238.1
     - 175.8
     - 231.6
     - 222.8
   * - code 63 (uA)
     - 188.4
     - 156.1
     - 231.8
     - 172.5
     - 208.8
     - 209.3
   * - largest deviation from code 63 (%)
     - 11.0
     - 14.5
     - 11.1
     - 8.9
     - 31.1
     - 19.1
   * - lowest DAC cell gm/gds at code 63
     - 35.58
     - 17.85
     - 41.76
     - 47.73
     - 4.18
     - 10.53

This shrinks the de-emphasis a little (10.30 dB at post code 22 at tt against the ideal
10.41 dB) but keeps it monotonic.

Tap weights
-----------

Every tap is built from the same unit, 13 fins of pair and a 256-fin DAC cell, so the taps
deliver the same level per unit when their pairs run at the same current density. The unit
current is not constant with code, though. A tap's tail sits one pair gate-source voltage
under the predriver's high level, so it falls as the pair carries more units, and below about
0.25 V at ss the unit cells leave saturation. The first table gives each tap on its own
(``benches/tap_levels.py --corner C``, DC, tap slices, driver, DACs, bias, pads, channel and
far end, schematic). The tables of this section are of the 16-fin cells, the 12-fin pairs and
the bias before its loops held their targets, and they have not been rerun since.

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

The bias block holds four loops of one structure. A divider sets a reference at 0.6 vdd. An
amplifier compares it with a node on a replica resistor and drives a PMOS source into a
diode-connected NMOS whose gate is the output line, and the line sets the replica's tail. The
loop therefore holds a fixed share of vdd across the replica resistor, and since that resistor
is an IP resistor the current follows vdd and the resistor corner.

The ``vbn_mux`` and ``vbn_pd`` replicas are one size unit of the half-circuit that they bias:
the load resistor, the data device with its gate at vdd, the clock switch closed for the mux,
and the tail. Each replica tail therefore sits at its consumers' own drain voltage, and every
consumer tail copies the replica's current even where the stack leaves it little room. The
swing that a loop sets is the consumers' swing. The replica resistor is tapped so that all
amplifiers compare with the same 0.6 vdd and keep the input common mode that gives them room
(design note "Bias amplifier out of headroom"). The tap sits at 963 of the mux replica's
1.3 kohm, so the mux swings 0.54 vdd a side, and at 938 of the predriver replica's 1.5 kohm, so
the predriver replica's I·R is 0.64 vdd. The fai across the consumers' outputs and their input
gates under vdd leave the predrivers about 0.9 of that, 0.400, 0.380 and 0.417 V a side at tt,
ss and ff. Both targets are set by the swing rows at 3 sigma of the mismatch bench (document
"Mismatch of the driver's cells"). Two-unit replicas were needed while the loop amplifiers held
their taps 7 to 12 mV off the reference. With that error gone (see below) one-unit replicas
leave 0.319 V for the mux and 0.351 V for the predriver at 3 sigma at ss, against 0.3 and
0.33 V (``mismatch`` bench, run folder ``/work/runs/cells/f1_mismatch_ss``, schematic).

``vbn_fai`` stays a plain current reference. Its replica is an 8-fin tail at 0.6 vdd of drain,
whose current times 2.8 kohm is held at 0.4 vdd, and the fai tails, 2 fins a unit, copy its gate
voltage at the same density. At one fin a unit the line sat 32 mV under vdd at ss, 105 C,
0.665 V with passives at -15 %, and its loop lost its gain (design note "DAC and fai loops out of
regulation at ss with resistors low").

The DAC loop holds four unit cells under four units of the driver pair (48 fins) with their
drop across the nominal 367.5 ohm at 0.4 vdd. The pair's gate is not at vdd. It comes from a
copy of the predriver's high level, the level of the driver's on gate, which hangs under vdd by
the predriver load times the current of the off input device and of the fai's output pair on
that side. The copy is two predriver loads (750 ohm) carrying two units of the off input device,
with its gate on the mux replica's low output and its source on the predriver replica's tail,
and the port current of two fai units, 6 fins on ``vbn_fai`` under a 12-fin copy of the fai's
output device that holds their drain near the fai tails' own. It sits within 0.4, 2.3 and
4.9 mV of the on gate at tt, ss and ss, 105 C, 0.665 V, passives -15 % (scratch runs of the
bench's operating point, schematic), so the replica's cells run at the main tail's drain voltage
and the main cells copy them (design note "DAC unit cells that were not current sources").

.. list-table:: Replicas (``bias`` bench at tt, run folder ``/work/runs/cells/f1_bias_tt``, schematic)
   :header-rows: 1

   * - output
     - replica
     - scale
     - current at tt
     - consumers
   * - ``vbn_mux``
     - 52-fin data device, 32-fin clock switch, 64-fin tail, 1.3 kohm
     - one mux unit (main is 5)
     - 0.288 mA
     - 10 units of mux tail (640 fins)
   * - ``vbn_pd``
     - 52-fin input device, 40-fin tail, 1.5 kohm
     - one predriver unit
     - 0.296 mA
     - 10 units of predriver tail (400 fins)
   * - ``vbn_fai``
     - 8-fin tail, 2.8 kohm
     - 8 fai tail fins
     - 0.099 mA
     - fai tails, 80 fins
   * - ``vbn_dac``
     - four 256-fin unit cells under a 48-fin copy of the driver pair, 367.5 ohm, gate at the
       copy of the predriver's high level
     - four DAC units of 63 a tap
     - 0.755 mA
     - the three tap DACs

The lines carry 0.1 pF each. The diodes have 12 fins on ``vbn_mux``, 8 on ``vbn_pd`` and
``vbn_fai`` and 1024 on ``vbn_dac``, which keeps the lines' own impedance low enough that a current
kick from the consumers dies out within 1 ns, while the loop around the replica stays slow
enough not to ring (design note "Bias lines ringing after a kick"). The ``vbn_dac`` diode is
sized for the DAC cells' gate-drain charge (design note "DAC gate lines kicked by the tail"),
and the bench kicks that line with 200 uA instead of 50 uA, since a 50 uA kick moved it by less
than the 1 mV that a ring ratio needs at ff. The mux, predriver and DAC amplifier outputs carry
10 pF and the fai amplifier's 5 pF. The loops are compensated at ff,
0 C, 0.735 V with resistors at +15 %, where the gain from tail gate to replica drop is highest.

Each PMOS source runs at the current density of its amplifier's mirror devices, so the
amplifier output rests at the mirror diode's voltage and the tap sits on the reference to
within the amplifier's offset. Sources of 40 fins ran at 30 to 40 times the mirror's density,
the outputs sat 120 to 170 mV under the mirror, and the taps were 5 to 19 mV off (design note
"Systematic error of the bias loop amplifiers"). A source at the mirror's density is large
(768 fins for the mux and predriver lines, 384 for the fai line and 16384 for the DAC line), and
its drain adds to the line, so the mux and predriver amplifiers run at twice the tail current of
the others (6 kohm tails) with 10 pF, which halves their sources. Every source keeps at least
0.19 V across it at the worst crossing, well out of triode.

The ``bias`` bench breaks each loop at its amplifier output with 1 GH and drives the source's
gate through 1 F, then runs an ac analysis about the closed loop's operating point. The DC gain
is the loop gain at 1 Hz, and the phase margin is read where the gain falls through 1.

.. list-table:: Bias loops (``bias`` bench, run folders ``/work/runs/cells/f1_bias_*`` and ``/work/runs/cells/f2_bias_*``, schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ff, 0 C, 0.735 V, res +15 %
     - ss, 105 C, 0.665 V, res -15 %
     - ss, 0 C, 0.665 V, res -15 %
   * - mux loop DC gain (dB)
     - 42.4
     - 34.9
     - 43.3
     - 43.7
     - 31.7
     - 41.4
   * - predriver loop DC gain (dB)
     - 41.2
     - 33.7
     - 42.1
     - 42.7
     - 32.3
     - 41.3
   * - fai loop DC gain (dB)
     - 42.7
     - 38.6
     - 43.2
     - 43.7
     - 37.9
     - 43.4
   * - DAC loop DC gain (dB)
     - 43.3
     - 34.2
     - 44.3
     - 44.6
     - 30.9
     - 42.2
   * - mux loop phase margin (degrees)
     - 84.9
     - 88.2
     - 82.4
     - 81.7
     - 89.6
     - 86.7
   * - predriver loop phase margin (degrees)
     - 85.8
     - 88.8
     - 83.6
     - 83.1
     - 89.4
     - 86.5
   * - fai loop phase margin (degrees)
     - 87.9
     - 88.9
     - 87.3
     - 87.4
     - 89.0
     - 88.0
   * - DAC loop phase margin (degrees)
     - 75.7
     - 83.2
     - 70.3
     - 70.0
     - 87.2
     - 80.8
   * - mux tap minus reference (mV)
     - 0.12
     - 0.21
     - -0.04
     - -0.27
     - 1.03
     - 0.66
   * - predriver tap minus reference (mV)
     - 0.34
     - 0.61
     - 0.19
     - -0.05
     - 1.25
     - 0.79
   * - fai tap minus reference (mV)
     - 0.10
     - 0.06
     - -0.02
     - -0.22
     - 0.46
     - 0.56
   * - DAC tap minus reference (mV)
     - -0.03
     - -0.23
     - -0.20
     - -0.35
     - 0.71
     - 0.53
   * - mux PMOS source drop (V)
     - 0.366
     - 0.334
     - 0.403
     - 0.422
     - 0.297
     - 0.289
   * - predriver PMOS source drop (V)
     - 0.326
     - 0.288
     - 0.365
     - 0.390
     - 0.246
     - 0.245
   * - fai PMOS source drop (V)
     - 0.280
     - 0.238
     - 0.321
     - 0.353
     - 0.190
     - 0.190
   * - DAC PMOS source drop (V)
     - 0.451
     - 0.436
     - 0.484
     - 0.494
     - 0.416
     - 0.384

The amplifiers are sized for their offset at 25 mV/sqrt(nfin). An amplifier offset Vos moves a
loop's current by about Vos over the voltage it servoes (0.28 V across the DAC replica resistor
at tt), and the replica's own threshold error moves every copy by gm/I times that error, so the
replica's fin count weighs as much as the amplifier's. At 0.8 uA a fin the DAC cells run near
their threshold, where gm/I is about 24 /V, and a replica of two cells (512 fins) moved the main
current by 2.7 % at 1 sigma at tt on its own, against 2.1 % for the two 16-fin cells before. The
replica therefore has four cells. The DAC, mux and predriver amplifiers have 256-fin pairs and
mirrors (3.1 mV of offset at 1 sigma with the mirror), the fai amplifier 32. The ``bias`` bench
moves each bias device's threshold by its sigma in turn and sums the effects in quadrature.

The main tap current then spreads by 6.6, 5.6 and 6.8 % at 3 sigma of the bias offsets at tt,
ss and ff and by 7.5 % at ff, 0 C, 0.735 V with resistors at +15 %, where two 16-fin cells gave
12.0 % (``bias`` bench, run folders ``/work/runs/cells/f1_bias_*``, schematic). The launch swing
follows the main tap current, so it stays within ±10 % of its tt value there too. The one-unit
replicas spread the mux swing by 11.2, 8.7 and 11.9 % and the predriver swing by 9.7, 6.7 and
10.6 % at tt, ss and ff, against 8.5 and 7.6 % at tt with two units. The swing rows at 3 sigma,
which add every device of the slices, hold at all three corners (``mismatch`` bench, run folders
``/work/runs/cells/f1_mismatch_*``).

The amplifier tails are resistors, so each loop has no stable state at zero current and starts
from the supply ramp without a separate start-up circuit. With ``bias_en`` low the divider and
amplifier tails are cut, the PMOS sources are turned off and every line is clamped to vss.

The block draws 1.88 mA at tt (``bias`` bench, run folder ``/work/runs/cells/f1_bias_tt``,
schematic) against 2.04 mA with two-unit mux and predriver replicas, a two-cell DAC replica and
40-fin sources (``bias`` bench on the circuits of commit 22e80e8, run folder
``/work/runs/cells/old_bias_tt``). The one-unit replicas save 0.555 mA of replica current at tt
(0.584 mA against 1.139 mA). The four-cell DAC replica costs 0.356 mA of that back (0.755 mA
against 0.399 mA). The rest, 0.03 mA net, is the doubled mux and predriver amplifier tails,
the copy of the predriver's high level and the lower current of the DAC line's diode. The
1024-fin ``vbn_dac`` diode then brought the block to 2.62 mA at tt (``bias`` bench, run folder
``/work/runs/gates/b3_tt``, schematic). Its source has 16384 fins, so the line's clamp has 32
fins to hold the disabled line under the source's leakage.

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

All figures come from the schematic. Tables that name their run folders are from those runs,
the package resonance table is from the runs before the replica bias, and the rest are from
``signoff sim`` runs of commit 5328687 (the code step through a scratch configuration that
lists its deck). The DC benches drive the driver gates with predriver
levels (vdd and vdd - 0.35 V scaled with vdd) through 250 ohm, and load the pads with 50 ohm
per side to a termination rail at the corner's vdd. Their gate high level is therefore 40 to
50 mV above that of the real predriver, and their tails sit higher than in the lane.

.. list-table:: Operating points (``driver_op``, pre 0, main 63, post 0, run folders ``/work/runs/tail/f13_driver_op_*``, commit ff7843a, schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - launch swing (mVppd)
     - 607
     - 534
     - 685
   * - output low (V)
     - 0.396
     - 0.395
     - 0.392
   * - main tail voltage (V)
     - 0.223
     - 0.184
     - 0.249
   * - main tail current (mA)
     - 12.17
     - 10.16
     - 14.93
   * - post tail at post 22, main 41 (V)
     - 0.289
     - 0.249
     - 0.328
   * - pre tail at pre 15, main 48 (V)
     - 0.221
     - 0.182
     - 0.246
   * - gate swing a side (V)
     - 0.350
     - 0.332
     - 0.367
   * - share of the main tail on the on side (%)
     - 99.9
     - 98.9
     - 99.9
   * - output low at 66 units (V)
     - 0.381
     - 0.381
     - 0.376
   * - compression at 66 units (%)
     - -0.1
     - -0.8
     - 0.1

The 66-unit case is main 63 with post 3 on a transition, so both add on one side. Compression
is one minus the 66-unit swing over 66/63 of the 63-unit swing.

The headroom budget is judged with the real predriver gates. The ``predriver`` bench drives
the whole driver from a mux, predriver and fai slice, with its own tap DAC and the bias block,
from a supply ramp. Its main case at code 63 gives the following.

.. list-table:: Main tap at code 63 with the real predriver (``predriver``, case ``main_hi``, run folders ``/work/runs/tail/f13_predriver_*``, commit ff7843a, schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - main tail between edges (V)
     - 0.187
     - 0.148
     - 0.217
   * - lowest main tail during the edges (V)
     - 0.156
     - 0.124
     - 0.180
   * - main tail current (mA)
     - 11.87
     - 9.84
     - 14.61
   * - share of the main tail on the on side (%)
     - 99.99
     - 99.88
     - 100.00

.. list-table:: De-emphasis at the pad from DC levels (``deemphasis`` bench, tap slices into the driver, post 0 to 22, main 63 - post, run folders ``/work/runs/tail/f13_deemphasis_*``, commit ff7843a, schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - max_db
     - 10.31
     - 10.35
     - 10.28
   * - largest_step_db
     - 0.81
     - 0.80
     - 0.81
   * - smallest_step_db
     - 0.31
     - 0.32
     - 0.31

The ``deemphasis`` bench (``benches/deemphasis.py``) drives the three tap slices (mux, predriver
and fai) with static CMOS data, the mux clocks held high, into the driver, the tap DACs, the
pads and a 50 ohm far end. The de-emphasis of each code is -20*log10 of the steady swing (post
bit equal to the main bit) over the transition swing (post bit opposite), both read at DC. The
largest step is the last one (post 21 to 22), whose ideal value is 0.87 dB. A first version of
the bench drove the driver gates from bench sources and gave nearly the same figures.

.. list-table:: Bias start-up from a 1 ns supply ramp with ``bias_en`` high (``bias_startup``, run folders ``/work/runs/cells/f1_bias_startup_*``, schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``vbn_mux`` settled (V)
     - 0.334
     - 0.331
     - 0.332
   * - ``vbn_pd`` settled (V)
     - 0.374
     - 0.377
     - 0.370
   * - ``vbn_fai`` settled (V)
     - 0.420
     - 0.427
     - 0.414
   * - ``vbn_dac`` settled (V)
     - 0.249
     - 0.229
     - 0.251
   * - ``vbn_mux`` within 2 % (ns)
     - 37
     - 42
     - 26
   * - ``vbn_pd`` within 2 % (ns)
     - 39
     - 45
     - 27
   * - ``vbn_fai`` within 2 % (ns)
     - 42
     - 53
     - 29
   * - ``vbn_dac`` within 2 % (ns)
     - 52
     - 52
     - 39
   * - main tail current within 2 % (ns)
     - 58
     - 64
     - 42
   * - 2-fin tail on a disabled bias, worst line (nA)
     - 0.28
     - 3.40
     - 0.15
   * - 256-fin DAC cell on a disabled bias (nA)
     - 36.1
     - 475.2
     - 19.8

The settled values are the operating point at full supply. The main tail current must be
within 2 % in at most 200 ns at every corner, which is the bring-up wait (``bias_settle``)
that the sequencer should allow.

The ``bias`` bench (``benches/bias.py``) feeds the three tap slices, at static data with the
mux clocks high, the three tap DACs (main at 63) and the driver into its pads and a 50 ohm far
end. It prints the operating point of every line, replica and tail, each tail's and each DAC
cell group's gm/gds from the device's own gm and gds, the room of each amplifier output to its
common source and to vdd, each loop's tap minus the reference and its PMOS source's drop, the
threshold spread, the settling and the ring ratio after current kicks of 50 uA for 30 ps of
either sign on each line. A second deck breaks the loops for their DC gain and phase margin,
and a third sweeps the main code (design note "Main current against code lost at ff, 0 C").
The bench's own rows hold the DC loop gain at 20 dB or more, the DAC cells' gm/gds at 3 or
more and the largest tap error at 2 mV or less. Runs of the committed circuits through
``signoff sim``, the crossings through ``benches/design.toml``, each about 60 to 100 CPU
seconds. ``make crossed`` has not been rerun on these circuits. At ss, 105 C, 0.665 V with
passives at -15 % (both cap spreads) ``bias_tail_gain`` is missed at 2.76 on the mux tails
(design note "Tails lower once the bias holds its targets").

.. list-table:: Bias lines into the three tap slices, the DACs and the driver (``bias`` bench, run folders ``/work/runs/cells/f1_bias_*`` and ``/work/runs/cells/f2_bias_*``, schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ff, 0 C, 0.735 V, res +15 %
     - ss, 105 C, 0.665 V, res -15 %
     - ss, 0 C, 0.665 V, res -15 %
   * - ``vbn_mux`` (V)
     - 0.334
     - 0.331
     - 0.332
     - 0.313
     - 0.368
     - 0.376
   * - ``vbn_pd`` (V)
     - 0.374
     - 0.377
     - 0.370
     - 0.345
     - 0.419
     - 0.420
   * - ``vbn_fai`` (V)
     - 0.420
     - 0.427
     - 0.414
     - 0.382
     - 0.475
     - 0.475
   * - ``vbn_dac`` (V)
     - 0.249
     - 0.229
     - 0.251
     - 0.241
     - 0.249
     - 0.281
   * - mux replica swing (V)
     - 0.374
     - 0.355
     - 0.393
     - 0.395
     - 0.352
     - 0.354
   * - main mux swing a side (V)
     - 0.374
     - 0.355
     - 0.393
     - 0.395
     - 0.352
     - 0.354
   * - predriver replica I·R (V)
     - 0.443
     - 0.420
     - 0.466
     - 0.467
     - 0.417
     - 0.419
   * - main predriver swing a side (V)
     - 0.400
     - 0.380
     - 0.417
     - 0.410
     - 0.380
     - 0.384
   * - DAC replica drop (V)
     - 0.277
     - 0.263
     - 0.292
     - 0.292
     - 0.261
     - 0.262
   * - main mux tail (V)
     - 0.202
     - 0.166
     - 0.227
     - 0.253
     - 0.127
     - 0.140
   * - main mux tail gm/gds
     - 20.0
     - 9.3
     - 25.6
     - 33.7
     - 2.8
     - 6.2
   * - main predriver tail (V)
     - 0.204
     - 0.184
     - 0.220
     - 0.232
     - 0.171
     - 0.176
   * - main predriver tail gm/gds
     - 12.6
     - 6.7
     - 16.0
     - 23.0
     - 3.2
     - 5.9
   * - lowest tail gm/gds (row ``bias_tail_gain``)
     - 12.57
     - 6.68
     - 16.02
     - 23.02
     - 2.76
     - 5.88
   * - lowest amplifier margin to a rail (V)
     - 0.157
     - 0.093
     - 0.174
     - 0.166
     - 0.110
     - 0.193
   * - worst ring ratio (row ``bias_line_ring``)
     - 0.064
     - 0.042
     - 0.077
     - 0.079
     - 0.032
     - 0.055
   * - slowest line within 2 % after the ramp (ns)
     - 58
     - 63
     - 42
     - 50
     - 47
     - 63
   * - main tail current, DAC at 63 (mA)
     - 11.87
     - 9.84
     - 14.61
     - 10.87
     - 13.15
     - 13.18
   * - main current, 3 sigma (%)
     - 6.6
     - 5.6
     - 6.8
     - 7.5
     - 4.6
     - 5.4
   * - mux swing, 3 sigma (%)
     - 11.2
     - 8.7
     - 11.9
     - 14.2
     - 5.3
     - 7.9
   * - predriver swing, 3 sigma (%)
     - 9.7
     - 6.7
     - 10.6
     - 13.7
     - 4.7
     - 7.4
   * - bias block supply (mA)
     - 1.88
     - 1.56
     - 2.32
     - 1.73
     - 2.11
     - 2.08
   * - CPU (s)
     - 65
     - 60
     - 63
     - 96
     - 75
     - 106

.. list-table:: Tap code step, main 31 to 32, 16-fin cells (``driver_code_step``, not rerun)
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
     - 1.88 mA (``bias`` bench, run folder ``/work/runs/cells/f1_bias_tt``; ``driver_op`` not
       rerun for it), 2.04 mA with the two-unit replicas before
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
