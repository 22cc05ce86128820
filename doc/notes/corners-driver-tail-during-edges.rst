Main driver tail under 0.1 V during the edges at code 63
========================================================

The ``predriver`` bench drives the main tap at code 63 and prints ``tail_min_v``, the lowest
main tail voltage during the edges. In the crossed-corner runs of commit 26413c0 (schematic) it
is 0.094 V at tt and 0.088 V at the locked ss, 0.073 V at ss, 0 C and 0.665 V, and 0.069 V at
ss, 0 C, 0.665 V with ``res_scale`` at 0.85, the lowest of all 33 runs. Between edges the same
tail sits at 0.178 V at tt and 0.108 V at that last combination. The headroom budget of the
driver is 0.1 V. The lane met it at its trained codes (row ``lane_driver_tail``, 0.106 V at ss
in the clean-clone run of commit 99ca315), but no row holds the predriver bench's figure.

Two effects add up. At the gate crossing both devices of the main pair carry half the tail with
their gates about half a swing under vdd, so the common source falls further than with one side
fully on. The cold slow corner needs the most gate-source voltage for that current, so the tail
is lower at 0 C than at 105 C (0.073 against 0.088 V at 0.665 V with the locked passives),
which is temperature inversion in the pair. Resistors 15 % low then raise the tail current from
9.6 to 12.3 mA through the replica bias, which keeps the swing but lowers the tail between
edges from 0.146 to 0.108 V and its lowest point by a further 4 mV.

The DAC does not hold its current through the dip. At ss, 0 C, 0.665 V with passives at -15 %
the pair's current falls from 12.3 to 8.4 mA at the lowest point, because the cells leave
saturation. With the gates at their crossing level of about 0.45 V, the pair cannot carry
12 mA at any tail voltage near 0.1 V. DAC cells of 24 fins a unit instead of 16 (with a 6-fin
replica cell) keep more of the current there and so pull the tail lower, to 0.067 V, while
the settled current rises from 12.3 to 12.5 mA. The dip is set by the pair and the crossing
level, not by the DAC's saturation voltage.

Attempts
--------

Every attempt below is a scratch copy of the ``predriver`` bench's ``main_hi`` case (mux,
predriver and fai of size 5 into the driver, main DAC at code 63, the bias block, pad and far
end, the same sources and edges), started at 80 ns instead of 150 ns, with the circuits of
commit 94f3d1b, schematic with 1x wire. The copy reproduces the bench: 0.093, 0.088 and
0.069 V at tt, ss and ss, 0 C, 0.665 V with passives at -15 % (``x`` below), against 0.094,
0.088 and 0.069 V from the bench. Each run took 17 to 32 CPU seconds. The pad edge is the 20 to 80 % time of the pad difference on the falling
data edge, and the common-mode bump is the largest rise of the pads' mean during the edges.

.. list-table:: Main tail at code 63 (scratch copy of the ``predriver`` bench, ``main_hi``, schematic)
   :header-rows: 1

   * - change
     - corner
     - between edges (V)
     - lowest (V)
     - pad edge (ps)
     - common-mode bump (mV)
   * - none
     - tt
     - 0.177
     - 0.093
     - 14.7
     - 33
   * - none
     - ss
     - 0.145
     - 0.088
     - 17.1
     - 27
   * - none
     - x
     - 0.108
     - 0.069
     - 14.6
     - 31
   * - 1 pF on the main tail
     - tt
     - 0.177
     - 0.124
     - 15.0
     - 55
   * - 1 pF on the main tail
     - ss
     - 0.145
     - 0.109
     - 17.3
     - 41
   * - 1 pF on the main tail
     - ff
     - 0.204
     - 0.137
     - 13.1
     - 60
   * - 1 pF on the main tail
     - x
     - 0.108
     - 0.077
     - 14.4
     - 38
   * - 3 pF on the main tail
     - tt
     - 0.177
     - 0.148
     - 16.6
     - 63
   * - 3 pF on the main tail
     - ss
     - 0.145
     - 0.126
     - 18.5
     - 47
   * - 3 pF on the main tail
     - x
     - 0.108
     - 0.089
     - 14.9
     - 44
   * - 6 pF on the main tail
     - x
     - 0.108
     - 0.095
     - 15.3
     - 46
   * - 24 fins a DAC unit cell
     - x
     - 0.105
     - 0.067
     - 14.5
     - 30
   * - 16 fins a unit
     - x
     - 0.148
     - 0.087
     - 15.2
     - 34
   * - 16 fins a unit and 3 pF
     - x
     - 0.148
     - 0.118
     - 16.4
     - 58

1. A capacitor on the main tail holds the common source through the crossing, so the DAC stays
   in saturation and the pair briefly carries less. It costs no DC current, but the pads'
   common mode jumps by up to 63 mV and the edge slows. With 1 pF the figure holds at tt, ss
   and ff (0.124, 0.109 and 0.137 V) for 2 % on the edge, but at ``x`` it reaches only
   0.077 V, and 6 pF still leaves 0.095 V there.
2. A pair of 16 fins a unit (1008 fins for main, the next size that the quarter-unit replica
   copies exactly, with a 4-fin copy in the replica) lowers the gate-source voltage and lifts
   the settled tail at ``x`` from 0.108 to 0.148 V, for 3 % more tail current (12.7 against
   12.3 mA). The lowest point moves only from 0.069 to 0.087 V, because at the crossing the
   cells leave saturation either way. The pair's gate capacitance grows 1.33 times, and the
   ac bandwidth of the main case falls from 13.6 to 10.2 GHz at tt and ss (same copy,
   ac of the gate difference over the mux output), under the 12 GHz of ``predriver_bandwidth``.
3. Both together reach 0.118 V at ``x``, the only change tried that holds the budget there,
   with the bandwidth loss of attempt 2 and an edge 12 % slower than without either change.

These attempts left the driver, the DAC and the bias unchanged. The crossing level is set by the predriver's
high level and swing, which the ``predriver_swing`` row (at least 0.33 V a side) and the
resized predriver fix. A mend at ``x`` needs either a higher crossing level from the predriver
or a larger main pair with a predriver resized for it. The 1 pF tail capacitor is the cheapest
step for the locked corners, but it was not run in the lane, so its effect on the eye and on
``lane_driver_tail`` is not known. The lane's own miss at ``x`` (0.085 V at its trained
codes, ``crossed_lane_driver_tail``) comes from the same crossing, and the lane was not rerun
for any of these attempts.

Fitted
------

The two-unit mux and predriver replicas raised the predriver swing a side from 0.347 to
0.364 V at ss (driver document, section "Bias"), which lowered the crossing level: without a
capacitor the lowest main tail at code 63 fell to 0.092, 0.088 and 0.104 V at tt, ss and ff,
and the lane's lowest main tail at ss fell from 0.1147 to 0.1052 V (``signoff sim`` of the
``predriver`` and ``lane`` benches on the working tree before commit 88c9ab8, schematic). The
main pair now carries 2 pF of tail capacitor (32 fF a unit; commit 88c9ab8 had it on pre and
post too, which were taken off since). The lowest main tail at code 63
is then 0.138, 0.120 and 0.154 V at tt, ss and ff, and 0.0786 V at ``x`` (``predriver``
bench through ``benches/design.toml`` on commit 88c9ab8, schematic), still under 0.1 V there.
With 1 pF it was 0.122 and 0.109 V at tt and ss, whose dips of 0.055 and 0.037 V left the
mismatch bench's 3 sigma headroom at ss under its 0.1 V. The predriver bandwidth at tt is
14.19 GHz with and without the capacitor.

In the lane at ``x`` (``signoff sim`` through ``benches/design.toml`` on commit 88c9ab8, with
the capacitors on all three tails, schematic) the capacitor lifts the lowest main tail at the trained codes from 0.085 to
0.101 V, but the lowest pad falls from 0.326 to 0.306 V, under the 0.32 V of
``lane_output_low``: with the tail held through the crossing both sides of the pair draw more,
and both pads dip. At the locked corners the lowest pad is 0.350 V at tt and 0.353 V at ss
(0.376 V at ss without the capacitor).

Without the capacitor, on saturated DAC cells
---------------------------------------------

The saturated DAC cells planned for the tap DAC (96 fins a unit at about 2 uA a fin, with a
replica ``Ndrep`` of 192 fins) keep their current when the tail dips, so the pair is pushed
further down through the gate crossing than with the triode cells above.
The runs below take ``Cmain`` out of a scratch copy of the circuits of commit 4fd19d2 with
that DAC (``Ncell0`` to ``Ncell5`` at 96 to 3072 fins, ``Ndrep`` at 192 fins, ``Ndcas``
unchanged). Each is the ``predriver`` bench itself (``signoff sim``, schematic, one corner a
run, 119 to 172 CPU seconds), with the run folders under ``/work/runs/pulse/``. The lowest
tail is ``tail_min_v`` and the bandwidth ``bandwidth_ghz``. The current is
``current_ma``, the predriver and fai current of the three slices at their highest codes,
which is 3.854 mA at tt without a change. ``x0`` and ``x105`` are ss at 0.665 V with
passives at -15 %, at 0 and 105 C (``benches/design.toml``).

.. list-table:: Main tail at code 63 on saturated DAC cells (``predriver`` bench, schematic)
   :header-rows: 1

   * - change
     - corner
     - between edges (V)
     - lowest (V)
     - bandwidth (GHz)
     - current (mA)
     - run folder
   * - none
     - tt
     - 0.169
     - 0.104
     - 13.70
     - 3.854
     - ``a0_pd_tt``
   * - none
     - ss
     - 0.135
     - 0.087
     - 13.61
     - 3.087
     - ``a0_pd_ss``
   * - none
     - ff
     - 0.197
     - 0.126
     - 14.11
     - 4.834
     - ``a0_pd_ff``
   * - none
     - x0
     - 0.092
     - 0.054
     - 16.97
     - 4.099
     - ``a0_pd_ss_t0_v665_r85_c85``
   * - none
     - x105
     - 0.088
     - 0.062
     - 17.33
     - 3.999
     - ``a0_pd_ss_t105_v665_r85_c85``
   * - 2 pF on the main tail (today's driver)
     - tt
     - 0.169
     - 0.137
     - 13.70
     - 3.854
     - ``mcap_pd_tt``
   * - 2 pF
     - ss
     - 0.135
     - 0.112
     - 13.61
     - 3.087
     - ``mcap_pd_ss``
   * - 2 pF
     - ff
     - 0.197
     - 0.159
     - 14.11
     - 4.834
     - ``mcap_pd_ff``
   * - 2 pF
     - x0
     - 0.092
     - 0.068
     - 16.97
     - 4.099
     - ``mcap_pd_ss_t0_v665_r85_c85``
   * - 2 pF
     - x105
     - 0.088
     - 0.070
     - 17.33
     - 3.999
     - ``mcap_pd_ss_t105_v665_r85_c85``
   * - 1: main pair of 16 fins a unit (1008)
     - tt
     - 0.204
     - 0.127
     - 10.08
     - 3.854
     - ``a1_pd_tt``
   * - 1
     - ss
     - 0.170
     - 0.110
     - 10.08
     - 3.087
     - ``a1_pd_ss``
   * - 1
     - ff
     - 0.229
     - 0.150
     - 10.38
     - 4.834
     - ``a1_pd_ff``
   * - 1
     - x0
     - 0.124
     - 0.072
     - 12.27
     - 4.099
     - ``a1_pd_ss_t0_v665_r85_c85``
   * - 1
     - x105
     - 0.115
     - 0.081
     - 12.64
     - 3.999
     - ``a1_pd_ss_t105_v665_r85_c85``
   * - 2: as 1, with the predriver 4/3 as wide (1.13 kohm, 69 and 53 fins a size unit)
     - tt
     - 0.212
     - 0.133
     - 12.55
     - 4.797
     - ``a2_pd_tt``
   * - 2
     - ss
     - 0.178
     - 0.116
     - 12.67
     - 3.854
     - ``a2_pd_ss``
   * - 2
     - ff
     - 0.237
     - 0.155
     - 12.87
     - 6.002
     - ``a2_pd_ff``
   * - 2
     - x0
     - 0.130
     - 0.076
     - 15.51
     - 5.150
     - ``a2_pd_ss_t0_v665_r85_c85``
   * - 2
     - x105
     - 0.119
     - 0.084
     - 16.12
     - 5.028
     - ``a2_pd_ss_t105_v665_r85_c85``
   * - 3: predriver loads of 1.4 kohm a size unit instead of 1.5, main pair unchanged
     - tt
     - 0.172
     - 0.117
     - 14.21
     - 3.899
     - ``a3_pd_tt``
   * - 3
     - ss
     - 0.138
     - 0.097
     - 14.15
     - 3.127
     - ``a3_pd_ss``
   * - 3
     - ff
     - 0.200
     - 0.141
     - 14.58
     - 4.889
     - ``a3_pd_ff``
   * - 3
     - x0
     - 0.093
     - 0.062
     - 17.72
     - 4.157
     - ``a3_pd_ss_t0_v665_r85_c85``
   * - 3
     - x105
     - 0.090
     - 0.068
     - 18.10
     - 4.060
     - ``a3_pd_ss_t105_v665_r85_c85``

With saturated cells and no capacitor the tail is under 0.1 V even between edges at ``x0``
and ``x105`` (0.092 and 0.088 V), and the lowest point there is 0.054 V. The 2 pF capacitor
of today's driver holds the lowest point at 0.137, 0.112 and 0.159 V at tt, ss and ff (dips
of 0.032, 0.023 and 0.038 V), but lifts it at ``x0`` only to 0.068 V, against 0.0786 V with
the triode cells, because it cannot hold the tail above its level between edges.

1. A pair of 16 fins a unit lowers the gate-source voltage and raises the tail by 27 to 35 mV
   between edges and 18 to 24 mV at the lowest point, but its gate load takes the bandwidth
   to 10.1 GHz at tt and ss, under the 12 GHz of ``predriver_bandwidth``.
2. A predriver 4/3 as wide at the same current density keeps its swing on the same replica
   (bias block unchanged), and its lower load drops less of the fai's DC port current. The
   bandwidth comes back to 12.55 GHz at tt and the lowest tail rises a further 6 mV at tt and
   4 mV at ``x0``. It still misses 0.1 V at ``x0`` and
   ``x105`` (0.076 and 0.084 V), its current at ff (6.00 mA) is over the 5.2 mA of
   ``predriver_current``, and the 0.94 mA more at tt costs 0.041 pJ/bit at 0.7 V and
   16 Gb/s, which takes the lane's 0.9798 pJ/bit at tt (results of the closing CI run) over
   the 0.980 pJ/bit allowed. The edge over ac ratio rises to 1.64 at tt.
3. Loads 7 % lower at the same tail current shrink the swing and so raise the crossing level,
   which lifts the lowest tail by 13 mV at tt at almost no cost in current (+0.045 mA), but
   the swing at ss falls to 0.349 V and the lowest tail at ``x0`` moves only from 0.054 to
   0.062 V.

No attempt holds 0.1 V at ``x0`` and ``x105``, where the static tail of the saturated DAC
is already below it, so the capacitor stays and no lane run was made. A pair large enough for
those corners costs more predriver current than the energy figure leaves. What is left for the
crossed corners is a DAC cell that saturates at a lower drain voltage, or a source that
supplies the fai's DC port current so that the predriver's high level rises. Neither was run.
