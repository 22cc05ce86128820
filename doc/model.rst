Lane model
==========

The lane model (``model/``) predicts the far-end eye of the lane for any tap codes from a
handful of transistor pulse runs made at the same corner. Each run sends a few isolated ones
through the whole transistor lane at one code set and records the pad and the far end. From
the pad waveforms the model takes the pulse of one bit per code unit of each tap, for even
and for odd bits because the CML muxes are half-rate, and carries it to the far end through
the channel's own transfer. A far-end waveform for any codes and bits is then a sum of these
pulses. Its eye is measured by the lane's own functions, so a model eye and a lane eye mean
the same thing.

The same package holds the duty-cycle plant, which gives the logic's duty-cycle loop the
adjuster's duty and the detector's raw decision for any code.

.. list-table::
   :header-rows: 1

   * - module
     - contents
   * - ``model/blocks.py``
     - reader of the blocks data (``arkpeak-blocks-1``), ``ModelError``
   * - ``model/channel.py``
     - channel ladder, its S21, the transfer from pad to the loaded far end and the
       admittance into the loaded channel
   * - ``model/lane_model.py``
     - ``LaneModel``: per-unit pulses, waveforms, PRBS and peak-distortion eyes, budget,
       search; ``fom``
   * - ``model/ber.py``
     - ``StatisticalEye`` and ``ber_eye``: the eye at a bit error ratio of 1e-12 with
       Gaussian noise and jitter, and its bathtub
   * - ``model/patterns.py``
     - the worst one and the worst zero of peak distortion at one decision time, as bit
       patterns for the lane bench
   * - ``model/dcc.py``
     - ``DutyPlant``

Blocks data
-----------

``blocks.load`` takes a path or a dict and checks it in full before the model sees it. A
missing key, a wrong format string, NaN or inf, a non-integer or out-of-range code, arrays of
unequal length, a time axis ``t_s`` (when a run carries one) off the grid
``start_s + k*dt_s``, fewer than 8 samples a UI, a pulse run whose codes do not sum to 63, and
fewer than three linearly independent code sets all raise ``ModelError`` with the place of
the fault. Extra keys are allowed. Optional top-level ``res_scale`` and ``cap_scale`` override
the corner table of ``benches/spice.py``. The optional ``dc_levels_mv`` holds each tap's code
law (Code law), ``[code, level]`` pairs at ascending codes from 1 to the tap's full code, with
levels finite, non-zero and of one sign. Data without it give a model linear in the codes.
The optional ``check_runs`` holds pulse runs in the same form that the solve leaves out. Each
must sum to 63 units, and a key that is present must hold at least one run.

Pad pulses
----------

Every run is taken onto a grid of whole samples a UI (16 at the usual 3.9 ps), aligned to
the run's ``t0_s``. A sample of the pad is then the all-zero level, a drift, and the pulse of
every one whose window holds it::

   pad(t) = level(t) + drift(t) + sum over ones n of P[n mod 2](t - t0 - n*UI)

The level is periodic in 2 UI, which holds the clk8 ripple. The drift is a quadratic in time
of each run, because a run starts from its operating point and whatever the serialiser sends
after power-up still settles through the channel's slow tail when the data is recorded. Each
pulse has a window from 11 to 31 UI after its bit leaves d8. A bit reaches the pad about
13.5 UI after it leaves d8, so the window holds the driver's whole current with the pre tap
one UI early. Because the grid has whole samples a UI, each of the 16 sub-UI phases is its
own small least squares problem, with 2 level values, 2 drift terms and 20 values of each
parity's pulse as unknowns. All runs must start their bits at the same clk8 phase (``t0_s``
a whole number of 2 UI apart).

A run can be solved when every one's window lies inside the data, the windows of an even
and an odd one do not overlap, and at least 4 UIs of both parities lie outside every window.
The block runs (``benches/model_blocks.py``) send 48 bits with an even one at bit 18 and an
odd one at bit 39 and record from 25 UI after t0 to the end of the lane's tail at 72 UI,
which leaves 7 such UIs. The tests use the same pattern. A run that cannot be solved fails
with a message that says so.

The channel's input impedance moves from about 50 ohm at high frequency to 54 ohm at DC over
some nanoseconds, so a pad pulse has a slow tail that its window cuts off. For a one-UI
current into the pad, about 5 % of the pulse area comes more than 16 UI after the current
(``model/channel.py``). The driver's current, on the other hand, is over within the window.
The model therefore turns the windowed pad pulse into the current that it implies, cuts that
current at the window, and rebuilds the pad pulse with the pad's admittance::

   I(f) = V(f) * Y_pad(f),   V_full(f) = I_cut(f) / Y_pad(f)
   Y_pad = 1/(50 ohm * res_scale) + jw * 150 fF * cap_scale + Y_in(f)

Here Y_in is the admittance into the channel with its far end loaded, from the same ladder
(``channel.input_admittance``). Inside the window the current is exact whatever Y_pad is, so
the window needs to hold the current and nothing more. The reflections and the tail after it
come from Y_pad. The fit is repeated three times with the rebuilt tails taken off the run,
because the level and the drift would otherwise take them up. The driver's own output
conductance and drain capacitance are not in Y_pad. In the linear-driver check below, a
termination taken 15 % high or low moves the model's eye height by 0.45 mV and its width by
0.005 UI, while leaving the tails off lowers the height after zeros from 117.3 to 111.9 mV.

Per-unit pulses
---------------

Each run gives one pulse per parity for its own codes. The per-unit pulses of pre, main and
post follow from the code sets by least squares::

   P[run, q] = pre[run] * h_pre[q] + main[run] * h_main[q] + post[run] * h_post[q]

Pre and post carry their inversion and their one-UI offset inside their own per-unit pulse,
so no sign or shift is applied later. Every run sums to 63 units, so anything that does not
scale with the codes (a clock kick, for example) is shared out in proportion to the codes.
That is exact for every code set of 63 units and an extrapolation for smaller sums. The same
solve gives the clk8 ripple of the all-zero level per unit.

The mean of the all-zero level is not taken from the runs, because there it is mixed with
the drift. A differential driver without offset sends all zeros at minus what it sends for
all ones, so the level's mean is minus half the mean of a train of ones, which is half the
summed far-end pulses of one even and one odd bit over 2 UI.

Code law
--------

A DAC unit does not carry the same current at every code. The more units a pair carries,
the lower its tail sits, and at ss the unit cells leave saturation towards full code (Driver,
Tap weights). Taken as linear, the solve above books main's compression between its codes in
the runs to pre and post, magnified by the ratio of the codes. With the runs at 0/63/0,
0/42/21 and 15/48/0, main's units deliver 10 % more at 48 than at 63 at ss, and pre came out
26 % under main per unit, post 13 % (``tests/cases/blocks_ss.json``, model). The design note
"Pre and post taps weighed under main at ss" gives the runs that traced it.

The block runs therefore read each tap's far-end level per unit at DC against its code
(``benches/tap_levels.py``, the tap slices with their mux clocks held, the driver, DACs, bias,
pads, channel and far end). A tap's level at code c is its step at the far end when its data
goes from 0 to 1 with every other tap's data at 0, over c. The other codes fill the lane's
sum of 63 units, main behind pre or post and post then pre behind main, so the driver's
common mode is the lane's. The law is read at 15 codes of pre, 19 of main and 12 of post, and
straight lines between them stay within 0.1 % of every code's own level at ss. The three
decks took 49, 59 and 57 CPU seconds at tt, ss and ff in the model bench
(``dc_levels_cpu_s``).

Each code then weighs::

   w_tap(c) = c * level_tap(c) / level_tap(full)

and the solve and every waveform use these weights in place of the codes. The per-unit
pulses are then those of each tap at its full code, where pre, main and post run their pairs
at the same density. ``unit_levels_mv()`` gives each tap's settled far-end level per unit
there, the mean of the even and the odd far-end pulse summed over the whole far-end span, and
``tap_weights(levels)`` gives the deviation of pre and post from main in %, each weighed by
minus its level over main's, with the larger of the two in magnitude. A tap of the wrong
polarity reads near -200 %. ``tests/test_tap_weights.py`` builds runs from a DAC whose units
carry 25 % more at code 1 than at full code. The linear solve gives pre 19.4 % under main and
post 8.6 %, as the ratios of the codes predict, and the solve on the law gives both exactly.

Far end
-------

The pad voltage already carries the driver, the pad and every reflection of the channel, so
the far end follows from the pad alone. For the differential (odd) half circuit of the
ladder, with its ABCD chain from the pad::

   T(f) = V_far / V_pad = 1 / (A + B * Y_L),   Y_L = 1/50 ohm + jw * 150 fF

``channel.far_end_transfer`` gives T(f). The first shunt of the ladder sits across the pad
and drops out. The far-end pulses are kept for 64 ns, because the skin branches leave a tail
of about 1e-3 of the peak at 4 ns. The periodic level goes through T(f) one harmonic at a
time.

Superposition holds exactly for the channel. For the driver it holds as far as the tap
currents add linearly in the 50 ohm terminations. The code law takes out each tap's DC
compression with its own code. What the law does not see, such as a pulse shape that changes
with code or the CMOS path's data-dependent kicks, shows as misfit between runs and as a
difference from the lane.

``far_end_mismatch_pct()`` gives, for each pulse run, the largest difference between the
model's far end and the run's ngspice far end, from the first window of the run to its end,
as a share of the run's far-end pulse peak. What the run sent before its bits still reaches
the far end through the channel's tail, so a clk8 ripple and the model's far-end pulses of
the 32 bits before bit 0, in any amounts, are fitted to the difference and taken off first.
A run is too short to show an error that only builds up over many bits, such as a missing
tail, so this figure is no substitute for the comparison with the lane.
``check_pulse_error_pct()`` gives the same figure for each check run. The solve never saw
those codes, so there it measures superposition rather than the fit.

Waveforms and eyes
------------------

The far end for codes c over bits b is::

   v(t) = sum over taps of c_tap * [ level_tap(t) + sum over ones n of h_tap[n mod 2](t - t0 - n*UI) ]

Before ``bits[0]`` the model sends a history over and over, and after the last bit zeros. The
history matters. After 16 lead-in bits (1 ns) the far end still carries 13 % of a step from
the state before the data (``model/channel.py``), so in the linear-driver check below a run
after all ones and a run after all zeros differ by 9.5 mV (8 %) in eye height. The default
history is the first word of the bits, because the lane bench holds its d8 flops at that
word until the data starts. The lane starts from its operating point, so its true history is
that state followed by a few UIs of the first word.

``eye(codes)`` measures the far end with ``align_bits``, ``eye_height_mv`` and
``eye_width_ui`` of ``benches/measure.py``, with the lane's window: 272 PRBS7 bits, 16 lead-in
and 256 compared, and a latency of at most 24 UI (``LEAD_IN_BITS``, ``COMPARED_BITS`` and
``MAX_LATENCY_UI`` of ``benches/lane.py``). The height is the inner opening at the best of 128
phases, negative when the eye is closed, and the width is the span at zero differential.

Peak distortion
---------------

The peak-distortion eye is the worst case over every bit pattern. A bit n of parity q
decided d UI after it leaves d8 sees bit n - j through the pulse of that bit's parity at
d + j. With the all-zero level at the decision time, the worst one and the worst zero are::

   one(d)  = level + p_q(d) + sum over j != 0 of min(0, p_(q-j)(d + j))
   zero(d) = level + sum over j != 0 of max(0, p_(q-j)(d + j))

taken for even and odd bits, the lowest one and the highest zero kept. The height is the
largest one(d) - zero(d), and the width is the longest stretch of d over which the worst one
stays above 0 V and the worst zero below it. The scan runs at 1/128 UI with linear
interpolation between grid points. PRBS7 holds every pattern of seven bits but all zeros, so
with a short pulse the PRBS eye and the peak-distortion eye agree. The channel's long tail
makes the peak-distortion eye the lower of the two.

For example, a main-only pulse with cursors 0.1, 1, 0.4 and -0.1 (x 10 mV a unit, straight
between whole UIs) at main 63 has a peak-distortion height of 63 x (10 - 1 - 4 - 1) =
252 mV at the main cursor. Sampling later loses 1.0 (x 10 mV x 63) a UI and closes at 0.4 UI,
sampling earlier closes at 0.3 UI, so the width is 0.7 UI. The tests check these figures.

Worst-case patterns
-------------------

Peak distortion names the bits that make its worst one and worst zero, and the lane bench
sends them after its PRBS7 bits at ss. ``cursors(codes, d)`` gives, for a bit decided d UI
after it leaves d8, the cursor of every bit n - j for each parity of n, and the all-zero
level at that time. ``patterns.build`` then sets the bits of the worst one (a one on the
decided bit, a one wherever the cursor is negative) and of the worst zero (a one wherever it
is positive), for the parity that is worse for each.

A pattern covers the cursors from j = -pre to j = post, the shortest window whose cursors
left outside add up, in magnitude, to less than 1 % of the eye that the two make
(``OUTSIDE_SHARE``), ties going to fewer pre-cursors. Bits sent before the pattern therefore
reach its decided bit only through cursors outside the window. The post side is long,
because the channel's tail keeps every cursor from the fourth on positive. At ss with the
committed blocks data and codes pre 1, main 43, post 19, the window takes 2 pre-cursors and
133 post-cursors, and the 1 % is about 1 mV. Where the decided bit would land on the other
parity, the pattern takes one more bit ahead of it. The top pattern comes first, the bottom
one straight after it, then zeros up to a whole ``d8`` word, and one more zero word if the
last word holds a one, because the lane holds its last word once the data ends and the model
sends zeros.

``pattern_eye(codes, bits, top, bottom)`` takes the worst-pattern eye of the model over
the bits with the lane's own measurement (``measure.pattern_eye``), at the phase where
``align_bits`` decides the PRBS7 bits. The tests check the window rule on a tail of known sum,
the patterns of hand-set cursors, and that on the knot pulse above the patterns give exactly
the 252 mV of peak distortion in the model's own waveform.

Budget
------

``budget(codes)`` splits the PRBS eye into named terms. The terms in mV add up to
``eye_height_mv`` and those in UI to ``eye_width_ui``.

.. list-table::
   :header-rows: 1

   * - term
     - meaning
   * - ``main_cursor_mv``
     - main cursor at the best peak-distortion decision time, mean of even and odd bits
   * - ``precursor_isi_mv``
     - minus the sum of the magnitudes of the cursors of later bits
   * - ``postcursor_isi_mv``
     - minus the sum of the magnitudes of the cursors of earlier bits, the channel's tail
       included
   * - ``even_odd_mv``
     - loss because the worst one and the worst zero fall on different parities
   * - ``prbs7_pattern_mv``
     - PRBS eye minus peak-distortion eye: the worst patterns the 272 bits never send, and
       the different phase grid
   * - ``unit_interval_ui``
     - 1 UI
   * - ``isi_ui``
     - width of the peak-distortion eye at its own vertical centre, minus 1 UI
   * - ``offset_ui``
     - width lost because the lane decides at 0 V and not at the eye's centre
   * - ``prbs7_pattern_ui``
     - PRBS eye width minus peak-distortion eye width

Search
------

``search()`` returns the code set of 63 units with the largest PRBS eye height, ties going to
the wider eye and then to the lower pre and post codes. There are 512 sets (pre 0 to 15, post
0 to 31, main the rest), and no set above 63 units is ever measured. Each waveform is linear
in the codes, so the per-unit waveforms over the lane's bits are built once. Every set first
gets an upper bound of its height from the samples on the model grid (between two grid points
an interpolated one lies at most at the larger end and a zero at least at the smaller end).
Sets are then measured in order of their bound until no bound reaches the best height found,
which returns what measuring all 512 would. A search of the linear-driver check's model
takes 1.1 CPU seconds.

``fom(eye_mv)`` is the partner's figure, 128 + floor(eye/2) clipped to 0..255. A closed eye
of -10 mV reads 123 and a 60 mV eye reads 158.

Eye at 1e-12
------------

``ber_eye(model, codes, noise_sigma_mv, rj_sigma_ps)`` estimates the far-end eye at a bit
error ratio of 1e-12 from the model's far-end pulses at the given codes. It is a statistical
eye. Every bit is taken as random and independent, so a bit decided at time t sits on the
all-zero level at t, plus its own main cursor when it is a one, plus every other cursor
times a random 0 or 1. The distribution of that sum is built by convolution, one cursor at a
time, on a 0.01 mV grid. A cursor smaller than one bin (most of the channel's far tail)
joins the noise with its own variance. Gaussian noise of ``noise_sigma_mv`` is convolved
in, and random jitter of ``rj_sigma_ps`` enters as a Gaussian mixture over decision times.
Even and odd bits keep their own pulses, as in the peak-distortion eye, and each makes half
of the bits.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - height
     - largest opening over decision times between the level that the ones stay above and
       the level that the zeros stay below, each with an error probability of 1e-12
   * - threshold
     - middle of that opening
   * - width
     - span of decision times over which ones and zeros each err with a probability of at
       most 1e-12 at the threshold
   * - bathtub
     - bit error ratio with equally likely ones and zeros at the threshold, against
       decision time

For a pulse without ISI that puts ones at +A and zeros at -A, the height is
2 (A - 7.03 sigma_v), and a jitter of sigma_rj takes 2 x 7.03 sigma_rj off the width. Where
only half of the ones reach the worst level (a single post-cursor, for example) the factor
is 6.94 instead of 7.03. The bathtub averages ones and zeros, so near an edge where only one
of them errs it sits at half their error probability and reaches 1e-12 a little outside
the width. The height is taken without the jitter, which moves the levels at the best
decision time only to second order. The scan runs at 1/128 UI, and both walls of the
bathtub are scanned again at a quarter of the jitter's sigma. ``tests/test_model_ber.py``
checks the cases above, a post-cursor of either sign, unequal parities in both orders, an
inverted pulse, and garbled noise and pulses, which raise ``ModelError``.

Without noise the 1e-12 eye lies above the peak-distortion eye, because the worst pattern
of the channel's long tail needs far more than 40 bits in a row to line up. With the ss
model at its trained codes the 1e-12 height without noise or jitter is 104.8 mV against a
peak-distortion height of 100.0 mV (``tests/cases/blocks_ss.json``, model).

Noise and jitter
~~~~~~~~~~~~~~~~

Both figures come from ngspice ``.noise`` runs of ``benches/noise.py`` at the corner, with
Sparse 1.3 (``.options sparse``) because KLU breaks ``.noise``.

The voltage noise comes from the three tap slices, the tap DACs at the trained codes, the
bias, the driver, the pads and the decap, with the supply through the lane's package path,
into the channel and the lane's far end (50 ohm and 150 fF a side). The slices sit at rest,
their mux clocks held on the even input and a run of ones on their data, so the run gives
the noise on a settled level, which is what the eye's centre sees. The far-end differential
density is integrated from 1 MHz to 100 GHz through a first-order receiver pole at 12 GHz
(0.75 times the bit rate). The figure holds the transmitter, the channel's resistors and
the far-end termination. A second ``.noise`` with the far-end resistors silent gives the
share of the rest (``noise_without_far_end_mv``).

The random jitter comes from ``clk_rx`` at duty code 32 and ``clk_buffer`` into the three
tap muxes, with both clock inputs at mid-swing through their 50 ohm sources. At that point
the input pair and both mirror amplifiers of ``clk_rx`` are balanced, as they are at every
crossing of the clock, and the bench fails when the amplifier outputs differ by more than
1 mV. The noise of ``op`` - ``on`` and of ``sa`` - ``sb`` is integrated from 10 MHz to
100 GHz, because a receiver's clock recovery tracks the wander below about the bit rate
over 1667. Each is divided by the slope of the same difference at its zero crossings in a
transient of the same deck with the lane's 8 GHz bench clock (20 ps edges), and the larger
jitter of the two is taken. The amplifier outputs carry the input pair's noise as well as
their own, while their transient gain at the crossing is lower than at the balanced point.

What the jitter leaves out:

* The CMOS stages of ``clk_rx`` and ``clk_buffer`` sit at a rail at the balanced operating
  point, so the run does not see their own noise.
* The bench clock is clean apart from the noise of its 50 ohm sources, which is in the
  figure. A real reference clock and its PLL bring jitter of their own.
* The predriver and driver are at rest in the voltage-noise run, so their noise during an
  edge is counted only as voltage noise on the settled levels.

The deterministic jitter is the ISI of the pulses and the even-odd difference of the
half-rate muxes, which the statistical eye takes from the pulses themselves.

Figures
~~~~~~~

Model figures from one model bench run a corner (``signoff sim signoff/arkpeak.toml model
--corner C``), made on a working tree of commit 94f3d1b that held the eye at 1e-12 and other
uncommitted work. The noise and jitter come from the schematic ``.noise`` runs of the same
bench.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - trained codes (pre, main, post)
     - 0, 44, 19
     - 1, 41, 21
     - 1, 42, 20
   * - far-end noise (mV rms), without the far-end termination
     - 0.306, 0.295
     - 0.248, 0.232
     - 0.328, 0.319
   * - random jitter from ``op`` - ``on`` / ``sa`` - ``sb`` (ps rms)
     - 0.067 / 0.090
     - 0.098 / 0.161
     - 0.050 / 0.069
   * - eye at 1e-12, height (mVppd) / width (UI)
     - 113.4 / 0.816
     - 104.1 / 0.813
     - 141.1 / 0.810
   * - threshold at 1e-12 (mV)
     - -0.38
     - -0.37
     - -0.16
   * - PRBS7 eye, height (mVppd) / width (UI)
     - 138.1 / 0.918
     - 120.5 / 0.918
     - 162.4 / 0.900
   * - peak-distortion eye, height (mVppd) / width (UI)
     - 107.1 / 0.794
     - 100.0 / 0.805
     - 134.8 / 0.788

The stretch rows ``model_ber_eye_height`` (at least 60 mVppd) and ``model_ber_eye_width``
(at least 0.55 UI) are printed and gate nothing. These figures are estimates. ngspice's
devices are silent in transient, so no lane run sees noise, and no bit error ratio is
measured anywhere. The lane compares 256 bits. The estimates hold only as far as the noise
and jitter above hold. In these runs the two noise decks took 9.9 to 15.2 CPU seconds a
corner (``noise_cpu_s`` and ``clock_noise_cpu_s``, mostly the clock transient), and the
statistics took 5.6 to 9.9 CPU seconds at ss (timed apart on ``tests/cases/blocks_ss.json``,
less jitter needing a finer scan of the walls). Both are inside the bench's ``cpu_s``
(311 to 369 s).

.. figure:: bathtub_ss.png

   Bathtub of the model at ss and its trained codes at the threshold of the 1e-12 eye. Model
   bench at ss (``signoff sim signoff/arkpeak.toml model --corner ss``), model, drawn by
   ``make bathtub`` (``benches/plot_bathtub.py``).

Duty plant
----------

``DutyPlant(adjuster, trip_pct, input_pct)`` models the duty-cycle loop's plant from the
stepped-code run of the adjuster. The duty at the ck_mux and ck_det pairs is interpolated
linearly between the stepped codes, which keeps it monotonic. The run must cover codes 0 to
63, and a duty that does not rise from one stepped code to the next fails. Another input duty
shifts the whole curve by the shift that the ``inputs`` entries show at their code,
interpolated linearly between input duties, with no shift at the stepped run's own input. An
input outside the entries fails.

The raw decision is the one dcc_det gives, with the chopper swapping the comparator's inputs
while chop is high:

.. list-table::
   :header-rows: 1

   * - chop
     - dcc_out
   * - 0
     - 1 when the ck_det duty is above the chop-low trip point
   * - 1
     - 1 when the ck_det duty is below the chop-high trip point

So ``dcc_out XOR chop`` means "duty high" in either phase. ``trip_codes()`` gives the
real-valued code at which each phase's decision changes, from the inverse of the ck_det curve.
A trip point beyond the adjuster's range gives a code beyond 0 to 63, on the line through the
two nearest stepped codes. For example, with ck_det at 38.5 % + 0.375 % a code and trip points
of 49 and 51 %, the trip codes are 28.0 and 33.3, and their rounded mean (31) is the code that
the loop loads.

Checks
------

``tests/test_model_ngspice.py`` runs the channel netlist in ngspice behind a linear
current-mode driver (ideal current sources of 190.5 uA a unit into the 50 ohm terminations
and 150 fF pads, 15 ps edges, a bit at the pad 13 UI after it leaves d8, odd bits 1.5 ps
late). The driver is a test fixture and stands in for no block of the lane. Three pulse runs
in the block runs' pattern, each after 16 bits of start-up pattern, build the model. Two
272-bit PRBS7 runs at pre 0, main 45, post 18, one after all zeros and one after all ones,
are measured with the lane's functions. The figures below come from that test (ngspice
transients at 1 ps, the schematic channel, no corner).

.. list-table::
   :header-rows: 1

   * - figure
     - ngspice
     - model
   * - eye height after zeros (mV)
     - 117.32
     - 117.29
   * - eye width after zeros (UI)
     - 0.827
     - 0.826
   * - eye height after ones (mV)
     - 126.77
     - 126.79
   * - eye width after ones (UI)
     - 0.884
     - 0.883
   * - largest far-end difference over a PRBS run (mV)
     -
     - 0.30
   * - far-end mismatch of the pulse runs (% of peak)
     -
     - 0.10 to 0.16

The test allows 0.5 mV and 0.01 UI on the eye, 1 mV on the waveform and 0.5 % on the pulse
runs. The model given the wrong history misses the run after ones by 9.5 mV, which the test
also checks. The ngspice runs of the test take about 23 CPU seconds. Another test runs one
bit through the channel netlist with the lane's far end and holds T(f) on the pad waveform to
0.3 % of the far-end peak (0.08 % seen). It fails without the 150 fF and with a 1 ps shift.

Model figures from the transistor pulse runs of each corner (the model bench, and the lane
bench's agreement row) are in the results table of the README, from the clean-clone CI run of
commit 99ca315.

Model bench
-----------

The ``model`` bench (``benches/model_bench.py``, a signoff command bench with every lane block
in its cell list) runs at every corner. It makes the block runs of that corner through the
header and netlist that signoff hands over, builds the model and the duty plant on them, and
brings the RTL up in Icarus with both loops closed on the model (``benches/logic_run.py``):
the duty-cycle loop answers from the plant at a 50 % input, and the partner answers each
training proposal with ``fom`` of the model's PRBS7 eye at the codes loaded, a few cfg_clk
cycles late. Training starts from the TAPS register defaults. The bench then prints the
model's eye at the codes on the logic's DAC ports (``eye_height_mv`` and ``eye_width_ui``,
the locked rows ``model_eye_height_slow`` and ``model_eye_width_slow`` at ss), the
peak-distortion eye, the budget terms (``budget_*``), the exhaustive best with its codes and
``train_ratio``, the loaded duty-cycle code, ``far_end_mismatch_pct`` and the CPU of its
runs. It then makes the two ``.noise`` runs at the trained codes and prints the eye at 1e-12
(``ber_eye_height_mv`` and ``ber_eye_width_ui``, the stretch rows ``model_ber_eye_height``
and ``model_ber_eye_width``), ``ber_threshold_mv``, ``noise_sigma_mv``, ``rj_sigma_ps`` and
the figures behind them (Eye at 1e-12). The bathtub goes to ``ber/bathtub.txt`` in the run
folder, from which ``make bathtub RUN=...`` draws ``doc/bathtub_ss.png``. The bench writes
the blocks data of its runs to ``blocks.json`` in the run folder and compares them with the
committed file of the corner in ``tests/cases/``, which the lane and supply benches train on.
It trains the logic again on the model of the committed data and prints the sum of the
differences of the four codes (``committed_code_change``, own row ``blocks_committed_codes``,
exactly 0), the largest difference of a pulse sample over its trace's peak
(``committed_pulse_change_pct``, own row ``blocks_committed_pulses``, at most 0.5 %) and that
of a duty cycle or trip point (``committed_duty_change_pct``, own row
``blocks_committed_duty``, at most 0.05 points of duty). The code row is the one that binds,
because a difference of the data within the simulator's own tolerance can still move a
training decision. Where no committed file was made at the corner's setting on the same
circuits, with the check run, the bench prints none of the three, so the rows fail there. The lane bench runs the same chain on the committed
data before its transistor run (Lane bench).

The bench also prints each tap's settled far-end level per unit at its full code from its
own solve (``unit_level_pre_mv``, ``unit_level_main_mv``, ``unit_level_post_mv``), the
deviation of pre and post from main (``tap_weight_pre_pct``, ``tap_weight_post_pct``) and
the larger of the two (``tap_weight_deviation_pct``, own row ``tap_weight_deviation``,
within 5 %). Beside them it prints the same levels read directly at DC, the last point of
each tap's code law (``dc_unit_level_*_mv``), the largest difference between the solve and
DC (``unit_level_dc_mismatch_pct``) and how much less main's unit delivers at 63 than at 1
(``dc_main_compression_pct``).

The fourth pulse run, at pre 12, main 30 and post 21, is kept out of the solve. The bench
prints the model's error on its far end as ``check_pulse_error_pct`` (own row
``check_pulse_error``, at most 5 %), measured as ``far_end_mismatch_pct`` is.

.. list-table:: Check run (``benches/model_bench.py --corner C --workers 2``, run folders under ``/work/runs/pulse/``, model on transistor runs)
   :header-rows: 1

   * - circuits
     - corner
     - ``check_pulse_error_pct``
     - ``tap_weight_deviation_pct``
     - run folder
   * - commit 4fd19d2
     - tt / ss / ff
     - 3.09 / 2.22 / 4.33
     - 9.71 / 8.71 / 9.26
     - ``m_base_tt``, ``m_base_ss``, ``m_base_ff``
   * - saturated DAC cells, 2 pF main tail capacitor
     - tt / ss / ff
     - 2.32 / 2.76 / 5.23
     - 8.27 / 5.00 / 10.52
     - ``m_cap_tt``, ``m_cap_ss``, ``m_cap_ff_relaxed``
   * - saturated DAC cells, no capacitor
     - tt / ff
     - 2.57 / 5.18
     - 7.67 / 11.26
     - ``m_nocap_tt``, ``m_nocap_ff``

The saturated cells are those planned for the tap DAC (96 fins a unit), on scratch copies of
the circuits of commit 4fd19d2. A run took 374 to 538 CPU seconds. The taps superpose within
4.4 % at codes that the solve never saw on today's circuits, while the same runs put the tap
weights 9 % apart. That points to main's full-code run, whose departure from its DC law the
solve spreads onto pre, rather than to superposition in the middle of the code range. The ff
figures on saturated cells are over the row and are taken with the lead-in check reporting
rather than stopping (design note "Check pulse run over 5 % at ff on saturated DAC cells").

.. list-table:: Tap weights (``signoff sim signoff/arkpeak.toml model --corner C``, model on transistor runs; DC levels from the schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - level per unit, pre / main / post (mV)
     - 9.30 / 8.97 / 9.05
     - 7.81 / 7.71 / 7.70
     - 10.59 / 10.19 / 10.25
   * - same at DC (mV)
     - 8.93 / 8.99 / 9.01
     - 7.64 / 7.72 / 7.71
     - 10.17 / 10.27 / 10.28
   * - deviation of pre / post from main (%)
     - 3.63 / 0.92
     - 1.31 / -0.12
     - 3.94 / 0.59
   * - solve against DC, largest (%)
     - 4.13
     - 2.24
     - 4.19
   * - main's compression from code 1 to 63 (%)
     - 13.6
     - 23.9
     - 10.6
   * - the same deviation with the linear solve of the committed data (%)
     - -11.1 / -6.1
     - -26.3 / -13.1
     - -6.4 / -4.7

The solve puts pre 2.2 % (ss) to 4.2 % (ff) above its DC level and post within 0.6 % of
it, because whatever the pulse of main changes between 48 and 63 beyond its DC level still
lands on pre, 48/15 times larger. At ss the model trained the codes 3, 42, 18 with an eye of
124.4 mV and 0.998 of the best (3, 41, 19), where the linear model of the committed data had
trained 0, 44, 19 at 118.4 mV and 0.960. Scratch pulse runs at codes that none of the runs
holds (3, 42, 18 and 2, 42, 19 at ss, 3, 41, 19 and 2, 42, 19 at tt, schematic) have pulse
areas within 0.4 % of the model on the code law, where the linear model was 1.6 to 6.3 % off.
The runs and their figures are in the design note. Until
the committed blocks data are made again with the code law, the logic trains other codes on
them than on the bench's own runs (``committed_code_change`` of 4, 6 and 4 at tt, ss and ff),
so the row ``blocks_committed_codes`` fails.

Example
-------

::

   from model import blocks, dcc, lane_model

   data = blocks.load("tests/cases/blocks_tt.json")
   model = lane_model.LaneModel(data)
   codes = {"pre": 0, "main": 45, "post": 18}
   model.eye(codes)                  # Eye(height_mv=..., width_ui=...)
   model.peak_distortion(codes)
   model.budget(codes)
   model.search()                    # ({"pre": .., "main": .., "post": ..}, Eye(...))
   model.far_end_mismatch_pct()      # one figure a pulse run
   model.check_pulse_error_pct()     # one figure a check run
   lane_model.fom(model.eye(codes).height_mv)

   plant = dcc.DutyPlant(data.adjuster, data.trip_pct, input_pct=42.0)
   plant.decision(32, chop=1)

Limitations
-----------

* Each tap's compression with its own code is taken from DC levels. The pulse shape is taken
  as the same at every code, and any change of it between the runs' codes still lands on
  pre and post, magnified by the ratio of the codes.
* The mean of the all-zero level assumes a driver without offset.
* Noise and random jitter enter only the eye at 1e-12, as Gaussian figures from ``.noise``
  runs. The PRBS, peak-distortion and budget figures carry none.
* Bits after the last one are zeros, where the lane bench repeats its last word. Only the
  last compared bits see the difference, through the pre-cursor.
