Design review
=============

The plan was reviewed before design work began, and again in a second reading, by working
concrete cases through it and keeping only faults that could be shown. Each fault below
has its failing case, its severity, the fix taken into the plan and the test or run that
covers it. A test named here that still fails is on the pending list (``signoff/pending``)
and says so in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Duty-cycle loop parks at the comparator offset: the two chop phases disagree wherever
       the duty error is below the offset, so a rule that steps only on agreement never
       reverses (a 3 sigma seed parks at 47.6 %).
     - high
     - Search each chop phase on its own to four reversals and load the rounded mean of the
       two trip codes.
     - ``logic`` bench: detector offsets of 0, ±0.4, ±3 and ±8 LSB at 42, 50 and 58 % inputs
       on each corner's model reach ``dcc_done`` within one LSB of 50 % (own row
       ``logic_dcc_named``), and offsets beyond the adjuster's range end in FAULT_DCC.
       ``dcc`` bench: the loop's code on each of four mismatch seeds, checked on the
       transistors (rows ``duty_*``).
   * - 2
     - The clock-running check aliases: clk2g sampled by cfg_clk at exactly 20:1 lands on
       one phase, so CLOCK always times out with the clock running.
     - high
     - req/ack handshake across the domains, four round trips.
     - ``logic`` bench: READY at exactly 20:1 with clk2g at four phase offsets, and
       FAULT_CLOCK with the driver off with clk2g held at 0 and at 1.
   * - 3
     - The FAI cannot carry the signal: 0.3 mA of gyrator tails caps the port current near
       0.15 mA while full swing needs 2 to 3 mA, so peaking exists only in ``.ac``.
     - high
     - FAI tails at least the peak inductive current; the predriver bandwidth is the smaller
       of the ac figure and that of a full-swing edge driven by ``mux2_cml``.
     - ``predriver`` bench, rows ``predriver_fai_current`` (peak port current over tail,
       below 0.8, met at every corner) and ``predriver_edge_ac_low`` and
       ``predriver_edge_ac_high`` (edge bandwidth over ac bandwidth within 10 %). The high
       side is a listed miss: the edge is up to 1.53 times faster than the ac figure because
       the predriver limits, and no slow edge, the sign of a clipping fai, was seen.
   * - 4
     - The predriver cannot reach 0.35 V a side at ss from a 300 mVppd mux; the off device
       conducts and the driver pair would need 1500 fins a side.
     - high
     - ``mux2_cml`` at 500 mVppd.
     - ``predriver`` bench, rows ``predriver_swing`` (at least 0.33 V a side) and
       ``predriver_steering`` (at least 95 %) at every corner.
   * - 5
     - Detector ripple survives chopping: a 2 ns RC leaves 10.9 mVpp a side, a fixed
       0.78 % duty error.
     - medium
     - Two-pole averaging (2 ns and 2 ns), at most 0.1 mV at the strobe.
     - ``dcc_strobe`` bench at ff, own row ``dcc_strobe_trip_spread``: the trip point moves
       by at most 0.049 % over eight strobe phases in both chop phases (limit 0.1 %). The
       poles are 2.5 ns, because 2 ns left 139 uVpp at ff (design note "Detector ripple above
       0.1 mV at ff").
   * - 6
     - A stabiliser wired as positive feedback latches the common mode at a rail, where a
       peak-to-peak ring ratio reads zero.
     - medium
     - Ring ratio from the largest deviation from the pre-kick value, kicks of both signs
       after a supply ramp.
     - ``predriver`` bench ring ratios. The planted stabiliser fault cannot be built on this
       fai (section "Review of the resized predriver and muxes"), and the fai's planted fault
       is its output pair with the gates uncrossed.
   * - 7
     - The tap sum is unbounded: main 63 with post 21 gives an output low of 0.22 V at ss and
       22 % compression.
     - medium
     - Registers refuse sums above 63; the model searches sums of 63.
     - ``driver_op`` bench, rows ``driver_output_low`` and ``driver_output_low_66`` (at
       least 0.32 V at 63 and 66 units) at every corner, compression printed; ``logic`` bench
       case ``taps_write_84`` (refused, previous codes kept, ``taps_invalid`` set); model test
       that the search never returns a set above 63 units (``tests/test_model_lane.py``).
   * - 8
     - Reset and mode changes in the clk2g domain leave flops unknown, lock the LFSR at zero
       or show a third mode.
     - medium
     - Asynchronous assert and clk2g release, one handshaken bundle, non-zero reseed, DCC code
       reset to 32.
     - ``logic`` bench: the Icarus reset test with clk2g stopped during reset (row
       ``logic_reset``, no unknown output), mode switches among PRBS7, PRBS31 and core words
       at 20 fixed-seed phases with the checker relocking each time, and the duty-cycle code
       at 32 after reset.
   * - 9
     - A constant-gm bias holds gm·R, while the swing is I·R, which rises 6 to 27 % over
       temperature; at ss the main tap reaches 13.2 mA and the output low 0.31 V.
     - medium
     - Replica bias that sets I·R from a divided vdd, with start-up.
     - ``lane`` bench at every corner: launch swing printed, rows ``lane_output_low`` (at
       least 0.32 V) and ``lane_driver_tail`` (at least 0.1 V); ``bias_startup`` bench, row
       ``bias_startup_time`` (at most 200 ns after a supply ramp) at every corner.
   * - 10
     - CI time: the planned benches add up to about 92 CPU minutes.
     - medium
     - Lane lead-in of at most 40 bits, a stepped-code DCC bench, 60 CPU minutes for a whole
       run.
     - The lane prints ``cpu_s``, ``cpu_s_per_bit``, ``newton_iterations`` and
       ``time_points`` at every corner; 0.66 to 1.37 CPU seconds a bit at tt depending on the
       host's load, so the 1 s budget is not gated. The counts are gated instead: own rows
       ``lane_time_points`` (at most 45 a sent bit) and ``lane_newton_iterations`` (at most
       180). The CPU of every bench of a whole run is in ``doc/cpu.rst``; the timed run on two
       cores was stopped before its end and stays on the pending list.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - The lane bench launches ``d8`` from flops placed straight on ``clk2``, while the real
       logic sees clk2 through a synthesised tree: 150 ps of tree, 60 ps clock-to-output and
       40 ps of wire at ss put ``d8`` 250 ps after the edge, and no bench or flow row sees it.
     - high
     - State the launch and capture edges of ``d8`` and the arrival window that the path
       takes (``doc/cmos_path.rst``), constrain it in the flow and run the lane with the
       routed delays.
     - Arrival window measured by the ``cmos_path`` design bench (3 to 471 ps after clk2 at
       every corner, CMOS path); the flow constraint and the lane with routed delays are not
       the flow constrains ``d8`` to 15 to 450 ps after the ``clk2g_i`` edge at the slow
       and fast corners with setup and hold checked (``flow`` bench, ``doc/flow.rst``), and
       the lane launches ``d8`` at the routed arrival of its corner from
       ``flow/routed_delays.json`` (``doc/lane.rst``, section "Routed d8 delays").
   * - 12
     - Bit order from word to ``d8`` to pad is undefined, so the circuit and the RTL can each
       pass with the pad scrambled.
     - high
     - ``word[0]`` and ``d8[0]`` leave first (``doc/blocks.rst``), and the lane compares pad
       bits with the serial PRBS7 sequence.
     - ``lane`` bench: ``d8`` comes from the RTL's PRBS7 serialiser in its port order, and
       the far end is compared with the standard serial sequence (0 errors in 256 bits at
       every corner, CI run of commit 99ca315, schematic); ``logic`` bench cases on the serial
       stream; ``tests/test_prbs.py``.
   * - 13
     - A predriver whose common mode latches near a rail can pass every predriver row,
       because bandwidth and edge time are relative to the stage's own swing.
     - medium
     - Check the pre-kick common mode and the settled swing against windows around the
       design values after the supply ramp, and fail the bandwidth and ring figures outside
       them.
     - ``predriver`` bench: a case whose pre-kick common mode is not 0.16 to 0.30 V below
       vdd, or whose settled swing is not 0.30 to 0.45 V a side, reports a bandwidth of 0 and
       ring ratios of 1 (``tests/test_predriver_post.py``).
   * - 14
     - The predriver rows cover one predriver and one load, while pre and post differ and
       the driver gate load depends on the tap code.
     - medium
     - Run main, pre and post each at their lowest and highest code and report the worst.
     - ``predriver`` bench: main, post and pre at their lowest and highest code, each with
       its own tap DAC and the whole driver; the rows take the worst of the six.

Review of the first-lane changes
--------------------------------

The changes made while building the first lane (FAI tails, predriver and mux sizes, driver
pairs at 12 fins a unit, the bias loops, the clock tree, the CMOS path timing and the lane
bench settings) were reviewed in the same way, from the specification and the changed plan
alone, by hand arithmetic and a few operating-point checks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - The driver's tail headroom was shown only in the static state. Where the main gates
       cross (0.4475 V at ss, half the current in each 756-fin device) the main tail at code
       63 falls to 0.082 V at tt, 0.079 V at ss and 105 C and 0.064 V at ss and 0 C, the tap
       DAC cells go into triode and the tap current sags by 25 to 55 % at each transition.
     - medium
     - Lower the predriver swing at ss toward 0.28 V a side, or widen the main pair, or size
       the DAC cells for a lower saturation voltage; record the lowest tail at code 63 at tt
       and at ss at 0 C and 105 C.
     - ``lane`` bench row ``lane_driver_tail`` (lowest main tail over the compared bits at
       the trained codes: 0.110, 0.106 and 0.120 V at tt, ss and ff, schematic, CI run of
       commit 99ca315). Code 63 and ss at 0 C are not run yet and are on the pending list.
   * - 16
     - Nothing enforces the divider's rule that ``div_rst`` is released while ck is high:
       the sequencer releases it on cfg_clk, locked at 80 ck periods, so about half of the
       fixed phases release in the low phase on every start, and the lane bench releases at
       one chosen instant.
     - medium
     - Retime the release inside the divider onto ck rising through two flops, with the
       assertion kept asynchronous.
     - ``divider_reset`` bench, row ``divider_release_spread``: the first clk2 edge lands on
       the same ck cycle for eight release phases over one ck period at every corner.
   * - 17
     - At the measured lane cost of 0.66 to 0.85 CPU seconds a bit, a supply bench that runs
       the model and two 143-bit lanes needs 5.2 to 6.1 minutes against its 5, and the whole
       run at three corners with the model, supply, duty-cycle, logic and flow benches comes
       to about 61 CPU minutes.
     - low
     - Keep the supply bench's runs short (16 lead-in bits and 127 compared bits each, the
       lane's 2.5 ps step) and record the CPU of every bench at every corner; the lane
       already prints its own at each corner.
     - The supply bench keeps 65 lead-in and 127 compared bits and runs its two lanes side
       by side (``doc/supply.rst``); the CPU of every bench of the closing clean-clone CI run
       is in ``doc/cpu.rst``. The timed two-core run of commit 98f20e9 took 71 min 21 s
       (``doc/cpu.rst``, generated from it).

Review of the changed plan
--------------------------

The plan was changed after the first lane (tap training against the partner's eye figure,
the lane's chain through the RTL, the bit order, the crossed corners and the FAI's job) and
read again in the same way. These findings carry their own numbers here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 18
     - Training ends ``train_done`` on a closed eye: with fom as the eye clipped to 0..255, a
       start at pre 0, post 0 reads a closed eye (about -108 mV at ss) as 0, every proposal
       reads the same, and training stops near 0 mV while 108 mV is available.
     - high
     - fom is offset binary in 2 mV steps (128 + eye/2), so a closed eye still improves as it
       opens, and ``train_fail`` is set when the best figure is below ``train_floor``.
     - ``logic`` bench: training from pre 0, post 0 and from the register defaults on each
       corner's model reaches ``train_done`` with 0.988 (tt), 0.990 (ss) and 0.997 (ff) of
       the exhaustive best (``signoff sim`` of the logic bench, model).
   * - 19
     - The figure is not tied to its proposal: a partner one proposal late leads training
       astray, a slow partner trips a short time-out, and fom synchronised bit by bit can
       tear.
     - high
     - ``train_req``/``train_ack`` toggles, only the ack crosses, fom is held by the partner
       and sampled once the ack has arrived; training has its own 16-bit time-out.
     - ``logic`` bench: a partner with fixed-seed random latency up to the time-out and a
       partner that answers one proposal late give the same proposals as a prompt one, and a
       silent partner ends in FAULT_TRAIN with the driver off.
   * - 20
     - The FAI's job had no row: without it the predriver still meets 12 GHz, so a FAI left
       unbiased passes every row.
     - medium
     - Resize until the FAI carries the bandwidth row, print the bandwidth with and without
       it, scale the pre and post muxes with their taps.
     - ``predriver`` bench: every case with and without its fai in one run, own row
       ``predriver_needs_fai`` (at most 12 GHz without the fai: 10.77, 11.20, 10.83 GHz at tt,
       ss, ff, against 13.78, 13.66, 14.19 with it) and ``predriver_current`` (3.80 mA at tt,
       at most 5.2), ``fai_gain_min`` printed; ``lane`` bench energy by block group (CML
       muxes and predrivers 0.278 pJ/bit at tt, 0.404 before); ``make margins``
       (``doc/margins.rst``) at 1x and 2x wire loads. Findings 28 and 29 below.
   * - 21
     - Crossed corners one axis at a time miss their combination, such as ss at 0 C, 0.665 V
       and resistors at -15 %.
     - medium
     - Each block's shortest bench at ss and ff over all 16 combinations of temperature,
       supply and passive spread, outside CI, recorded.
     - ``make crossed`` and its generated table, ``doc/corners.rst``; what failed there is
       listed in ``signoff/pending``.
   * - 22
     - A PRBS7 compare cannot see a word sent bit-reversed: a generator that fills its word in
       reverse and a serialiser that sends ``word[31]`` first still put a correct
       x^7 + x^6 + 1 stream on the pad.
     - medium
     - Core words 0x00000001 and 0x80000000 are checked on the serial stream, and the lane's
       ``d8`` mapping is taken from the RTL's port order.
     - ``logic`` bench: both core words leave bit 0 first on the serial stream, and the serial
       PRBS7 equals the standard sequence. ``lane`` bench: the ``d8`` words come from the
       RTL's PRBS7 serialiser, port ``d8_o[i]`` on ``d8_i``, and the far end is compared with
       the standard sequence (``rtl_stream_errors`` printed).

Review of the training and duty-cycle changes
---------------------------------------------

Building the logic, the model and ``dcc_det`` changed the plan: tap training got two diagonal
proposals (design note "Training stopped on a diagonal ridge at ss"), the duty-cycle loop's
strobe timing and decision were written down, ``dcc_det`` got 2.5 ns poles and a 128-fin
comparator, ``clk_rx`` got degenerated current sources (design note "Adjuster range lost to
mismatch"), and the model's pulse runs were fixed. The changed plan was read by a reviewer
with no part in it, from the specification and the changed plan alone, by hand arithmetic
and a cycle-by-cycle model of the loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 23
     - The plan said the decision is the synchronised ``dcc_out`` one cycle after the strobe
       rose. Through a two-flop synchroniser that is the comparison of the previous strobe,
       and with the chop alternating every corner and input ends in FAULT_DCC.
     - high
     - The decision is taken on the third cfg_clk edge after the strobe rose, so it is
       always the comparison of that strobe, and the chop phases run one after the other.
       The RTL already did so; the plan's wording was wrong.
     - ``logic`` bench: the detector stand-in resolves 1 ns after the strobe rises and
       resets 1 ns after it falls, so a loop that read a stale or reset value would step the
       wrong way. The 63 cases of row ``logic_dcc_named`` converge.
   * - 24
     - Each phase's trip code is known only to within a code, so the loaded code can be up to
       one LSB from the target (0.62 % at ss), against a budget of half an LSB.
     - low
     - The budget is one LSB plus about 0.1 % of detector error. A phase's trip code is the
       lower code of the pair it dithers between, so ties go to the lower code, because the
       nominal detector reads 0.05 to 0.10 % high at every corner (trip points in the blocks
       data, schematic). The upper code left four review cases at 1.09 to 1.15 LSB.
     - ``logic`` bench, row ``logic_dcc_named`` (every case within one LSB of 50 % on the
       model); ``dcc`` bench rows ``duty_*`` on the transistors with four seeds.
   * - 25
     - At ff a comparator offset of 1.5 codes and a clock needing code 61.8 put one phase's
       trip at 63.3, so the loop faults although code 62 would give 50.07 %.
     - low
     - None. A phase that pushes against a rail still ends in FAULT_DCC, because taking the
       rail as its trip code would load a code biased by half the unseen distance with no
       flag.
     - ``dcc`` bench at ff with four seeds: every trip code in both phases stays inside 0..63,
       the largest 60.8 (seed 4, 42 % input, schematic).
   * - 26
     - The bench table gave the model bench 2 minutes a corner without its three lane runs,
       and the lane and the model each build the model again.
     - low
     - The table gives the measured cost (model bench about 7 CPU minutes a corner, lane
       about 15). Benches share no results, so each makes its own block runs.
     - The CPU of every bench in the whole run (``doc/cpu.rst``); the timed two-core run of
       commit 98f20e9, 71 min 21 s.
   * - 27
     - ``dcc_max_steps`` had no reset value in the plan; below about 40 it fails clocks that
       could be corrected.
     - low
     - Reset 64, as the RTL has it.
     - The ``model`` and ``lane`` benches bring the logic up from its reset registers at every
       corner and reach ``dcc_done``.

Review of the resized predriver and muxes
-----------------------------------------

The predrivers and their fais were resized so that the fai carries the bandwidth row, the pre
and post muxes were scaled with their taps, the clock buffer's mux branch followed its lighter
load, the lane top got one supply port a block group for the energy breakdown, the tap slices'
wire loads got a parameter of their own, and the fai's planted fault changed (below). The
changed plan was read by a reviewer with no part in it, from the specification and the
changed plan alone, by hand arithmetic and small calculations. Of its four findings two are
answered by runs that already existed, and two are recorded rather than mended.

The plan's fai fault, a common-mode stabiliser wired as positive feedback aimed at
``predriver_stable_common_mode``, cannot be built on this fai. Both transconductors have a tail
on each side, so a change of the port common mode moves neither the integrating nodes nor the
port currents, and no common-mode loop runs through the fai. With the cross-coupled pair moved
onto the predriver outputs the common-mode ring ratio stayed at 2.9e-5 (tt) and 1.5e-5 (ss),
and only the bandwidth row failed, at tt alone. The fault is now the fai's output pair with its
gates uncrossed (``fai_output_pair_uncrossed``), which is no gyrator and fails
``predriver_bandwidth`` at 8.11, 9.18 and 7.91 GHz at tt, ss and ff (``predriver`` bench on a
patched copy, schematic). The stabiliser fault is therefore not built, and the four planted
faults of the specification are the post-tap polarity, the fai's output pair, the duty-cycle
step in the logic and the flow's cut-short router.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 28
     - The driver tail is budgeted with one side carrying 12 mA. While the gates cross, both
       sit half the predriver swing below their high level and each side carries 6 mA, so by
       hand the main tail at code 63 and ss falls to between 0 and 0.09 V, and lower at ss,
       0 C, 0.665 V with resistors at -15 %.
     - high
     - None to the sizes. The dip lasts through the crossing only: at code 63 the lowest tail
       during the edges is 0.094, 0.088 and 0.107 V at tt, ss and ff, while the settled tail
       stays at 0.145 V at ss (``predriver`` bench, ``tail_min_v``, schematic). The lane's own
       row already takes the lowest tail over every compared bit, crossings included, at the
       trained codes.
     - ``lane`` bench, row ``lane_driver_tail``: 0.111, 0.107 and 0.121 V at tt, ss and ff
       (``signoff sim`` runs of the lane on commit dd58b81, schematic). ``predriver`` bench
       ``tail_min_v`` at every crossed corner (``doc/corners.rst``). The lane at ss, 0 C,
       0.665 V with passives at -15 % (one ``signoff sim`` run through
       ``benches/design.toml``, schematic) had no error in 256 bits and a 147.0 mVppd eye, but
       its lowest main tail was 0.085 V, so the row misses at that crossing (listed).
   * - 29
     - ``predriver_needs_fai`` and ``predriver_bandwidth`` need opposite resistor extremes.
       Bandwidth without the fai goes as 1/R, so at ss with resistors at -15 % the predriver
       alone passes 12 GHz, and holding both rows over the whole ±15 % needs a fai gain of at
       least 1.35 against the 1.14 to 1.31 reached. Over the whole crossed corners, with
       temperature and supply as well, the bandwidth without the fai spans 8.26 to 14.81 GHz,
       so the gain needed is 1.79 at the ff crossing with resistors high (1.37 to 1.46
       reached, design note "Predriver bandwidth under 12 GHz at ff with resistors 15 % high").
     - high
     - None. A fai gain of 1.35 needs alpha near 5 to 6, which costs 70 to 80 mV of driver
       gate high level at ss (about 2.3·V/(2·alpha)) against the 46 mV left for the fai, so
       ``lane_driver_tail`` would fail, unless the fai's DC current is fed from its own
       sources, a change of the fai's bias scheme. The miss at the crossing is listed.
       ``predriver_bandwidth`` itself holds there (16.9 GHz at ss, 0 C, 0.665 V, resistors
       and capacitors at -15 %).
     - ``make crossed``: ``predriver_needs_fai`` at 13.89 GHz at that crossing
       (``doc/corners.rst``, listed in ``signoff/pending``). At the locked corners the row
       holds (10.77, 11.20, 10.83 GHz), and the fault with the gates uncrossed fails
       ``predriver_bandwidth`` at all three.
   * - 30
     - The supply bench's 16 lead-in bits (1 ns) leave about 45 % of the package resonance's
       first droop (503 MHz, decay time 1.27 ns at Q 2) in the packaged run alone, which
       biases ``supply_eye_loss`` toward failing; its two lanes cost nearer 17 CPU minutes a
       corner than 11.
     - low
     - The supply bench takes at least 64 lead-in bits and runs the stiff and the packaged
       lane as separate jobs side by side.
     - ``supply`` bench at every corner, 65 lead-in and 127 compared bits, the two lanes as
       two ngspice processes side by side (``doc/supply.rst``); the timed two-core run
       (``doc/cpu.rst``).
   * - 31
     - The breakdown adds up only if the far-end item is the rail's delivered power: about
       6 mA of the driver's current comes from the far-end rail, and 2.4 mW of the 4.2 mW it
       delivers is spent in the driver and the DACs, past every meter.
     - low
     - The termination item is the rail's V·I, the driver current drawn through the far end
       included, and the lane doc says so.
     - ``lane`` bench: the groups, the package path's loss and the rail's power add up to
       ``energy_pj_bit`` within 0.001 pJ/bit or the bench fails (``energy_sum_error_pj_bit``
       2.6e-12 pJ/bit at tt, schematic).

Review of the flow, the supply bench and the closing changes
------------------------------------------------------------

The plan changed again to close the specification: the duty-cycle loop gained a bend term on
the mean of its two trip codes, the lane bench launches ``d8`` at the routed logic's arrival,
the supply bench and the flow bench were added, the lane's cost became two rows by count, the
retimer's output buffers were sized for their real loads, the fai's output degeneration rose
to 9 kohm a unit, and the model gained its eye at 1e-12. A reviewer with no part in it read
the specification and the changed plan alone and worked its cases by hand and with small
calculations. Of its eight findings, two rest on figures that the plan stated wrongly or
left out and are answered by correcting the plan, and the rest are mended or recorded.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 32
     - The bend term, as the plan gave it, is in codes and so 8 times too large: trip codes 40
       and 62 would load 57 in place of 52, 2.2 % of duty off.
     - high
     - None to the RTL. The plan's text had dropped the unit: the RTL adds the term in eighths
       of a code before the shift by 3 (``doc/logic.rst``, section "Duty-cycle loop"), which
       is the cubic's midpoint shift (3b/a)/8 (kL + kH + 1 - 64)(kH - kL)^2 in codes. Trip
       codes 30 and 62 give 8 eighths, one code. The plan is corrected.
     - ``logic`` bench: all 111 cases within one LSB, worst 0.559 LSB, the 16-LSB case at
       code 47 (model, all three corners' data); ``tests/test_logic_run.py`` runs two mirrored
       plants in Icarus and expects codes 47 and 16.
   * - 33
     - The typical launch delay comes from no run, and a lane that reads the flow's output
       at run time either waits for the flow or reads arrivals that a later RTL change has
       made stale.
     - medium
     - The flow times the typical library as well (``flow/sta.tcl``), and the lane reads the
       committed ``flow/routed_delays.json``, so it waits for nothing. The flow bench builds
       the same table from its own run and the own row ``flow_routed_delays`` holds the
       committed file to within 1 ps of it.
     - ``flow`` bench, row ``flow_routed_delays``.
   * - 34
     - The bench's ``d8`` launch delay is an XSPICE ``adc_bridge`` and ``dac_bridge``, an
       ideal delay in the path from the divider to ``mux_8to4``.
     - medium
     - Not mended. The delay stands for the synthesised logic's clock tree and output path,
       which is no analog block of the IP, and the flops that drive ``d8`` into
       ``mux_8to4`` stay FinFET transistors with real edges. A FinFET buffer chain with taps
       set per corner is the fix, at the cost of more time points a bit in every lane run.
     - Listed in ``signoff/pending`` (``bench_clock_tree_delay``). The lane fails when a
       ``d8`` edge lands more than 10 ps from its routed launch.
   * - 35
     - The CPU budget is undercounted: the benches of the table add up to 129 to 152 CPU
       minutes, and the four planted faults, the flow's among them, add more, which leaves
       little of the 30 minutes on 8 cores.
     - medium
     - The cost is measured, not budgeted: ``doc/cpu.rst`` records the CPU of every bench and
       the wall time of the spec and faults checks, and CI's wall time is recorded from a clean
       clone. Benches share no results, so the lane's packaged run cannot serve the supply
       bench. The whole-lane decks run on KLU, the flow's threads wait passively, and the
       unit tests keep numpy on one thread.
     - ``doc/cpu.rst``: 204 CPU minutes of benches in the clean-clone CI run whose ``.ci/run``
       took 38 min 25 s. The clean-clone CI run of commit 9872f5b took 29 min 6 s on 8 cores,
       within the aim (design note "CI over its 30 minutes"). The timed two-core run of commit
       98f20e9 took 71 min 21 s.
   * - 36
     - The supply bench sent exactly 24 words and compared up to the last bit sent, so the
       last compared bits had no PRBS7 neighbour on the pre tap.
     - low
     - The bench sends 25 words and compares bits 65 to 191. The lane bench also compares up
       to its last bit. There the pre tap is 0 or 1 unit of 63 at the trained codes, so one
       bit's pre-cursor is off by at most one unit, and it was not changed.
     - ``tests/test_supply.py`` (a whole word after the compared bits).
   * - 37
     - The plan's reason for 65 lead-in bits is wrong: a 200 pF decap on 0.5 nH rings at
       503 MHz, and at Q 2 its decay time is 1.26 ns, so 65 bits are 3.2 decay times, not five.
     - low
     - None to the bench. The decap has 50 pF undamped and 150 pF behind 1.5 ohm, and with it
       the package resonance is 575 MHz at Q 1.36 at tt, a decay time of 0.75 ns, so 65 bits
       are 5.4 decay times. The plan now gives these figures.
     - ``driver_decap_q`` bench (``doc/driver.rst``, section "Pad and decap") and
       ``doc/supply.rst``; the
       packaged supply dips at most 4.9 mV at start-up.
   * - 38
     - Random jitter from a ``.noise`` run of a CMOS chain held at its balanced point is
       meaningless, because each stage's noise is amplified by the gains of the stages after
       it; the noise is also filtered by a 12 GHz receiver that the pulse responses do not
       pass through.
     - low
     - The jitter run takes only ``clk_rx``'s amplifier outputs, whose stages are balanced
       at every crossing; the CMOS stages sit at a rail there and are left out, as the model
       document says. The receiver filter on the noise alone is recorded as an assumption of
       the estimate, which is a stretch row.
     - ``model`` bench figures ``noise_sigma_mv`` and ``rj_sigma_ps`` (``doc/model.rst``,
       section "Eye at 1e-12").
   * - 39
     - The fai figures do not close: raising the output degeneration by 1/8 cuts the port
       current by at most 8/9, so the crossing that read 0.815 now reads 0.71 to 0.74, not the
       0.67 quoted, and at alpha 8 the ss driver tail would sit near 94 mV.
     - low
     - The plan quoted the locked ff corner. The crossing at ff, 0 C, 0.735 V with resistors
       +15 % reads 0.778 (``predriver`` bench through ``benches/design.toml``), 0.022 inside
       the row. The ss driver tail is held by ``lane_driver_tail`` at every corner.
     - ``predriver`` bench rows ``predriver_fai_current`` and ``lane`` bench row
       ``lane_driver_tail``.


Review of the sign-off run-time changes
---------------------------------------

To bring the whole run towards its 30 minutes, the lane and supply benches were changed to
train on the committed blocks data of ``tests/cases/`` instead of making the block runs
again, the predriver bench was split into the cases with their fai and the bare cases, the
flow's settings were changed for a shorter detailed route, and the unit tests were spread
over one worker a core. One fresh reviewer with the specification and the changed plan
reported six faults. Finding 45 misreads the plan: the routed arrivals set the delay of the
bench flops' clock, which is finding 34 and stays listed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 40
     - The committed file is chosen by the setting of the corner's header alone, so after a
       change of a cell or of the wire loads' values a lane run outside the whole sign-off
       would train on data of the old circuits and still print that it used committed data.
     - high
     - The setting also holds a SHA-256 digest of the circuits that the block runs simulate
       (cells handed over, lane top, tap slice, bench parts and wire loads, with comments,
       spacing and subcircuit order folded out). On any other digest the lane and supply
       benches make their own block runs. A crossed corner has a header of its own and no
       committed file, so it never matched.
     - ``tests/test_blocks_committed.py`` (a device change, another wire load, a setting
       field changed, the same cells as signoff hands them over).
   * - 41
     - Data within the rows' tolerance can still move a training decision near a fom step,
       so the lane's codes need not be those the logic finds on the model of the run's own
       block runs.
     - medium
     - The model bench trains the logic again on the committed data and prints the sum of
       the four code differences. The own row ``blocks_committed_codes`` requires 0.
     - ``model`` bench, own row ``blocks_committed_codes`` at tt, ss and ff.
   * - 42
     - Tolerances of 0.1 % of the peak and 0.01 points of duty sit at the simulator's own
       tolerance, so a host with other floating-point paths could fail an unchanged design.
     - medium
     - The code row binds. The data rows were widened to 0.5 % and 0.05 points, which still
       catch any circuit change seen so far (they move the pulses by whole percents). The
       committed data are made on the machine kind that CI runs on, with the same ngspice.
     - ``model`` bench, own rows ``blocks_committed_pulses`` and ``blocks_committed_duty``.
   * - 43
     - Taking out six block-run chains leaves about 159 CPU minutes, so the spec check alone
       needs about 20 minutes on 8 cores, and the faults check, packing and set-up took
       12.5 minutes more in the last run, about 32 minutes in all.
     - medium
     - The faults check was measured to run each fault as a run of its own with about two
       jobs, so the fai's fault ran the whole predriver deck in two rounds. The split deck
       halves that round, and the flow's shorter route shortens both the flow bench, which
       signoff starts last, and its fault. The unit tests run on every core.
     - The clean-clone CI run of commit e436846 took 31 min 53 s (spec check 1564 s,
       faults check 344 s, ``doc/cpu.rst``), still over its aim. With the whole-lane decks on
       KLU and the flow's OpenMP threads passive, the clean-clone CI run of commit 9872f5b
       took 29 min 6 s (spec check 1379 s, faults check 364 s; design note "CI over its 30
       minutes").
   * - 44
     - A flow that converges in fewer passes could route cleanly in the faulted copy, whose
       patch ends the detailed router after its second iteration, so the fault would no
       longer be caught.
     - low
     - The new settings still leave 520 violations after the first iteration and 27 after
       the second. The fault now ends the router after the first, which also shortens the
       faults check, and it was run on the new settings outside signoff (520 violations).
     - ``flow_route_left_open`` in the faults check (doc/flow.rst, Bench and files).
   * - 45
     - The lane's ``d8`` launch reads a committed flow file instead of a transistor path of
       the logic's cells.
     - low
     - None here. The file sets the delay of the bench flops' clock, the ideal delay of
       finding 34, which stays listed (``bench_clock_tree_delay``).
     - ``signoff/pending``.

Bias, mismatch and tap weights
------------------------------

After every locked row was met, the operating points of the main slice at each corner and a
second solve of the committed blocks data showed three faults of the nominal circuit (cases 1
to 3 below, entered as 46 to 48). The review of the plan for them adds its findings 17 and
19 (entered as 49 and 50). The figures are from ``signoff sim`` runs of the schematic named in
``doc/driver.rst``, ``doc/predriver.rst``, ``doc/mismatch.rst`` and ``doc/model.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 46
     - The CML tails sat in triode under a replica at 0.6 vdd of drain: the mux tail at
       0.145 V with gm/gds 0.56 at ss and 0.33 at ss, 105 C, 0.665 V, res -15 %, where the
       main mux carried 60 % of its mirror ratio and swung 0.276 V a side.
     - high
     - A loop for each kind of CML half-circuit around a scaled copy of it (load, on
       devices, tail), so the consumers' tails sit at the replica's drain voltage; mux tails
       64 fins and data devices 52 fins a unit, predriver tails 40 fins a unit. The copies
       are two units since finding 55.
     - ``bias`` bench, own rows ``bias_tail_gain`` (gm/gds 4.0 at that crossing, 9.6 at
       ss) and ``bias_line_ring``; ``predriver`` bench, own row ``predriver_mux_swing``
       (0.342 V at ss, 0.338 V at the crossing, commit 88c9ab8).
   * - 47
     - The loop amplifiers were 2-fin pairs and the replicas 2 to 4 fins: 25 mV of offset on
       the DAC loop's pair moved the main current by 8 % at ss and took the static main tail
       from 0.145 to 0.129 V.
     - high
     - Pairs of 256 fins in the mux, predriver and DAC loops (the first two were 128 until
       finding 55), a DAC replica of two unit cells. The main current's spread is 6.9, 5.2
       and 8.0 % at 3 sigma at tt, ss and ff, and 12.0 % at ff, 0 C, 0.735 V, res +15 %
       (listed, ``bias_main_spread_crossing``).
     - ``bias`` bench (3 sigma of the bias offsets) and ``mismatch`` bench (3 sigma of every
       device of the driver's cells, own rows ``mismatch_*``).
   * - 48
     - The three pulse runs, solved linearly, gave a pre unit 30 % under a main unit at the
       far end at ss. DC runs showed that the taps deliver the same per unit at equal pair
       density, and that the DAC compresses (a main unit carries 201 uA at code 1 and 151 uA
       at code 63 at ss), which the solve put onto pre 48/15 times larger.
     - medium
     - The block runs read each tap's DC code law and the model weighs each code by it, so
       each tap's pulse is solved per unit at its full code. The compression itself is not
       mended (sizes tried in the design note "Pre and post taps weighed under main at ss").
     - ``model`` bench, own row ``tap_weight_deviation`` (pre and post within 5 % of main);
       ``predriver`` bench, own row ``predriver_steering_taps`` (every tap's pair).
   * - 49
     - A replica that is a whole CML half-circuit draws 1.5 to 2 mA, and a scaled one
       mismatches more; with a triode tail the loop gain at the ss crossing is about 0.36,
       and no bench checked the loops' stability at the ff crossing (review of the plan,
       finding 17).
     - high
     - Replicas of one unit (0.27 mA each at tt), two since finding 55 (0.56 and 0.58 mA),
       tails that stay current sources at the ss crossing, 5 pF at each amplifier output.
       The bias block draws 2.04 mA at tt, and the lane 0.983 pJ/bit against the 0.9 target
       (printed, not gated; commit 88c9ab8).
     - ``bias`` bench at tt, ss and ff and at the crossings in ``make crossed`` (ring ratio,
       amplifier margin, settling from a supply ramp).
   * - 50
     - The worst of eight seeds lies near 1.6 sigma, so eight seeds do not show 3 sigma, and
       eight de-emphasis sweeps a corner cost too much (review of the plan, finding 19).
     - medium
     - The mismatch bench first runs a DC sensitivity of 224 devices, warm-started from the
       nominal operating point, and prints 3 sigma figures; de-emphasis comes from DC states;
       eight seeds show headroom; ``make mismatch`` runs 32 and the duty-cycle loop's 16.
     - ``mismatch`` bench, 51 to 58 CPU seconds a corner with the bias devices chained
       through the lines and the slice devices through the driver gates (working tree after
       commit 179c3d4, the three corners side by side), against 162 to 189 in the clean-clone
       CI run of commit e1903f9 before the slices deck; the 32-seed table of ``make mismatch`` in
       ``doc/mismatch.rst``, which also shows where 3 sigma of the linear sensitivity is
       optimistic.

Review of the bias, mismatch and tap-weight changes
---------------------------------------------------

The replica bias, the mismatch bench and the model's code law changed the plan, so one fresh
reviewer with the specification, the plan, the kit notes and a summary of the changes worked
cases through them by hand, with no simulation, and reported 17 faults. Several rest on
assumed device figures that the runs contradict; the measured figure is given beside each.
Runs are ``signoff sim`` runs of the schematic named in the documents cited.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 51
     - The DAC loop sets the unit current as vdd over its resistor, so at ss, 0.665 V, res
       -15 % the driver carries about 35 % more current with 46 mV less output low, and the
       main tail falls towards 0.03 to 0.05 V. A hand estimate also gave 12.9 mA at tt.
     - high
     - None here. The current follows the termination so that the launch swing holds; the
       main tail at that crossing is the listed miss of the driver's headroom. The measured
       main current at tt is 11.93 mA (predriver bench).
     - ``signoff/pending``: ``driver_tail_crossing`` and ``crossed_lane_driver_tail``
       (0.079 V lowest tail in the edges at that crossing on the replica bias, design
       document "Predriver and floating active inductor").
   * - 52
     - The DAC compresses (a main unit 24 % weaker at code 63 than at code 1 at ss), so a
       per-unit row at full code would fail, and the main current at ss is 21 % under 12 mA.
     - high
     - The taps agree within 1.1 % per unit at equal pair density, which is how the lane
       uses them (sum of 63). The main current at ss is 9.52 mA by design of the loop (vdd
       and resistors at their ss values), and the launch swing tracks the termination. The
       compression itself is not mended (design note "Pre and post taps weighed under main
       at ss").
     - ``model`` bench, own row ``tap_weight_deviation`` (3.6, 2.2 and 3.9 % at tt, ss and
       ff); de-emphasis rows of the ``deemphasis`` and ``mismatch`` benches.
   * - 53
     - With every resistor 15 % up at ss and the loads' capacitance fixed, the predriver's
       bandwidth should fall to 11.8 GHz at ss.
     - high
     - None. The predriver bench measured 13.79 GHz at ss and 13.88 GHz at tt on the replica
       bias: its tail current and the fai move with the corner too.
     - ``predriver`` bench, locked row ``predriver_bandwidth`` at every corner; the wire study
       at doubled wire loads (``make margins``, open).
   * - 54
     - The lane and supply benches train on committed blocks data, which the specification's
       block simulations "that CI makes at the same corner" and the rule that benches write
       no cache seem to forbid, and a fault or wire variant could train on stale data.
     - high
     - Kept (design review findings 40 to 42). The model bench makes the block runs at
       every corner in CI and holds the committed data to them; the data carry the corner's
       setting and a digest of every circuit and bench part, and a bench whose setting
       differs makes its own block runs.
     - ``model`` bench, own rows ``blocks_committed_codes``, ``_pulses``, ``_duty``; the
       faults check (a patched circuit changes the digest); ``tests/test_blocks_committed.py``.
   * - 55
     - Replicas of one and two units leave 3 sigma spreads over budget for the mux and
       predriver swings and the main current, and no row held the main current at 3 sigma.
     - medium
     - The main current spreads by 7.0, 5.3 and 8.1 % at 3 sigma at tt, ss and ff (within
       10 %), held by own rows. The mux and predriver replicas went to two units with
       256-fin loop amplifiers, and their targets to 0.54 and 0.64 vdd; the swings then hold
       at 3 sigma and at the worst seed at tt, ss and ff (driver document, section "Bias").
     - ``mismatch`` bench, own rows ``mismatch_main_current_3sigma`` and ``_seed``,
       ``mismatch_mux_swing_3sigma`` and ``_seed``, ``mismatch_predriver_swing_3sigma`` and
       ``_seed``.
   * - 56
     - The kit note's 0.3 V is a differential swing, so 0.3 V a side over-constrains the mux
       and costs its stack headroom.
     - medium
     - None. The plan's budget is 0.3 V a side at every corner and crossing, the stricter
       reading, and the mux tail holds gm/gds 5.0 at the ss crossing with it.
     - ``bias`` bench, own row ``bias_tail_gain``; ``predriver`` bench, own row
       ``predriver_mux_swing``.
   * - 57
     - The fai reference is a plain copy at 0.6 vdd of drain while the fai tails sit lower,
       which the kit note says copies gate voltage, not current.
     - medium
     - Not mended. The fai's current and bandwidth are held at every corner by the
       predriver rows; its inductance and series resistance at each corner are open, for
       a short deck of the fai alone.
     - ``predriver`` bench, own row ``predriver_fai_current`` and locked
       ``predriver_bandwidth``.
   * - 58
     - The single-stage loop amplifiers leave a static servo error of tens of millivolts at
       the tap, which no row measures.
     - medium
     - The swing that the consumers see is measured and held, so the servo error is inside
       it: the mux replica swings 0.354 V a side at tt against a 0.364 V target.
     - ``bias`` bench (replica and consumer swings printed), ``predriver_mux_swing``.
   * - 59
     - The predriver replica has no fai, whose DC shunt lowers the consumers' swing.
     - medium
     - The consumers' swing is measured with their fais, and the replica's target is set so
       that they keep about 0.9 of it: 0.390, 0.364 and 0.407 V a side at tt, ss and ff
       against a replica I·R of 0.64 vdd.
     - ``predriver`` bench, own row ``predriver_swing`` at every corner.
   * - 60
     - The mismatch bench's de-emphasis needs transition and steady levels; pre steering is
       run in one data polarity; the muxes' clock is held, so the idle half of each mux is
       never the on half.
     - medium
     - The bench runs transition and steady states at every post code (46 states), so the
       compression is in its levels. Main and pre also run in their second data state
       (``q0n``, ``r15n``), and the slices deck holds every slice in both clock phases, the
       odd copies with their clocks crossed. The driver's figures in the odd phase are each
       case's own figures moved by its gates' difference between the phases, to first
       order; ``--state-phase odd`` runs the states on odd slices and chains the even phase,
       and gave the same 3-sigma figures at tt.
     - ``mismatch`` bench, own rows ``mismatch_*`` over both phases and data states; its
       nominal states reproduce the ``deemphasis`` bench within 0.0001 dB at tt (mismatch
       document, sections "Decks" and "Sensitivity").
   * - 61
     - If ``alter`` did not reach the OSDI ``delvtrand``, every effect would read 0 and every
       3 sigma row would pass; a cold op per device would cost 26 minutes a corner.
     - medium
     - The sensitivity's sigma and the 32 seeds' spread agree within 10 % for the current,
       tail and output low, and the bench took 174 to 232 CPU seconds a corner.
     - ``make mismatch`` table (doc/mismatch.rst, section "Seeded runs").
   * - 62
     - The lane's dip is typed in from another bench and goes stale when the trained codes
       move; it could come out negative.
     - medium
     - The dip taken off is now that of main 63, where the static tail is taken: the
       ``predriver`` bench's main case at code 63 prints its own dip (tail between edges less
       its lowest, 0.038, 0.026 and 0.049 V at tt, ss and ff), and its row holds it to the
       value that the mismatch bench takes, so a change that deepens the dip fails there.
       The lane's trained codes dip less from a higher static tail.
     - ``predriver`` bench, own row ``predriver_tail_dip_stated``; ``mismatch`` bench,
       ``mismatch_driver_tail_3sigma`` and ``_seed``.
   * - 63
     - The worst case for the loops' stability, ff with resistors +15 % and capacitors
       -15 %, runs only outside CI.
     - medium
     - The bias bench ran there once: ring ratio 0.062, amplifier margin 0.193 V. The crossed
       table is open for a rerun on the changed circuits.
     - ``bias`` bench in ``make crossed`` (design document "Driver, tap DACs, bias, pad and
       decap").
   * - 64
     - The code law is read with one tap a side, and any error lands on pre 3.2 times
       larger.
     - medium
     - Pulse runs at codes that no block run holds (3, 42, 18 and 2, 42, 19 at ss) fell
       within 0.4 % of the model, and the lane agrees with the model within 0.4 to 0.9 %.
     - ``lane`` bench, locked row ``model_agreement``.
   * - 65
     - Muxes of unequal size load the clock tree unequally, skewing them by about 3 ps.
     - low
     - None. The three muxes hang on one net, ``ck_mux``.
     - ``clk_tree`` bench, own rows ``clock_mux_rise``, ``clock_mux_fall``,
       ``clock_retimer_skew``.
   * - 66
     - The largest de-emphasis step at 3 sigma sits near 1 dB.
     - low
     - Measured 0.917, 0.789 and 0.963 dB at 3 sigma at tt, ss and ff.
     - ``mismatch`` bench, own row ``mismatch_deemphasis_step_3sigma``.
   * - 67
     - The bias bench's CPU is not stated, and the energy items do not add up to
       0.9445 pJ/bit.
     - low
     - The bias bench took 77 CPU seconds at tt. The lane's energy is measured by block
       group, and the bias is counted with the driver.
     - ``doc/cpu.rst`` after the closing run; lane bench, ``lane.energy_*_pj_bit``.

Review of the two-unit replicas and the driver's tail capacitors
----------------------------------------------------------------

The mux and predriver replicas went to two units with higher swing targets, each driver pair
gained a tail capacitor (since kept on main alone), the mismatch bench took its dip from the
predriver bench, and lane
decks gained a fallback to Sparse 1.3. One fresh reviewer with the specification, the plan, the
kit notes and a summary of the change worked cases through it by hand, with no simulation,
and reported 8 faults. Runs are ``signoff sim`` runs of the schematic on commit 88c9ab8 unless
named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 68
     - At ss, 0 C, 0.665 V with passives at -15 % the tail capacitor lifts the lane's lowest
       main tail from 0.085 to 0.101 V but lowers its lowest pad from 0.326 to 0.306 V, under
       ``lane_output_low``; at main 63 the tail there would fall further.
     - high
     - Not mended. Sizing the capacitor against both rows, or another way to the headroom,
       stays open with the crossed corners; the predriver bench's lowest tail
       at code 63 there is 0.079 V.
     - ``signoff/pending``: ``crossed_lane_driver_tail`` and ``driver_tail_crossing``; the
       ``lane`` and ``predriver`` benches through ``benches/design.toml``.
   * - 69
     - The mismatch bench's output-low rows are DC levels and miss the pads' undershoot after
       each edge, which the tail capacitor deepened.
     - medium
     - The mismatch bench's output-low rows take the lane's own lowest pad, stated at each
       corner, moved with the bench's DC output low (finding 76). The ``predriver`` bench
       prints the low pad's undershoot at main 63 (``output_dip_v``: 0.0213, 0.0139 and
       0.0215 V at tt, ss and ff) as a figure.
     - ``lane`` bench, own row ``lane_output_low_stated`` and locked row ``lane_output_low``;
       ``mismatch`` bench, own rows ``mismatch_output_low_3sigma`` and ``_seed``.
   * - 70
     - The stated dip is typed at nominal wire loads and passives, so a doubled-wire run
       reads a mismatch headroom that is too high.
     - medium
     - Kept. In such a run ``predriver_tail_dip_stated`` fails and names the stale dip,
       which is what the row is for; the mismatch bench does not run its own transient.
     - ``predriver`` bench, own row ``predriver_tail_dip_stated``, in ``make margins``.
   * - 71
     - The dip row passes when its measurement finds no edge, and constants equal to the
       measured dips leave no room for a numerical change.
     - medium
     - The stated dips are rounded up to 5 mV (0.040, 0.030 and 0.050 V). A case without an
       edge fails that case's edge bandwidth, and a window without samples fails the tail
       minimum.
     - ``tests/test_predriver_post.py`` (edges, tail minimum), ``tests/test_stated.py``
       (stated figure both ways); ``predriver`` bench.
   * - 72
     - The Sparse fallback could settle on another DC solution of the bias loops, and its
       cost is not stated.
     - medium
     - The lane at ff runs on KLU, and its model is built from block runs of which two fell
       back to Sparse; the two agree within 0.89 % (``model_agreement``), so both solved the
       same point. The fallback is printed on the bench's error output; the block runs at ff
       took 676 CPU seconds against 487 and 524 at tt and ss. No check of the replica drops
       in the lane is built.
     - ``lane`` bench, locked row ``model_agreement``; ``tests/test_lane_inputs.py``
       (fallback on a failed operating point only).
   * - 73
     - The swings at 3 sigma after the change are not stated, and the predriver replica no
       longer sits at its consumers' drain voltage.
     - low
     - At 3 sigma at ss the mux swings 0.309 V and the predriver 0.337 V (mismatch document).
       The replica's tail sits at 0.224 V against 0.216 V for the main predriver tail at tt;
       its output sits lower, since it drops 0.64 vdd against the consumers' 0.56 vdd.
     - ``mismatch`` bench, own rows ``mismatch_mux_swing_3sigma`` and
       ``mismatch_predriver_swing_3sigma``; ``bias`` bench (tail voltages).
   * - 74
     - The predriver rows are stated at tt only, while the larger swing and the tail
       capacitor may load the fai.
     - low
     - Stated at tt, ss, ff and the ss crossing (predriver document, section "Results"):
       fai port current 0.60, 0.52 and 0.66 of its tails, bandwidth 14.19, 14.08 and
       14.53 GHz.
     - ``predriver`` bench at every corner, own row ``predriver_fai_current``.
   * - 75
     - The lane's lowest pad at ff is not stated.
     - low
     - 0.352 V at ff.
     - ``lane`` bench, locked row ``lane_output_low`` at every corner.

Review of the slices deck and the stated edges
----------------------------------------------

The mismatch bench gained a slices deck that holds every tap slice in both mux clock phases,
with each slice device chained to the driver states through a 1 mV step of each driver gate,
main and pre in both data states, and an output low that takes the edges into account; the
predriver bench gained the pads' undershoot. One fresh reviewer with the specification, the
plan, the kit notes and a summary of the change worked cases through the runs and the code,
with one ngspice job of its own at a time, and reported three faults. Runs are ``signoff sim``
runs of the schematic on the working tree after commit 179c3d4 unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 76
     - The output low less the predriver bench's undershoot sits 21, 35 and 13 mV above the
       lane's lowest pad at tt, ss and ff (0.3773 against 0.3565 V at tt): the bench's DC
       level has no channel, whose DC resistance lowers it by 9.7 mV at ss, and an isolated
       edge into a bare far end misses the channel's reflections and the pattern (a run of
       the main case at ss with ``pad_esd``, the channel and the far end undershot by
       15.4 mV against 13.8 mV stated as 15 mV).
     - medium
     - The lane's lowest pad is stated at each corner (0.355, 0.360 and 0.355 V, rounded
       down to 5 mV from the clean-clone CI run of commit e1903f9), the mismatch bench moves
       it with its DC output low by the ratio of the DC drops from vdd, and a lane row holds
       the lane's own lowest pad at or above it. The predriver bench's undershoot stays a
       figure without a row.
     - ``lane`` bench, own row ``lane_output_low_stated``; ``mismatch`` bench, own rows
       ``mismatch_output_low_3sigma`` and ``_seed`` (mismatch document, section "Headroom at
       the edges").
   * - 77
     - The de-emphasis range took the largest de-emphasis over both clock phases, so an odd
       phase at 9.0 dB beside an even phase at 10.4 dB passed the range rows at 10.4 dB.
     - medium
     - The range is the smaller of the two phases' largest de-emphasis, at 3 sigma and at
       each seed. The phases differ by at most 0.0018 dB today, so no figure moved.
     - ``tests/test_mismatch.py`` (the worse phase in either order); own rows
       ``mismatch_deemphasis_range_3sigma`` and ``_seed``.
   * - 78
     - The predriver document gave the two pads' lows within 0.4 mV of each other, while at
       ff they are 0.46 mV apart.
     - low
     - Corrected to 0.5 mV.
     - ``predriver`` bench at ff (``output_low_min_v``).

The reviewer found the driver gates to draw no DC current (the ``g_*`` and ``s_*`` nodes agree
to seven digits in every deck), the chained and directly shifted slice devices to agree at tt
and ss within 4e-5 dB and 1.4e-7 V of sigma with the chained steering lower by at most
0.0072 %, the odd phase chained from the even within 1.5e-5 dB of the directly run odd phase
for every seed at tt, and the CPU to follow the counts of operating points.


Current cells, bias loops, the main tail and the lane's worst patterns
----------------------------------------------------------------------

After the replica bias landed, a reading of the bias, DAC and driver netlists, a bias bench
run at ss, 105 C, 0.665 V with resistors 15 % low (``benches/design.toml``), a loop-gain run
of each bias loop broken at its amplifier output and a solve of the committed blocks data gave
the six cases 79 to 84. The plan was changed for them, and its own review gave findings 85 to
89. Figures are of the schematic, from ``signoff sim`` runs named in the design notes cited.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 79
     - At ss, 105 C, 0.665 V, res -15 % the DAC and fai loops stopped regulating: DC loop
       gain -3.8 and -10.9 dB (36 to 38 dB at tt), with ``vbn_dac`` and ``vbn_fai`` 57 and
       32 mV under vdd and their PMOS sources in triode.
     - high
     - PMOS sources at their mirrors' current density, fai tails and reference at half the
       density, DAC cells at 256 fins a unit. Lowest loop gain there 30.9 dB, lowest source
       drop 0.190 V (design note "DAC and fai loops out of regulation at ss with resistors low").
     - Own row ``bias_loop_gain`` (at least 20 dB) at every locked corner and in
       ``make crossed`` (doc/corners_bias.rst).
   * - 80
     - The DAC unit cells were not current sources (main cell gm/gds 3.62, 1.41 and 0.24 at
       tt, ss and the hot ss crossing), and the replica's pair had its gate at vdd while the
       driver's on gate sits 48 to 52 mV lower, so the replica did not copy the cells.
     - high
     - Unit cells of 256 fins (gm/gds 4.18 at the hot ss crossing), a replica of four cells
       under a copy of the pair whose gate is a copy of the predriver's high level, the
       nominal replica resistor (design note "DAC unit cells that were not current sources"); the 256-fin cells'
       gate lines took a pass device of 4 fins a cell and a 1024-fin ``vbn_dac`` diode (design
       note "DAC gate lines kicked by the tail").
     - Own row ``bias_dac_cell_gain`` (at least 3); the bias bench's current a unit against
       code.
   * - 81
     - The 2 pF main tail capacitor holds about 66 fC an edge at ss, which breaks the taps'
       superposition (``tap_weight_deviation`` 9.7, 8.7 and 9.3 %).
     - high
     - Kept: six attempts without it (a 16-fin main unit, the same with a 4/3 predriver,
       lower predriver loads) leave the lowest tail at 0.054 to 0.084 V at the ss
       crossings or break the bandwidth or energy budgets (design note "Main driver tail
       under 0.1 V during the edges at code 63"). The driver document states its cost in
       tap weight.
     - ``tap_weight_deviation`` and ``driver_tail_crossing`` on the pending list; the model
       bench's check pulse run.
   * - 82
     - The loop amplifiers held their taps 3.5 to 19.1 mV off the 0.6 vdd reference against
       a pair offset of 2.2 mV at 1 sigma, so the mux swing read 0.366 V at tt against the
       0.378 V that 0.54 vdd asks.
     - medium
     - PMOS sources at their mirrors' current density, so each amplifier output rests at its
       mirror's voltage (largest error 1.25 mV); one-unit mux and predriver replicas
       (design note "Systematic error of the bias loop amplifiers").
     - Own row ``bias_loop_error`` (at most 2 mV); the mismatch bench's 3-sigma swing rows.
   * - 83
     - ``predriver_edge_ac_high`` read 1.29 to 1.45 against at most 1.1.
     - medium
     - The edge bench splits the ratio into the pair's own limiting (1.20 to 1.23 on a
       linear 34 fF load) and the driver's gate load (1.14 to 1.18); the row stays printed
       and unmet with an ``out_of_reach`` record. The fai's edge gain is held instead.
     - Own row ``predriver_fai_edge_gain`` (at least 1.1); ``predriver_edge`` bench of
       ``benches/design.toml``; design note "Predriver edge faster than its ac response".
   * - 84
     - The lane's eye came from a noiseless 50 % bench clock over PRBS7 alone (0.917 UI,
       127.2 mVppd at ss against a peak-distortion eye of 101 mVppd), and the datasheet's
       energy included the far-end termination.
     - medium
     - At ss the lane sends the model's two worst-case patterns after the PRBS7 bits; the
       bench clock carries 0.2 ps rms of seeded jitter and an input duty of 42 % at ss and
       58 % at ff with the duty code that the logic finds for it; the lane prints the IP's
       own energy a bit.
     - Own row ``lane_worst_pattern_model`` (at most 10 % at ss); ``lane.energy_own_pj_bit``
       in the datasheet.
   * - 85
     - Without the main tail capacitor the tail dips under the cells' 0.1 V at ss even with
       saturated cells.
     - high
     - The capacitor goes only once the lane's and the predriver bench's lowest tails hold
       0.1 V without it at the locked corners and both ss crossings; they did not, so it
       stays.
     - ``lane_driver_tail`` at every corner; the predriver bench's lowest tail in
       ``make crossed``.
   * - 86
     - An ``out_of_reach`` reason resting on Miller multiplication alone would contradict the
       bare predriver's 1.60.
     - high
     - The amplitude and fixed-load runs at tt, ss and ff were made before the record was
       taken; the fai's edge gain is printed at every corner and crossing.
     - ``predriver_edge`` bench; ``predriver_fai_edge_gain``; ``crossed_predriver_fai_edge_gain``
       on the pending list (1.0998 at ss, 0 C, 0.665 V, passives -15 %).
   * - 87
     - A worst-pattern width cannot be compared, and a pattern shorter than the pulse window
       picks up ISI from the PRBS7 bits ahead of it.
     - high
     - Height only, against the model's eye on exactly the bits that the lane sends; each
       pattern spans the cursors until those left outside add up to under 1 % of the eye
       (136 bits each at ss).
     - ``lane_worst_pattern_model`` at ss.
   * - 88
     - Two 40-bit patterns would cost 2.4 CPU minutes a corner on a CI over its aim.
     - medium
     - Patterns at ss only, their length set by the 1 % rule and their cost stated; the
       channel's long tail makes them 136 bits each, 280 bits and about 350 CPU seconds more
       at ss.
     - The lane's CPU in doc/cpu.rst; ``ci_wall_time`` on the pending list.
   * - 89
     - A fourth pulse run near the solve's own codes could not fail.
     - medium
     - The check run is at pre 12, main 30, post 21, far from every solve point, and the bias
       bench prints main's current a unit against code.
     - Own row ``check_pulse_error`` (at most 5 %); the bias bench's code sweep.

One fresh reviewer with the specification, the plan, its review and the kit notes then worked
cases through the changed circuits, benches and runs, with one model bench run of its own at
ff on commit 4240274 and two device decks, and reported four faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 90
     - ``check_pulse_error`` read 5.13 % at ff (at most 5) with the 13-fin pairs, while the
       DAC gate-line note quoted 4.92 % from a run that still had 12-fin pairs, and nothing
       on the pending list covered it.
     - high
     - The note names its runs' pair size and the 5.13 % figure; the row is on the pending
       list with its cause, the main DAC's code compression (finding 92).
     - ``check_pulse_error`` in every CI run; pending row ``check_pulse_error``.
   * - 91
     - The committed blocks data predated the cell, pass-gate, diode and pair changes, so the
       three ``blocks_committed_*`` rows had no figure and the lane and supply benches ran
       their own block runs.
     - high
     - The blocks data were made again on the final circuits (commit 3e2ec9a, ``make
       blocks-cases``).
     - ``blocks_committed_codes``, ``_pulses`` and ``_duty`` (0 at every corner in the
       clean-clone CI run of commit 3e2ec9a).
   * - 92
     - The 256-fin cells meet gm/gds 3, but in weak inversion their current a unit at code 10
       is 11.0, 14.5 and 11.1 % above that at code 63 at tt, ss and ff (31.1 % at the hot ss
       crossing), against the plan's aim that a unit's current not follow the code; one
       256-fin cell at tt carries 188.4 uA at 0.175 V of drain and 209.7 uA at 0.35 V.
     - medium
     - Open: two stacked devices a cell halve the slope at four times the fins (device deck),
       and a cascode has no headroom at the ss crossings. Listed with the figures.
     - Pending row ``dac_code_compression``; the bias bench's ``main_unit_deviation_pct``;
       ``tap_weight_deviation`` and ``check_pulse_error``.
   * - 93
     - The pending rows of ``tap_weight_deviation`` and the energy gave the figures and
       causes of the earlier circuits (9.7 % blamed on the tail capacitor; a 2.04 mA bias).
     - low
     - Both rows rewritten from the clean-clone CI run of commit 3e2ec9a with each change's
       cost in energy.
     - ``signoff/pending``.

The reviewer found the DAC replica's pair-gate copy within 1.5 mV of the main driver's on
gate and its source within 2.3 mV of the main tail at tt, ss, ff and both ss crossings, the
replica's fin counts and resistors consistent with the cells and the pair, the loop-break
code, its sign and the phase-margin interpolation right, the idle cells' leakage under a fifth
of a unit, and the worst-case patterns, their model eye and the jittered clock consistent.
