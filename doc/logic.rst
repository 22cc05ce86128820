Logic
=====

The logic (``rtl/``, top ``arkpeak_logic``) is synthesisable SystemVerilog in two clock
domains. ``cfg_clk`` (100 MHz from the retimer, running from power-up) clocks the register
block, the bring-up sequencer, the duty-cycle loop and the tap training. ``clk2g`` (2 GHz from
the analog divider) clocks the PRBS7 and PRBS31 generators, the core-word capture and the 32:8
serialiser that feeds ``d8`` to ``mux_8to4``. The two clocks are exactly 20:1, and ``clk2g``
stops whenever the divider is held in reset, so every crossing between them is one of the few
listed under Clock domains.

.. list-table::
   :header-rows: 1

   * - module
     - contents
   * - ``arkpeak_logic``
     - top, tap DAC output flops, ``clk2g`` reset
   * - ``arkpeak_regs``
     - cfg bus and registers
   * - ``arkpeak_seq``
     - bring-up sequencer
   * - ``arkpeak_dcc``
     - duty-cycle loop
   * - ``arkpeak_train``
     - tap training and the loaded tap codes
   * - ``arkpeak_reqack``
     - req/ack handshake with the ``data_select`` bundle
   * - ``arkpeak_serial``, ``arkpeak_prbs``
     - ``clk2g`` side: word phase, generators, serialiser
   * - ``arkpeak_sync``, ``arkpeak_rst_sync``
     - two-flop synchroniser, reset synchroniser
   * - ``arkpeak_pkg``
     - register map, states, reset values

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - width
     - domain
     - use
   * - ``cfg_clk_i``, ``rst_ni``
     - in
     - 1
     - cfg
     - register clock, reset (active low, asserted asynchronously)
   * - ``cfg_valid_i``, ``cfg_write_i``, ``cfg_addr_i``, ``cfg_wdata_i``
     - in
     - 1, 1, 4, 32
     - cfg
     - one access a cycle while ``cfg_valid_i`` is high
   * - ``cfg_rdata_o``
     - out
     - 32
     - cfg
     - read data, valid the cycle after the read
   * - ``bias_en_o``
     - out
     - 1
     - cfg
     - ``bias_en`` of the bias block
   * - ``div_rst_o``
     - out
     - 1
     - cfg
     - divider reset (active high), stops ``clk2g``
   * - ``dcc_code_o``
     - out
     - 6
     - cfg
     - duty-cycle adjuster code (``dcc0`` to ``dcc5`` of ``clk_rx``)
   * - ``dcc_chop_o``, ``dcc_strobe_o``
     - out
     - 1, 1
     - cfg
     - chopper phase and comparator strobe of ``dcc_det``
   * - ``dcc_out_i``
     - in
     - 1
     - async
     - raw comparator output of ``dcc_det``
   * - ``tap_pre_o``, ``tap_main_o``, ``tap_post_o``
     - out
     - 4, 6, 5
     - cfg
     - tap DAC codes, zero while the driver is off
   * - ``ready_o``
     - out
     - 1
     - cfg
     - high in READY
   * - ``train_req_o``
     - out
     - 1
     - cfg
     - toggles once for each training proposal
   * - ``train_ack_i``, ``fom_i``
     - in
     - 1, 8
     - async
     - link partner's answer and its figure
   * - ``clk2g_i``
     - in
     - 1
     - clk2g
     - 2 GHz from the divider
   * - ``word_i``
     - in
     - 32
     - clk2g
     - core word, launched by the core on ``word_clk_o`` rising
   * - ``word_clk_o``
     - out
     - 1
     - clk2g
     - ``clk2g``/4 to the core
   * - ``d8_o``
     - out
     - 8
     - clk2g
     - serialiser output to ``mux_8to4``, ``d8_o[0]`` first in time

Every output comes straight from a flop on ``cfg_clk`` or ``clk2g``. None is a decode of a
state register, so none can glitch into the analog blocks.

Registers
---------

The cfg bus takes a write on any ``cfg_clk`` edge with ``cfg_valid_i`` and ``cfg_write_i``
high. A read with ``cfg_write_i`` low returns its data on ``cfg_rdata_o`` one cycle later.
Addresses are word addresses.

.. list-table::
   :header-rows: 1

   * - addr
     - register
     - field
     - bits
     - reset
     - access
   * - 0
     - CTRL
     - ``start``
     - 0
     - 0
     - write 1 to start, reads 0
   * -
     -
     - ``tx_enable``
     - 1
     - 1
     - rw
   * -
     -
     - ``data_select`` (0 PRBS7, 1 PRBS31, 2 and 3 core word)
     - 3:2
     - 0
     - rw
   * -
     -
     - ``dcc_manual``
     - 4
     - 0
     - rw
   * -
     -
     - ``train``
     - 5
     - 0
     - rw
   * - 1
     - TAPS
     - ``pre``, ``main``, ``post``
     - 3:0, 13:8, 20:16
     - 0, 45, 18
     - rw, refused above 63 units
   * - 2
     - DCC
     - ``code``
     - 5:0
     - 32
     - rw, written by the loop with its result
   * -
     -
     - ``settle`` (cfg_clk cycles)
     - 15:8
     - 12
     - rw
   * - 3
     - TIMEOUT
     - ``bias_settle`` (cfg_clk cycles)
     - 7:0
     - 32
     - rw
   * -
     -
     - ``dcc_max_steps``
     - 15:8
     - 64
     - rw
   * - 4
     - TRAIN
     - ``train_max_steps``
     - 7:0
     - 255
     - rw
   * -
     -
     - ``train_floor`` (fom, 158 is 60 mV)
     - 15:8
     - 158
     - rw
   * -
     -
     - ``train_timeout`` (cfg_clk cycles)
     - 31:16
     - 65535
     - rw
   * - 5
     - STATUS
     - ``state``, ``ready``, ``fault``
     - 3:0, 4, 6:5
     - 0, 0, 0
     - ro
   * -
     -
     - ``dcc_done``, ``dcc_fail``, ``taps_invalid``, ``train_done``, ``train_fail``
     - 8 to 12
     - 0
     - ro
   * - 6
     - CODES
     - tap codes loaded (``pre``, ``main``, ``post``) and ``dcc_code_o``
     - 3:0, 13:8, 20:16, 29:24
     - 0, 45, 18, 32
     - ro
   * - 7
     - BEST
     - best training codes and their fom
     - 3:0, 13:8, 20:16, 31:24
     - 0, 45, 18, 0
     - ro

The reset values are chosen as follows. DCC ``settle`` is 12 cycles (120 ns) because the
detector's two averaging poles, 2.5 ns each and loaded by each other, settle to 0.1 % of a
code step in about 65 ns at tt and 85 ns at ss, where the resistors and capacitors are both
15 % high, and the rest is margin for the comparator. ``bias_settle``
is 32 cycles (320 ns), above the bias start-up row's limit of 200 ns. ``dcc_max_steps`` of 64
covers the longest legal search of a phase, 32 codes to a rail and a few for the reversals.
The fault code in STATUS is 0 (none), 1 (CLOCK), 2 (DCC) or 3 (TRAIN).

A TAPS write whose ``pre + main + post`` exceeds 63 is refused. The register keeps its old
codes and ``taps_invalid`` is set until the next accepted TAPS write. An accepted write in
READY also loads the new codes into the DACs at once. At any other time the codes are loaded
by the sequencer's TAPS state.

Sequencer
---------

A write of CTRL with ``start`` set sends the sequencer to RESET from any state, and the
bring-up then runs through the states below. The state numbers are those of STATUS.

.. list-table::
   :header-rows: 1

   * - state
     - code
     - outputs
     - leaves when
   * - RESET
     - 0
     - ``bias_en`` low, ``div_rst`` high, driver off
     - at least 4 cycles and a start seen
   * - BIAS
     - 1
     - ``bias_en`` high, ``div_rst`` high
     - ``bias_settle`` cycles
   * - CLOCK
     - 2
     - ``div_rst`` low
     - four handshake round trips, or FAULT_CLOCK after 64 cycles without one
   * - DCC
     - 3
     - duty-cycle loop runs
     - ``dcc_done`` (or at once with ``dcc_manual``), or FAULT_DCC on ``dcc_fail``
   * - TAPS
     - 4
     - TAPS codes loaded, driver on
     - next cycle: TRAIN if ``train`` is set and PRBS7 selected, else READY
   * - TRAIN
     - 5
     - training proposals
     - training ends, or FAULT_TRAIN on its time-out
   * - READY
     - 6
     - driver on with the loaded codes
     - a new start
   * - FAULT_CLOCK, FAULT_DCC, FAULT_TRAIN
     - 8, 9, 10
     - driver off, every code held
     - a new start

The driver is off when the tap DAC codes are zero. ``tap_*_o`` carry the loaded codes only in
TAPS, TRAIN and READY, and only while ``tx_enable`` is set. In a fault the loaded codes stay in
CODES for inspection until the next start. ``bias_en`` stays high and ``div_rst`` stays low in
every fault state. CTRL.train with a pattern other than PRBS7 selected skips training and sets
``train_fail``, because the partner's figure is only meaningful on PRBS7.

A round trip of the handshake takes 4 ``cfg_clk`` cycles in simulation (req through two
``clk2g`` flops, ack back through two ``cfg_clk`` flops), so 64 cycles a round trip only
trips when ``clk2g`` is missing or stuck.

Duty-cycle loop
---------------

The adjuster code raises the ``clk8`` duty as it rises, and code 32 is balanced. The
detector's comparator answers "duty above the trip point" with chop low and the inverse with
chop high, so the loop takes ``decision = dcc_out XOR chop``, which means "duty high" in both
phases, and steps the code down on it.

A comparator offset of x % of duty moves the trip point to 50 - x with chop low and 50 + x
with chop high. A rule that steps only when both phases agree would stop anywhere inside that
band, so each phase is searched on its own:

1. The code starts at 32 with chop low.
2. After ``settle`` cycles the loop strobes the comparator and steps the code by one LSB
   against the decision.
3. A step in the opposite direction to the one before is a reversal. After the fourth
   reversal the phase dithers between two codes k and k + 1, and its trip code is the lower
   one, k, the highest code that reads duty low.
4. Chop goes high and the same search runs from the code where the first phase ended.
5. The code loaded is the mean of the two trip codes rounded half up, plus a bend term,
   ``(S_low + S_high + 2 + bend) >> 3`` with S the sum of a phase's four reversal codes
   (4k + 2) and the bend in eighths of a code. It is written to DCC.code, ``dcc_done`` is set
   and the sequencer goes on.

For example, take a 42 % input, an adjuster of 0.4 % an LSB and a comparator offset of 0.7 %,
so the trip points are 49.3 and 50.7 % and the duty is 50 % at code 52. The chop-low phase
climbs from 32 and reverses at 51, 50, 51 and 50 (trip code 50). The chop-high phase starts
at 50 and reverses at 54, 53, 54 and 53 (trip code 53). The loop loads
``(202 + 214 + 2) >> 3 = 52`` (the bend term is 0 here), where either phase alone would have
stopped two codes away.

A trip code is only known to within a code, so the result can land up to one code from the
balanced code. When both phases dither between the same pair, the target lies between them
and nothing tells which is nearer. Ties go to the lower code because the detector reads a
little high at every corner (its trip points sit 0.05 to 0.10 % above 50 % in both chop
phases on the transistors), which puts the target just above the code that reads low. Taking
the upper code, as the first RTL did, left four cases of the bench at 1.09 to 1.15 LSB from
50 % (design note "Duty-cycle result more than one LSB from 50 %").

The adjuster's step grows away from code 32, to about 1.2 times the middle step at the ends of
the range at every corner. When the trip codes lie far apart, the duty midpoint of the two
therefore sits beyond their code mean, on the far side from 32. The bend term,
``9 (kL + kH + 1 - 64) (kH - kL)^2 >>> 15`` eighths for trip codes kL and kH, follows a cubic
fit of the adjuster's curve. With a comparator offset of 16 LSB at a 42 % input on the ss model
the trip codes are 30 and 62, so ``S_low + S_high + 2`` is 374 eighths (code 46, 1.02 LSB
from 50 %), and the bend term of 8 eighths makes it 382 (code 47, 0.05 LSB). The design note
"Duty-cycle code midpoint short of the duty midpoint" has the fit and the attempts before it.
With the trip codes up to 10 apart the term is too small to move the loaded code.

The loop fails, with ``dcc_fail`` and FAULT_DCC, after ``dcc_max_steps`` decisions in one
phase, or after eight decisions in a row that push against code 0 or 63. On a failure the
adjuster goes back to the DCC.code value (32 after reset), since a loop that ran into a rail
leaves the clock at its worst duty. With ``dcc_manual`` set the loop is skipped and the
register code stays on the adjuster.

The strobe timing, in ``cfg_clk`` cycles from the edge that changes the code or the chop:

.. list-table::
   :header-rows: 1

   * - event
     - cycle
   * - code or chop changes
     - 0
   * - ``dcc_strobe_o`` rises
     - ``settle`` (at least 1)
   * - ``dcc_out_i`` sampled by the first synchroniser flop
     - ``settle`` + 1 (10 ns after the strobe rises)
   * - ``dcc_strobe_o`` falls
     - ``settle`` + 2
   * - next code or chop change
     - ``settle`` + 3

The comparator must resolve within 10 ns of the strobe's rising edge and hold its output until
it has been sampled. What it does once the strobe has fallen is never used, so a comparator
that resets on the falling strobe works as well as one with an output latch. With the reset
settle of 12 a decision takes 15 cycles (150 ns).

Tap training
------------

The transmitter cannot see its far-end eye, so its taps are trained on the link partner's
figure, ``fom``, which is offset binary in 2 mV steps (128 + eye height / 2, clipped to 0 to
255). A closed eye therefore reads below 128 and still improves as it opens.

Training keeps the codes at 63 units, ``main = 63 - pre - post``, starting from the TAPS
register's ``pre`` and ``post``. It first measures the starting codes, which become the best
so far. It then proposes one change at a time, in the order post +1, post -1, pre +1, pre -1,
then pre -1 with post +1 and pre +1 with post -1, each from the best codes, and skips a
proposal that would take ``pre`` outside 0 to 15 or ``post`` outside 0 to 31. The two diagonal
moves keep ``main`` and follow the eye's ridge over pre and post, which runs diagonally. With
single-field moves alone, a start from pre 0, post 0 on the ss model data stopped at pre 6,
post 18 with 110 mV, 0.93 of the best 118 mV, because every single-field neighbour there was
lower or inside the same 2 mV step (design note "Training stopped on a diagonal ridge at ss"). A
proposal is kept if its fom is at least one step above the best so far, and reverted
otherwise. Six proposals in a row with nothing kept (a skipped proposal counts as one) end the
training with ``train_done``, the best codes loaded and READY. If the
best fom is then below ``train_floor``, ``train_fail`` is set as well. After
``train_max_steps`` measurements (the first included) the sequencer goes READY with the best
codes and ``train_fail``.

Each measurement is a toggle handshake. The codes are loaded, and one cycle later, once
``tap_*_o`` carry them, ``train_req_o`` toggles. The partner measures, puts its figure on
``fom_i`` and then toggles ``train_ack_i``, holding ``fom_i`` until the next toggle of
``train_req_o``. Only ``train_ack_i`` passes through two flops, and ``fom_i`` is taken on the
cycle that the synchronised ack matches ``train_req_o``. A figure can therefore never belong to
another proposal or tear across a bit boundary, whatever the partner's latency. No ack within
``train_timeout`` cycles of the toggle ends in FAULT_TRAIN. A training that starts with the
ack still differing from the req (left so by an earlier fault) first waits, under the same
time-out, for the partner to close it.

Suppose training starts from the register defaults (pre 0, post 18) and the partner reads
169 there. If post +1 reads 165 it is reverted, and if post -1 (post 17) then reads 172 it is
kept. The next proposal is pre +1 from pre 0, post 17, and so on round the order, each
proposal taken from the newest best, until six in a row fail to gain a step.

Clock domains
-------------

.. list-table::
   :header-rows: 1

   * - signal
     - from, to
     - scheme
   * - req/ack handshake
     - cfg to clk2g and back
     - toggle req, two-flop synchroniser on ``clk2g``; ack echoed, two-flop synchroniser
       on ``cfg_clk``
   * - ``data_select``
     - cfg to clk2g
     - bundle held by the cfg side from the req toggle until the ack returns, taken on
       ``clk2g`` when the synchronised req differs from ack
   * - ``clk2g`` reset
     - ``rst_ni`` and ``div_rst_o`` to clk2g
     - asserted asynchronously, released through two flops on ``clk2g``
   * - ``dcc_out_i``
     - comparator to cfg
     - two-flop synchroniser, used only in the strobe window
   * - ``train_ack_i``
     - partner to cfg
     - two-flop synchroniser of a toggle
   * - ``fom_i``
     - partner to cfg
     - not synchronised, taken after the synchronised ack, stable by protocol

The handshake is used for four round trips in CLOCK, which prove that ``clk2g`` runs, and
then once for every change of ``data_select``. A free-running toggle from ``clk2g`` sampled on
``cfg_clk`` would alias, because the clocks are exactly 20:1. The ``clk2g`` reset is asserted
at once because ``clk2g`` has stopped by the time ``div_rst`` is high, and synchronously reset
flops would stay unknown.

The clk2g side and bit order
----------------------------

``arkpeak_serial`` counts a word phase of four ``clk2g`` cycles. ``word_clk_o`` is high in
phases 0 and 1, so the core launches its word at the start of phase 0. The word is captured at
the end of phase 2, 1.5 ns after the launch and 0.5 ns before the next one, and loaded into the
serialiser at the end of phase 3. The serialiser sends ``word[7:0]`` first, then
``word[15:8]``, ``word[23:16]`` and ``word[31:24]``, one byte a cycle, and ``d8_o[0]`` is the
earlier bit of each byte. ``word[0]`` therefore leaves the pad first.

The generators are Fibonacci registers that shift towards their MSB, and each serial bit is
the MSB that leaves. PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1, each filling a
whole word per load with ``word[0]`` the first bit. A change of the selected pattern
reseeds the generator at the next word with all ones, so PRBS7 always starts 1111111 0000001
0000011, as ``benches/prbs.py`` does, and no switch can leave a generator locked at zero. The
word in flight when the change arrives is sent whole.

Logic bench
-----------

``benches/logic.py`` is the ``logic`` command bench of the sign-off configuration. It runs
``arkpeak_logic`` in Icarus under cocotb (``benches/logic_tb/``), one simulation for all
cases, with a wrapper that generates ``cfg_clk`` at 10 ns and ``clk2g`` at 0.5 ns (exactly
20:1) and stands in for the divider: ``clk2g`` stops while ``div_rst`` is high and restarts a
set number of cycles after the release. The model plays the plant and the partner at each
corner, from ``tests/cases/blocks_{tt,ss,ff}.json``: ``model.dcc.DutyPlant`` answers every
strobe with the raw ``dcc_out``, and ``model.lane_model.LaneModel`` gives the partner's fom
from the far-end PRBS7 eye after a latency of its own. The detector stand-in resolves 1 ns
after the strobe rises and resets 1 ns after it falls.

The bench prints a pass or FAIL line for every case and then ``failures``, ``cases`` and
``unknown_outputs``. One LSB in the duty-cycle cases is the mean slope of the detector duty
over codes 0 to 63 at that corner, and a detector offset of x LSB moves the corner's own trip
points by x LSB each way. Where the model puts a phase's trip code outside 0 to 63 the case
expects FAULT_DCC.

.. list-table::
   :header-rows: 1

   * - case
     - count
     - passes when
   * - reset test
     - 1
     - no output bit is x or z at any time after a reset applied with ``clk2g`` stopped,
       through a bring-up and a read of every register
   * - bring-up at ``clk2g`` phases 0, 125, 250 and 375 ps
     - 4
     - READY with ``dcc_done`` and ``train_done`` at tt, and 320 d8 bits equal to PRBS7
   * - ``clk2g`` held low, held high
     - 2
     - FAULT_CLOCK with the driver off
   * - duty-cycle loop: 42, 50 and 58 % inputs, offsets 0, ±0.4, ±3 and ±8 LSB, each corner
     - 63
     - ``dcc_done`` with the detector duty within one LSB of 50 %, or FAULT_DCC where the
       model shows the trip code out of range
   * - beyond the range: 50 % at +40 LSB, 42 % at +16 LSB, each corner
     - 6
     - as above; the first is FAULT_DCC at every corner
   * - TAPS writes summing to 84, 64 and 63
     - 1
     - the first two refused with ``taps_invalid`` and the codes kept, the third accepted
   * - training from the defaults and from pre 0, post 0, each corner
     - 6
     - ``train_done``, every kept flag as the rule gives it, and a model eye at least 0.95 of
       the exhaustive best
   * - partner with random latency up to the time-out and random values on ``fom`` meanwhile
     - 1
     - the same proposals, figures and codes as the prompt partner at tt
   * - partner 300 cycles late, holding its last figure meanwhile
     - 1
     - as above
   * - silent partner
     - 1
     - FAULT_TRAIN with the driver off
   * - pattern switches among PRBS7, PRBS31 and core word at 20 random ``clk2g`` phases
     - 20
     - the old pattern runs from its seed to a word boundary, the new one from its seed to
       the end, within 480 bits of the write
   * - PRBS7 and PRBS31 streams, core words 0x00000001, 0x80000000 and a counting core
     - 5
     - equal to ``benches/prbs.py``'s PRBS7, the PRBS31 reference and the words bit 0 first

Results
~~~~~~~

The figures below come from the logic bench run with the bend term in the loop, with the
plant and the partner from the model on the blocks data in ``tests/cases/`` at each corner
(schematic block runs of the resized slices, the fai's output degeneration at 9 kohm a unit
and the retimer's sized buffers; logic bench outside signoff on the working tree of commit
f9414b3). All 111 cases pass, so ``logic_bench`` (at most 0 failures) and ``logic_dcc_named``
(the 63 cases at the design review's offsets) are met. No output bit was unknown after reset,
and the bench took 61 CPU seconds.

Every bring-up, clock fault, TAPS write, partner, pattern switch and serial case passed. The
20 switches relocked 192 to 224 bits after the write. The duty-cycle cases end as follows.

.. list-table::
   :header-rows: 1

   * - corner
     - cases
     - FAULT_DCC, as the model predicts
     - largest detector duty error at ``dcc_done``
     - one LSB
     - misses
   * - tt
     - 23
     - 2 (the two beyond-range cases)
     - 0.247 %
     - 0.442 %
     - 0
   * - ss
     - 23
     - 1 (50 % at +40 LSB)
     - 0.083 %
     - 0.614 %
     - 0
   * - ff
     - 23
     - 6 (42 and 58 % at ±8 LSB, and both beyond-range cases)
     - 0.038 %
     - 0.332 %
     - 0

The 42 % input at ss with a comparator offset of 16 LSB is one of the two beyond-range cases,
which can still succeed at ss, where the adjuster reaches further. Its trip codes are 30.15 and
62.42 on the model, and the loop loads code 47 at 49.968 %. Without the bend term it loaded
code 46 at 1.023 LSB from 50 %, the only miss of the bench (design note "Duty-cycle code
midpoint short of the duty midpoint"). Such an offset, 10 % of duty, is some forty times the
detector's offset sigma (Duty-cycle detector and runs).

Tap training from the register defaults and from pre 0, post 0 ended as follows (model eye
heights at the far end, blocks data of the 256-fin DAC cells, 13-fin driver pairs and bias loops
at their targets, committed with commit 3e2ec9a; logic bench run outside signoff on the working
tree after commit fb38147, 59 CPU seconds, run folder ``/work/runs/lead/logic_plot``). Every
start ends within 1.6 % of the exhaustive best, which lies at pre 4 at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - start
     - trained codes (pre, main, post)
     - eye
     - exhaustive best
     - ratio
     - proposals
   * - tt
     - defaults
     - 0, 45, 18
     - 138.3 mV
     - 140.5 mV (4, 45, 14)
     - 0.984
     - 5
   * - tt
     - pre 0, post 0
     - 3, 45, 15
     - 140.4 mV
     - 140.5 mV
     - 1.000
     - 58
   * - ss
     - defaults
     - 1, 45, 17
     - 120.0 mV
     - 121.0 mV (4, 45, 14)
     - 0.992
     - 11
   * - ss
     - pre 0, post 0
     - 3, 45, 15
     - 120.9 mV
     - 121.0 mV
     - 0.999
     - 58
   * - ff
     - defaults
     - 1, 44, 18
     - 160.0 mV
     - 162.2 mV (4, 44, 15)
     - 0.986
     - 10
   * - ff
     - pre 0, post 0
     - 2, 45, 16
     - 161.2 mV
     - 162.2 mV
     - 0.994
     - 58

On the blocks data of commit f9414b3, with single-field proposals alone, the training from
pre 0, post 0 at ss stopped at pre 6, post 18 with 110.2 mV, 0.934 of the best, on a ridge of the eye that runs towards lower pre
and higher post. The two diagonal proposals follow it (design note "Training stopped on a
diagonal ridge at ss").

.. figure:: training_trace_ss.png

   Model eye height of each proposal and of the best codes so far, tap training at ss from
   both starts. Logic bench on ``tests/cases/blocks_ss.json`` of commit 3e2ec9a, model (run
   folder ``/work/runs/lead/logic_plot``).

.. figure:: dcc_trace_ss.png

   Duty at the mux clock after each detector decision, duty-cycle loop at ss with a 42 % input
   and comparator offsets of +8 and -8 LSB, the loaded code as a star. Logic bench on
   ``tests/cases/blocks_ss.json`` of commit 3e2ec9a, model (``python3 benches/logic.py
   --plot-dcc``, run folder ``/work/runs/lead/logic_plot``).

``make lint`` runs Verilator's ``--lint-only -Wall`` over the RTL (one waiver, commented in
``arkpeak_dcc``), and ``make synth-check`` runs a generic Yosys synthesis and fails on an
inferred latch or a logic loop. The planted fault ``tests/faults/dcc_step_reversed.patch``
reverses the duty-cycle step and must fail the own row ``logic_dcc_named``, the 63 cases at the
design review's offsets. On the RTL with the bend term it failed 59 of them (logic bench on a
patched copy, model).

Other benches drive the logic through ``benches/logic_run.py``: ``bring_up`` returns the state,
fault, duty-cycle code, trained codes, training trace and the d8 words of PRBS7 from its
seed, and ``dcc_loop`` runs a bring-up without training for a duty-cycle plant alone. Each
call builds and runs in the folder it is given.
