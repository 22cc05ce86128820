Lane bench
==========

The lane bench (``benches/lane.py``) runs the whole transistor lane at one corner: the clock
receiver and tree, the divider, the CMOS serialiser and tap retimer, the three tap slices,
the driver with its tap DACs and bias, the pads and the decap, fed from the board supply
through the package path (0.5 nH and 0.2 ohm) and driving the channel into the far end
(50 ohm a side to a rail at the corner's vdd, 150 fF a side). The lane top is
``circuits/arkpeak_tx.sp``, with one supply port for each block group (section "Energy").
The bench feeds the four ports from the lane node ``vdd`` at the end of the package path,
each through its own 0 V source. The deck is written for each corner from the header and
cells that signoff hands over.

The codes and the data come from the logic. Before its transistor run the bench builds the
model on the blocks data of its corner and brings the RTL up in Icarus with its loops closed
on that model: the duty-cycle loop on the model's adjuster and detector, the tap training
against the model's PRBS7 eye as the partner's figure (``benches/model_bench.py``, the same
chain as the model bench). The blocks data are the committed ones of ``tests/cases/`` when
they were made at exactly the corner's setting and on the same circuits. The setting is the
process, temperature, supply, passive spread and wire loads that the corner's header sets,
and the circuits are a SHA-256 digest of the cells handed over, the lane top, the tap slice,
the bench parts and the wire loads, with comments, spacing and the order of the subcircuits
folded out. Otherwise, as at a crossed corner, with ``-D wire=2x`` or after a circuit change,
the bench makes the block runs itself first (section "Pulse runs for the model") and prints
``chain_blocks_committed = 0``. The model bench makes the block runs at every corner anyway.
Its own row ``blocks_committed_codes`` requires the logic to find exactly the same tap and
duty-cycle codes on the committed data as on those runs, and ``blocks_committed_pulses`` and
``blocks_committed_duty`` bound the difference of the data themselves. In a whole run the codes
of the lane are therefore the ones the logic finds on the model of that run's own block runs.
The
lane then runs with the tap codes at the logic's DAC ports and the duty-cycle code that the
loop loaded for the corner's input duty (section "Bench clock"), and sends the ``d8`` words
that the RTL's PRBS7 serialiser produced from its reseed on, followed at ss by the worst-case
patterns of section "Worst-case patterns". Port ``d8_o[i]`` of the logic drives ``d8_i`` of the lane, so the lane's ``d8``
mapping is the RTL's port order.

Sources stay at the lane's boundary. The 8 GHz clock enters through 50 ohm a side with 20 ps
edges, jittered and at the corner's input duty (section "Bench clock"). The eight ``d8`` lanes come from bench flip-flops (``circuits/bench/data_flop.sp``,
transistors) clocked from the lane's own ``clk2`` through a bench delay that places their
output edges at the routed logic's arrival time (section "Routed d8 delays"). Their D inputs
are PWL levels that change half a clk2 period away from the flop clock's capture edges. The
divider reset is released at 210 ps through 200 ohm. The code pins and ``bias_en`` are tied
to ground or to the supply port of their block's group, so that no current leaves ``vdd``
past the meters.

Routed d8 delays
----------------

In the chip, ``d8`` comes from flops of the logic on the ``clk2g`` tree, which the divider's
``clk2`` drives. Each ``d8`` bit therefore arrives at the lane after the tree's insertion
delay, the flop's clock to output and the output path. The flow writes these arrivals for
the routed logic to ``flow/routed_delays.json``, in ps after the ``clk2`` edge at the
divider output, as a latest and an earliest value for each bit at the slow, fast and typical
library corners, with the clock latency to the ``d8`` flops.

The bench reads the process from the model file that the corner header includes, so a
crossed corner takes the delays of its process. Every bit is launched at one time, the worst
of the eight values of the bound in the table below.

.. list-table::
   :header-rows: 1

   * - lane process
     - routed corner
     - bound
     - reason
   * - ss
     - slow
     - latest of the eight ``d8_max_ps``
     - setup side of the window, with the slowest logic
   * - ff
     - fast
     - earliest of the eight ``d8_min_ps``
     - hold side of the window, with the fastest logic
   * - tt
     - typical (slow if the file has none, with a message)
     - latest of the eight ``d8_max_ps``
     - as at ss

The CMOS path takes ``d8`` between 3 ps and 471 ps after the ``clk2`` rising edge (the CMOS
path page, section "d8 arrival window"), and the flow constrains the arrival to 15 ps to
450 ps. The routed file in the repository gives launches of 276.6 ps at ss, 111.2 ps at ff
and 186.4 ps at tt, and the figures quoted on this page and on the supply page were taken
with it.

One launch time serves all eight bits because eight separate times cost more than the
spread is worth. Three 64-bit lane decks at tt, written by ``lane.write_deck`` and run
outside signoff (schematic, codes pre 0, main 44, post 19, packaged supply), took 3101 time
points with the flops clocked straight from ``clk2``, 3227 with one launch at 185.5 ps and
4060 with the eight typical arrivals. The routed spread of the eight bits is 6 ps at tt and
11 ps at ss, which is small against the window.

The delay is bench-side and sits in front of the flops, not between IP blocks. ``clk2`` is
read by an XSPICE ``adc_bridge`` (thresholds 0.4 and 0.6 vdd) and comes back through a
``dac_bridge`` with 15 ps edges as the flop clock, and the PWL data moves by the same delay. The bridge delay is the
launch time less the bench flop's own clock to ``d8`` delay into the ``mux_8to4`` input (12,
14 and 10 ps at tt, ss and ff, measured in the same decks). Because the flops no longer load
``clk2``, a stand-in of the same gate load, 16 fins a side (``circuits/bench/clock_load.sp``),
hangs on it. The adc_bridge acts at the first time point past its threshold, which adds up
to a time step of jitter to the launch.

Note that ngspice lowers ``trtol`` from 7 to 1 for the whole deck once it holds an XSPICE
device, which tightens the time step everywhere in the lane and not only at the bridges. The
first decks with the bridges took 3980 time points where 3101 had done. The deck therefore
sets ``.option xtrtol=7``, which keeps the default that every lane run before had. The
thresholds were first 1 mV either side of vdd/2, and with them both supply runs at ff stopped
with "Timestep too small" 2.5 ps after a ``clk2`` rising edge. With thresholds at 0.4 and
0.6 vdd the packaged run went through but the stiff one still stopped there, and so did runs
with 20 ps bridge edges or thresholds at 0.3 and 0.7 vdd. The bridge therefore senses
``clk2`` through an RC of 1 kohm and 0.5 fF (0.5 ps), and the stiff run at ff then finished
(design note "Lane stopped at a clk2 edge behind the XSPICE delay").

The bench measures every ``d8`` edge over the compared bits against the ``clk2`` rising edge
before it and prints the earliest and latest as ``d8_arrival_min_ps`` and
``d8_arrival_max_ps``, next to ``d8_launch_ps``, the routed range of the eight bits
(``d8_routed_min_ps``, ``d8_routed_max_ps``), the clock latency (``d8_clock_latency_ps``)
and ``d8_delays_stand_in``. It fails when a measured edge lies more than 10 ps from the
launch time, and when the delays file is missing, is not JSON, lacks ``generated_by``, has a
corner without eight positive numbers in each bound or a clock latency, has a ``d8_min_ps``
above its ``d8_max_ps``, or has no corner for the process. ``--delays PATH`` reads another
file in place of the flow's.

Bench clock
-----------

The bench clock is a PWL pair that moves every edge by its own Gaussian draw of 0.2 ps rms,
from numpy's ``default_rng`` with the fixed seed 1 (``JITTER_RMS`` and ``JITTER_SEED`` in
``benches/lane.py``). The same seed gives the same edges on every run. The falling edges of
``ckp`` keep the times of the former 50 % pulse, and each rising edge follows its fall by the
low share of the 125 ps period, so the input duty is the share of the period that ``ckp`` sits
above ``ckn``, as in the duty-cycle benches.

.. list-table::
   :header-rows: 1

   * - process
     - input duty
     - duty-cycle code
   * - tt
     - 50 %
     - loaded by the logic's loop on the model at 50 %
   * - ss
     - 42 %
     - loaded by the logic's loop on the model at 42 %
   * - ff
     - 58 %
     - loaded by the logic's loop on the model at 58 %

The duty-cycle plant of the model (``model/dcc.py``) shifts the adjuster's curve to the input
duty from the stepped runs at 42, 50 and 58 % that every blocks data holds, and the chain
closes the logic's loop on that plant (``model_bench.train(..., input_pct=...)``). The lane
therefore runs with the code that the logic finds for its own input, and the corrected clock
is what its clock tree, divider and serialiser see. Each of ss and ff runs one input duty and
not both, because a lane run costs minutes and a second duty would double it. A crossed corner
takes the duty of its process. With ``--taps`` the bench has no loop to find a code, so the
clock stays at 50 % with duty-cycle code 32, jittered.

Bits and measurements
---------------------

The bench sends 272 bits, 34 words of the RTL's PRBS7 serialiser, ``word[0]`` first (at ss
the worst-case patterns follow), and compares the last 256 at the far end with the standard
x^7 + x^6 + 1 sequence seeded with all ones (``benches/prbs.py``), not with what the RTL sent,
so a wrong bit order anywhere from the generator to the pad shows as errors. ``rtl_stream_errors`` counts the RTL's bits that differ
from that sequence before any transistor runs. ``benches/measure.py`` finds the latency and the
sampling phase by correlating the far-end difference with the sent bits, decides each bit by
its sign, and takes the eye height (inner opening at the best phase) and width (the span of
phases at which every compared bit is right). Energy is the mean power from the board supply
and the far-end termination rail over the compared bits, over 16 Gb/s, and is broken down as
the section "Energy" describes. The bench also
prints the launch swing, the lowest pad voltage and the lowest main tail voltage over the
compared bits, the peak-to-peak of ``v(vdd)`` over the same time (``supply_ripple_mvpp``),
and the cost of the run (section "Cost"). At a locked corner it prints the lowest pad less
the value stated for the mismatch bench in ``benches/stated.py`` (``output_low_over_stated_v``,
held at or above 0 by ``lane_output_low_stated``). It prints
the codes it ran, the model's eye at the same codes over the same bits, and
``model_error_pct``, the difference of the two eye heights over the lane's. The figures of the
chain (training, duty-cycle loop, block runs) are printed with the prefix ``chain_``.

The sampling phase (``sampling_phase_ui``) is the one at which ``align_bits`` decides the
PRBS7 bits, half a UI from the mean zero crossing. Every error of the bench is counted at that
phase, while the best-height phase of the PRBS7 eye can lie anywhere along a flat eye top and
differs between lane and model.

The script fails with a message, and no figures, on a missing or garbled netlist, an ngspice
run that exits non-zero or whose log reports an abort, a run that stops short, a missing
vector, a clk2 edge within 100 ps of a data change, an energy breakdown that does not add
up, a delays file or a ``d8`` arrival that the section "Routed d8 delays" refuses, a block
run or model that can't be made, or a logic run that can't be read. A logic
that ends in a fault is not an error of the bench: the lane then runs with the codes at the
DAC ports, which are zero, and fails its rows.

Worst-case patterns
-------------------

PRBS7 never sends the bit sequences that close the eye most through the channel's long tail.
At ss, the corner where the far-end eye binds, the bench therefore sends the two patterns
that the model's peak distortion finds worst for the trained codes after the 272 PRBS7 bits
(model page, section "Worst-case patterns"). The top pattern makes the lowest one and the
bottom pattern the highest zero, at the time at which the model decides its own PRBS7 bits.
Each covers the cursors until those left outside add up to less than 1 % of the eye, so the
bits ahead of it reach its decided bit only through cursors outside the window. Zeros follow
up to a whole ``d8`` word and an all-zero last word. The bench prints each pattern to its
log with its length (``pattern_top_bits``, ``pattern_bottom_bits``), its pre- and
post-cursors and the ISI left outside, and ``pattern_bits`` for all the bits added. A crossed
corner of process ss sends them too, and tt and ff send their PRBS7 bits alone.

The patterns go onto the same bench PWL sources and flops as the logic's words, after its 34
words, and so take the same launch time and the whole CMOS path. The RTL's serialiser can send
only its PRBS generators and the core word, and the chain's logic run records PRBS7 alone.

The bench compares every pattern bit like the others and adds them to ``errors``
(``pattern_errors`` on its own), but ``bits`` counts the 256 compared PRBS7 bits alone. The
worst-pattern eye (``worst_pattern_eye_mv``) is the lowest sampled one of the top pattern less
the highest sampled zero of the bottom pattern, at the sampling phase of the PRBS7 bits. The
model takes the same figure over exactly the bits that the lane sends, with its own alignment
by the same rule, and ``worst_pattern_model_error_pct``, the difference over the model's
figure, is held to at most 10 % by the own row ``lane_worst_pattern_model``. The widths of
both are printed (``worst_pattern_eye_width_ui``, ``model_worst_pattern_eye_width_ui``) and
are not compared, because two patterns chosen at one phase are more open at every other phase.
The lowest pad over the patterns is printed as ``pattern_output_low_v`` without a row.

The figures below come from ``signoff sim signoff/arkpeak.toml lane`` on commit 9ef2191
(``/work/runs/pattern/ss1`` and ``/work/runs/pattern/ff1``, schematic, committed blocks
data, 1x wire loads). The ss patterns are both 136 bits long, 2 pre-cursors and 133
post-cursors, and with 8 zeros they add 280 bits to the 272. The top pattern is 130 zeros
followed by ``110101`` and the bottom pattern is 130 ones followed by ``001010``, the decided
bit the third from the end.

.. list-table::
   :header-rows: 1

   * - figure
     - ss
     - ff
   * - input duty, duty-cycle code
     - 42 %, 47
     - 58 %, 7
   * - tap codes pre, main, post
     - 1, 43, 19
     - 2, 44, 17
   * - PRBS7 eye, lane (mVppd, UI)
     - 125.4, 0.909
     - 166.1, 0.913
   * - PRBS7 eye, model (mVppd, UI)
     - 122.2, 0.879
     - 168.1, 0.917
   * - peak-distortion eye of the model at its decision time (mVppd)
     - 100.8
     -
   * - worst-pattern eye, lane (mVppd, UI)
     - 106.5, 0.820
     -
   * - worst-pattern eye, model on the same bits (mVppd, UI)
     - 102.2, 0.827
     -
   * - ``worst_pattern_model_error_pct``
     - 4.19
     -
   * - errors (pattern errors), bits
     - 0 (0), 256
     - 0, 256
   * - sampling phase, lane and model (UI)
     - 0.535, 0.537
     - 0.510
   * - bits sent
     - 552
     - 272
   * - ngspice CPU seconds (a bit)
     - 642.5 (1.16)
     - 390.1 (1.43)

At ss the model's worst-pattern eye is 1.4 mV above its peak-distortion eye, within the 2 mV
that the two patterns leave outside their windows. The lane's worst-pattern eye is 18.9 mV
under its PRBS7 eye, and the model's 20.0 mV under its own.

The lane runs of ``build/two_core`` in the main tree (commit 87f1a5d, the same circuits and
codes, schematic) had the clock at 50 % without jitter and duty-cycle code 32. Against them the
280 added bits cost about 350 CPU seconds at ss, where the 272-bit lane took 294. The PRBS7 eye
there was 127.2 mVppd and 0.917 UI at ss and 167.7 mVppd and 0.922 UI at ff, so the jittered
clock at 42 and 58 % with its own duty-cycle code took 1.8 and 1.6 mV and 0.009 UI off it.
At tt the jitter alone, at 50 % and code 32, took 1.5 mV and 0.008 UI off the 143.7 mVppd and
0.927 UI there (142.2 mVppd and 0.918 UI, commit 0f64171, ``/work/runs/pattern/tt1``,
schematic, 356 CPU seconds). This suggests that most of the loss at ss and ff comes from the
jitter and little from the corrected duty, though no run at ss or ff separates the two.

Settings
--------

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - lead-in bits
     - 16
   * - compared bits
     - 256
   * - maximum time step
     - 2.5 ps (Lane time step)
   * - tap codes
     - trained by the logic on the model, from the TAPS register defaults (pre 0, main 45,
       post 18)
   * - duty-cycle code
     - loaded by the logic's loop on the model for the input duty
   * - bench clock
     - 0.2 ps rms Gaussian jitter on every edge from seed 1, input duty 50, 42 and 58 % at
       tt, ss and ff
   * - worst-case patterns
     - at ss, after the PRBS7 bits, cursors left outside under 1 % of the eye

The register defaults came from a sweep of post codes on the behavioural lane with the real
channel (post 0, 8, 12 and 18 gave far-end eyes of 19, 70, 96 and 134 mV there). For design
work ``--taps PRE MAIN POST`` runs the lane with hand-set codes, duty-cycle code 32 and the
bench's own PRBS7, without the logic and the model.

Energy
------

The lane top draws its current through four supply ports, one for each block group, and the
bench meters each port with a 0 V source from the lane node ``vdd``. Every block sits in
exactly one group.

.. list-table::
   :header-rows: 1

   * - group
     - port
     - blocks
     - figure
   * - clock path
     - ``vdd_clk``
     - clk_rx with its duty-cycle adjuster, clk_buffer, divider, dcc_det
     - ``energy_clock_pj_bit``
   * - CMOS serialiser and retimer
     - ``vdd_cmos``
     - mux_8to4, mux_4to2, tap_retimer
     - ``energy_cmos_pj_bit``
   * - CML muxes and predrivers
     - ``vdd_cml``
     - the three tap slices, each a mux2_cml, a predriver and a fai
     - ``energy_cml_pj_bit``
   * - driver
     - ``vdd_tx``
     - driver with its on-die terminations, the three tap_dac, bias, both pad_esd, decap
     - ``energy_driver_pj_bit``

Two more items belong to the bench. The package path (``energy_package_pj_bit``) is the drop
from ``vdd_board`` to ``vdd`` times the board current, and the far-end termination
(``energy_termination_pj_bit``) is the power that the termination rail delivers. Each item is
its mean power over the compared bits, over 16 Gb/s, so the six add up to ``energy_pj_bit``.
The bench prints the sum of the items less the total as ``energy_sum_error_pj_bit`` and fails
when it exceeds 0.001 pJ/bit (16 uW) either way. A block or tie-off on ``vdd`` past the meters,
or a meter read with the wrong scale, shows there, and a meter read with the wrong sign fails
as a negative power.

A group's figure is what its blocks draw from their port, including the charge that they put
into the inputs of the next group. The clock path therefore carries the clock loads of the
serialiser, the retimer and the CML muxes, and those of the bench's eight data flops on
``clk2``, which stand in for the logic's output flops. The bias is counted with the driver,
while the tails that it sets in the tap slices are counted in the CML group. The driver's tail
current comes partly from ``vdd_tx`` through the on-die terminations and partly from the
far-end rail through the channel, which is why the termination item is nearly as large as the
driver's.

The stretch row ``energy_target`` holds ``energy_pj_bit`` to 0.9 pJ/bit at tt, the target of
the predriver, FAI and mux resizing. It is printed and gates nothing. The specification's
limit, 2.0 pJ/bit at tt, stays with ``energy_typical``.

The figures below come from one ``signoff sim`` run of the lane bench at tt with 1x wire
loads, on the blocks of commit f10b2d2, before the predriver, FAI and mux resizing, with the
supply ports of this page (schematic). The logic trained pre 1, main 42, post 20 and loaded
duty-cycle code 32. A current is the group's mean over the compared bits, at a mean ``vdd`` of
0.6965 V (board current for the package path, rail current for the termination).

.. list-table::
   :header-rows: 1

   * - item
     - pJ/bit
     - mean current (mA)
   * - clock path
     - 0.0566
     - 1.33
   * - CMOS serialiser and retimer
     - 0.0051
     - 0.11
   * - CML muxes and predrivers
     - 0.4041
     - 9.14
   * - driver, DACs, bias, pads and decap
     - 0.2850
     - 6.66
   * - package path
     - 0.0037
     - 17.25
   * - far-end termination
     - 0.2608
     - 5.96
   * - total, ``energy_pj_bit``
     - 1.0153
     -

The items added up to the total within 1.2e-11 pJ/bit. The CML group is the largest item, at
40 % of the total, and the driver with the termination takes 54 %. Reaching 0.9 pJ/bit means
saving 0.115 pJ/bit, which is 2.6 mA at ``vdd``, or 29 % of the current in the tap slices.

The run took 355 CPU seconds for the transistor lane (37560 Newton iterations, 9682 time
points) and 346 for its chain, 703 CPU seconds in all with signoff (user and system time from
``/usr/bin/time``).

After the resizing, the whole sign-off run of commit 2a09e79 at 1x wire loads
(``build/margins/1x``, schematic, trained codes pre 0, main 44, post 19) gave 0.8829 pJ/bit at
tt: clock path 0.0528, CMOS serialiser and retimer 0.0043, CML muxes and predrivers 0.2779,
driver group 0.2853, package path 0.0025 and far-end termination 0.2600, with a sum error of
3e-12 pJ/bit. The CML group fell by 0.126 pJ/bit and brought the total under the 0.9 pJ/bit
target. The clean-clone CI run of commit 9464faf printed the same items.

With the retimer's output buffers sized for the real mux loads, the fai's output degeneration
at 9 kohm a unit and the routed ``d8`` launch, the whole sign-off run that ``.ci/run`` made in a
clean clone of commit f9414b3 (schematic, trained codes pre 2, main 42, post 19) gave
0.897 pJ/bit at tt: clock path 0.0526, CMOS serialiser and retimer 0.0053, CML muxes and
predrivers 0.2853, driver group 0.2883, package path 0.0026 and far-end termination 0.2629.
The total is 0.014 pJ/bit above the run of commit 2a09e79, most of it in the CML group
(0.007 pJ/bit, whose cause was not analysed) and 0.001 pJ/bit in the retimer's buffers, and it
stays under the 0.9 pJ/bit target by 0.003 pJ/bit.

Cost
----

A time in seconds moves with the host, so the lane's cost is also given as counts from its own
ngspice log (``rusage all``). The bench prints ``newton_iterations`` and ``time_points`` of the
transient, both divided by the sent bits (``newton_iterations_per_bit`` and
``time_points_per_bit``, 272 bits, 552 at ss with the patterns), and ``cpu_s`` and
``cpu_s_per_bit`` for the same run. The rows ``lane_time_points`` and
``lane_newton_iterations`` hold the two counts a bit.

.. list-table::
   :header-rows: 1

   * - figure
     - flops on ``clk2``, tt
     - routed launch, tt
     - routed launch, ss
     - routed launch, ff
   * - time points a bit
     - 36.0
     - 38.9
     - 38.9
     - 41.7
   * - Newton iterations a bit
     - 139.6
     - 151.0
     - 144.3
     - 166.9

The first column is the sign-off run of commit 2a09e79 (``build/margins/1x``), before the
routed launch. The others come from the whole sign-off run that ``.ci/run`` made in a clean
clone of commit f9414b3, on six cores shared with other runs (schematic, 1x wire loads), with
``xtrtol`` set and the clock bridge sensing ``clk2`` through its RC. The routed launch costs
about 8 % more time points a bit at tt. A first run with ``trtol`` left at 1 had taken 48.9
time points and 181.5 Newton iterations a bit at tt. In the run of commit f9414b3 the lane
carried every bit at every corner with a 143.6, 120.3 and 162.4 mVppd eye at tt, ss and ff,
and measured the ``d8`` edges within 4 ps of the launch.

Pulse runs for the model
------------------------

The model is built at each corner from pulse runs of the whole transistor lane.
``benches/model_blocks.py`` writes the lane deck of this page with a pulse pattern in place
of PRBS7, once for each code set below and once at the check codes, at duty-cycle code 32, and
runs the four decks side by side, one ngspice process and folder each. Before them it makes
the adjuster and detector parts of the blocks data with the nominal-device runs of ``benches/dcc_runs.py``, and it writes
no file unless every part is complete. Inside signoff the script takes the corner's header
and netlist as the lane bench does. Outside it, ``--corner`` picks a row of the corner table
in ``benches/spice.py``, and ``make blocks-cases`` writes ``tests/cases/blocks_tt.json``,
``blocks_ss.json`` and ``blocks_ff.json`` one corner after another. Each file states the
setting it was made at (``setting``: process, temperature, vdd, res_scale, cap_scale, the
wire loads and the digest of the circuits), read from the corner's header and netlist. The
runs inside and outside signoff give the same data to the last digit, which the model bench
checks at every corner (Lane bench).

.. list-table::
   :header-rows: 1

   * - run
     - pre
     - main
     - post
   * - 0
     - 0
     - 63
     - 0
   * - 1
     - 0
     - 42
     - 21
   * - 2
     - 15
     - 48
     - 0

Each set sums to 63 units, the register limit, and the three have full rank, so the pulse of
one unit of each tap can be solved from them. The check run at pre 12, main 30 and post 21 (63
units) lies at least 24 units from each set and is kept in the blocks data as ``check_runs``,
apart from the solve. The model predicts its far end from the solved unit pulses, which shows
how well the taps superpose at codes between the solve points (Lane model, section "Model
bench").

Pattern and data
~~~~~~~~~~~~~~~~

A run sends 48 bits, all zero except bit 18 (even) and bit 39 (odd). A bit reaches the pad
about 13.5 UI after it leaves ``d8``, so with bit 0 leaving at t0 = 550 ps the even one
arrives near UI 31.5 and the odd one near UI 52.5. The pad pulse falls within 1 % of its peak
less than 10 UI after the peak at every corner, and at tt within 0.1 % after 13 UI, apart
from a slow tail of about 0.1 % that belongs to the channel. The 21 bits between the ones
leave a few UI of all-zero level between the pulses, and the 24 UI that the deck simulates
after its last bit leave about 9 UI after the odd pulse has settled.

The first 25 UI after t0 are not written. At the operating point the driver sits balanced at
0 mV differential, and once the clock runs the serialiser's power-up contents reach the pad
as about 10 UI of ones ahead of bit 0. The lead-in is steady from about UI 25. Each run
therefore holds ``v(txp) - v(txn)`` and ``v(rxp) - v(rxn)`` in mV from t0 + 25 UI to the end
of the transient (t0 + 72 UI), interpolated from the 2.5 ps steps onto a grid of UI/16
(3.90625 ps) that is aligned to t0.

The all-zero level is not flat. A 72-bit run of the lane deck at tt with every bit zero, made
before the detector was placed, shows a ripple with a period of one UI (3.3 mV rms at 63
units, where periods of 2, 4 and 8 UI add less than 0.15 mV) and a slow drift, which is the
channel settling after the start-up step. In the pulse runs the drift is 0.08 to 0.20 mV a
UI. It belongs to the start-up and not to the pulses, because the all-zero run matched the
pattern run at the same codes to within 0.07 mV until the pulse arrived. For the
printed figures the script fits a quadratic drift and a 2-UI ripple together to the samples
outside the pulse windows (11 to 31 UI after each one leaves ``d8``), takes them off, and
solves the three runs for the pulse of one unit of each tap.

The script fails, and writes nothing, on a netlist that lacks a lane block, an ngspice run that
exits non-zero or whose log reports an abort, a run that stops short, a missing vector, a clk2
edge within 100 ps of a data change, a lead-in that moves by more than 0.5 % of the pulse peak
over its first 4 UI, and a unit pulse still above 1 % of its peak within 2 UI of the end of
its window.

Results
~~~~~~~

The figures below come from the runs that wrote the committed ``tests/cases/blocks_tt.json``,
``blocks_ss.json`` and ``blocks_ff.json`` (``make blocks-cases`` on commit dd58b81, after the
predriver, fai and mux resizing, ``benches/model_blocks.py --corner C``, schematic).
Peaks are in mV of pad difference for one unit of the tap's code, for the even and the odd
one. Pre and post enter the driver inverted, so their peaks are negative.
The settling figure is the largest of the six unit pulses, counted in UI from the peak.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - main per unit, even / odd (mV)
     - 9.22 / 9.22
     - 7.66 / 7.67
     - 10.65 / 10.66
   * - pre per unit, even / odd (mV)
     - -9.15 / -9.15
     - -7.67 / -7.75
     - -10.42 / -10.44
   * - post per unit, even / odd (mV)
     - -9.74 / -9.76
     - -8.62 / -8.66
     - -10.91 / -10.98
   * - within 1 % of the peak after (UI)
     - 9.4
     - 9.8
     - 8.8
   * - drift of the all-zero level, run 0 (mV a UI)
     - 0.19
     - 0.14
     - 0.19
   * - CPU seconds, three pulse runs
     - 324
     - 409
     - 382
   * - CPU seconds, adjuster and detector runs
     - 55
     - 59
     - 66
   * - Newton iterations a pulse run
     - 9809 to 9939
     - 9565 to 9571
     - 10353 to 10669
   * - time points a pulse run
     - 2549 to 2573
     - 2544
     - 2566 to 2587

Three code sets determine the three taps exactly, so these runs do not test superposition.
At ss the unit pulse of main, which comes mostly from the 63-unit run, is 11 % below that of
post, which points to compression of the driver at full swing there. The check run tests it.
The committed data above were made before it and hold none.
