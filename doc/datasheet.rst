Arkpeak datasheet
=================

Arkpeak is one 16 Gb/s NRZ current-mode transmitter lane for the host-facing electrical side
of an optical module's retimer. It takes a 32-bit word at 500 MHz from the core, serialises it
to the pad through a three-tap FFE (pre, main, post), and drives a host board trace and
connector of 14 dB loss at 8 GHz into a 50 ohm receiver. The predrivers are peaked by a
Mahmoudi-Salama floating active inductor (FAI) in place of spiral inductors. The lane trains
its own taps against the link partner's eye figure and corrects the duty cycle of its 8 GHz
clock. It is a pre-layout design at transistor level on the ASAP7 kit's low-threshold FinFETs
(``nmos_lvt``, ``pmos_lvt``) for ngspice, with synthesisable SystemVerilog logic and a Python
model, for a supply of 0.7 V ±5 % from 0 to 105 °C.

Features
--------

* 16 Gb/s NRZ from a 32-bit core word at 500 MHz, ``word[0]`` first on the pad.
* Three-tap FFE with current DACs: pre 4 bits, main 6 bits, post 5 bits, in units of
  190.5 uA, the sum held to 63 units by the registers. De-emphasis from 0 to beyond 9 dB in
  steps of 1 dB or less.
* CML 2:1 muxes at half rate, one a tap, each into a predriver with its FAI.
* Duty-cycle corrector on the 8 GHz clock: a 6-bit edge adjuster and a chopped RC-average
  comparator, closed by the logic.
* Tap training on the partner's figure of merit, with the sum held at 63 units.
* PRBS7 and PRBS31 generators and a core-word path.
* Bring-up sequencer with time-outs and fault codes, and a small register block on a
  ``cfg_clk`` bus.
* Replica bias that holds I·R of each stage over corners, with start-up.
* On-die decoupling with a damping branch against the package resonance.

Modes
-----

.. list-table::
   :header-rows: 1

   * - mode
     - set by
     - behaviour
   * - PRBS7, PRBS31
     - CTRL.data_select 0, 1
     - the generator drives the serialiser
   * - core word
     - CTRL.data_select 2 or 3
     - ``word_i`` is sent, launched by the core on ``word_clk_o``
   * - trained taps
     - CTRL.train with PRBS7
     - the sequencer trains the taps after the duty-cycle loop
   * - register taps
     - CTRL.train clear
     - TAPS is loaded as written
   * - manual duty cycle
     - CTRL.dcc_manual
     - the loop is skipped and DCC.code drives the adjuster
   * - driver off
     - CTRL.tx_enable clear, or a fault
     - every tap DAC code is zero

Block diagram
-------------

::

   core word[31:0] --> logic: registers, sequencer, PRBS7/31, 32:8 serialiser at 2 GHz,
   cfg bus, cfg_clk     duty-cycle loop, tap training
                          | d8[7:0]            | tap codes, dcc code, bias_en, div_rst   ^ dcc_out
                          v                    v                                          |
     mux_8to4 --> mux_4to2 --> tap_retimer --+--> mux2_cml pre  --> predriver + fai --+
     (clk2)       (clk4)       (clk8)        +--> mux2_cml main --> predriver + fai --+--> driver --> pad_esd --> txp/txn
                                             +--> mux2_cml post --> predriver + fai --+      ^ tap_dac x3, bias
   ckp/ckn 8 GHz --> clk_rx (duty adjuster) --> clk_buffer --> divider (clk4, clk2 = clk2g)
                                                         +--> dcc_det (chopper, RC averages, comparator) --> dcc_out
   vdd --package-- lane node --+-- vdd_clk  (clock path)          +-- vdd_cml (tap slices)
                               +-- vdd_cmos (serialiser, retimer) +-- vdd_tx  (driver, DACs, bias, pads, decap)

Pins
----

The analog lane top is ``arkpeak_tx`` (``circuits/arkpeak_tx.sp``) and the logic is
``arkpeak_logic`` (``rtl/arkpeak_logic.sv``). The logic's outputs drive the lane's code and
control pins directly.

.. list-table::
   :header-rows: 1

   * - pin
     - dir
     - level
     - function
   * - ``ckp``, ``ckn``
     - in
     - each side from vdd to vdd - 0.3 V, 20 ps edges, into 50 ohm a side
     - 8 GHz differential clock
   * - ``d8_0`` to ``d8_7``
     - in
     - CMOS, rail to rail, 15 to 450 ps after ``clk2`` rises
     - serialiser input from ``d8_o`` of the logic, ``d8_0`` first in time
   * - ``clk2``
     - out
     - CMOS
     - 2 GHz to ``clk2g_i`` of the logic
   * - ``dcc0`` to ``dcc5``, ``pre0`` to ``pre3``, ``main0`` to ``main5``, ``post0`` to
       ``post4``
     - in
     - CMOS
     - adjuster and tap DAC codes
   * - ``div_rst``, ``bias_en``
     - in
     - CMOS
     - divider reset (high stops ``clk2``), bias enable
   * - ``dcc_chop``, ``dcc_strobe``, ``dcc_out``
     - in, in, out
     - CMOS
     - duty-cycle detector's chop phase, strobe and decision
   * - ``txp``, ``txn``
     - out
     - CML, 50 ohm on-die to vdd a side; output low at least 0.32 V
     - serial output to the channel
   * - ``vdd_clk``, ``vdd_cmos``, ``vdd_cml``, ``vdd_tx``
     - supply
     - 0.665 to 0.735 V
     - one supply, split into block groups for metering
   * - ``vss``
     - ground
     -
     -

The logic's own ports (cfg bus, ``rst_ni``, ``cfg_clk_i``, the partner's ``train_req_o``,
``train_ack_i`` and ``fom_i``, ``word_i`` and ``word_clk_o``) are listed in the logic
document, section "Ports". ``cfg_clk_i`` runs at 100 MHz.

Register map
------------

Word addresses on the cfg bus. A write is taken on a ``cfg_clk`` edge with ``cfg_valid_i``
and ``cfg_write_i`` high, and a read returns its data one cycle later.

.. list-table::
   :header-rows: 1

   * - addr
     - register
     - fields (bits)
     - reset
     - access
   * - 0
     - CTRL
     - ``start`` (0), ``tx_enable`` (1), ``data_select`` (3:2), ``dcc_manual`` (4),
       ``train`` (5)
     - 0, 1, 0, 0, 0
     - rw, ``start`` reads 0
   * - 1
     - TAPS
     - ``pre`` (3:0), ``main`` (13:8), ``post`` (20:16)
     - 0, 45, 18
     - rw, a sum above 63 is refused and sets ``taps_invalid``
   * - 2
     - DCC
     - ``code`` (5:0), ``settle`` in cfg_clk cycles (15:8)
     - 32, 12
     - rw, ``code`` written by the loop
   * - 3
     - TIMEOUT
     - ``bias_settle`` in cfg_clk cycles (7:0), ``dcc_max_steps`` (15:8)
     - 32, 64
     - rw
   * - 4
     - TRAIN
     - ``train_max_steps`` (7:0), ``train_floor`` in fom (15:8), ``train_timeout`` in
       cfg_clk cycles (31:16)
     - 255, 158 (60 mV), 65535
     - rw
   * - 5
     - STATUS
     - ``state`` (3:0), ``ready`` (4), ``fault`` (6:5), ``dcc_done`` (8), ``dcc_fail`` (9),
       ``taps_invalid`` (10), ``train_done`` (11), ``train_fail`` (12)
     - 0
     - ro
   * - 6
     - CODES
     - loaded ``pre`` (3:0), ``main`` (13:8), ``post`` (20:16), ``dcc`` (29:24)
     - 0, 45, 18, 32
     - ro
   * - 7
     - BEST
     - best training codes (3:0, 13:8, 20:16) and their fom (31:24)
     - 0, 45, 18, 0
     - ro

The partner's figure ``fom`` is offset binary in 2 mV steps, 128 plus half the eye height in
mV, clipped to 0 to 255.

Bring-up
--------

A write of CTRL with ``start`` set runs the sequence below from any state. Each time-out is a
register field, so the reset values can be changed before the start.

.. list-table::
   :header-rows: 1

   * - state (code)
     - action
     - leaves when
     - time-out and fault
   * - RESET (0)
     - bias off, divider held in reset, driver off
     - 4 cycles and a start
     -
   * - BIAS (1)
     - ``bias_en`` high
     - ``bias_settle`` cycles (320 ns at reset)
     -
   * - CLOCK (2)
     - divider released, four req/ack round trips over ``clk2g``
     - the fourth round trip
     - 64 cycles without one: FAULT_CLOCK (8), fault code 1
   * - DCC (3)
     - duty-cycle loop, each chop phase searched on its own
     - ``dcc_done``, or at once with ``dcc_manual``
     - ``dcc_max_steps`` decisions in a phase or eight against a rail: FAULT_DCC (9), fault
       code 2, adjuster back to DCC.code
   * - TAPS (4)
     - TAPS loaded, driver on
     - next cycle
     -
   * - TRAIN (5)
     - one proposal at a time on the partner's figure, sum held at 63
     - six proposals in a row with no gain, or ``train_max_steps`` measurements
     - no ack within ``train_timeout``: FAULT_TRAIN (10), fault code 3
   * - READY (6)
     - driver on with the loaded codes
     - a new start
     -

In a fault state the driver is off, ``bias_en`` stays high, ``div_rst`` stays low and the
loaded codes stay readable in CODES until the next start. A duty-cycle decision takes
``settle`` + 3 cycles (150 ns at reset). The logic document has the loop's and the training's
rules with worked examples.

Results
-------

Every row of the specification and of the project's own configuration is below at each corner
where it runs. The lane carries 256 compared bits of the RTL's PRBS7 through the pads, the
package path and the channel in ngspice at each corner, so an error count of 0 is over those
256 bits and proves no low error rate. ngspice's devices are silent in transient. The eye at a
bit error ratio of 1e-12 is an estimate of the model (section "Eye at 1e-12").

.. include:: results.rst

Energy
------

The lane draws from one supply, split into four block groups each metered by its own 0 V
source in the lane bench, and the far-end termination rail delivers the rest of the driver's
current. The items add up to ``lane.energy_pj_bit`` and are in the second table of section
"Results" (``lane.energy_*_pj_bit``): clock path (``clk_rx``, ``clk_buffer``, ``divider``,
``dcc_det``), CMOS serialiser and retimer, CML muxes with predrivers and FAIs, the driver with
its DACs, bias, pads and decap, the package path, and the termination rail. The synthesised
logic is excluded, as the specification's energy row says.

The specification's row counts the far-end termination, which carries about a quarter of the
total. Published transmitters usually give their own supply alone, so the lane also prints
``lane.energy_own_pj_bit``, every supply item of the IP without the termination rail. Both
figures are pre-layout (schematic with estimated wire loads) and include no PLL, since the
8 GHz clock comes from the bench.

.. list-table:: Energy a bit (``lane`` bench, clean-clone CI run of commit 3e2ec9a, schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - total, with the far-end termination (pJ/bit)
     - 1.001
     - 0.789
     - 1.302
   * - the IP's own supply, without it (pJ/bit)
     - 0.742
     - 0.569
     - 0.995

The total at tt rose from 0.980 pJ/bit with the changes that made the DAC cells current
sources and brought the bias loops to their targets. Each change at tt: the one-unit mux and
predriver replicas with a four-cell DAC replica take the bias block from 2.04 to 1.88 mA
(-0.007 pJ/bit), the 1024-fin ``vbn_dac`` diode that holds the DAC gate lines adds 0.74 mA
(+0.032 pJ/bit), the predriver and mux currents at their replicas' targets add 0.17 mA
(+0.008 pJ/bit), and the main current is 0.16 mA lower (-0.005 pJ/bit in the termination and
driver). The 13-fin driver pairs, the worst-case patterns and the jittered clock draw nothing.
The miss against 0.980 is on the pending list (``energy_target_after_bias``).

The bias block is counted with the driver. Its replicas are scaled copies of the stages that
they bias, and they make up most of its current.

.. list-table:: Bias block at tt (``bias`` bench, ``signoff sim``, run folder ``/work/runs/gates/b3_tt``, schematic)
   :header-rows: 1

   * - part
     - scale
     - current
   * - mux replica (``vbn_mux``)
     - one mux size unit
     - 0.288 mA
   * - predriver replica (``vbn_pd``)
     - one predriver size unit
     - 0.296 mA
   * - fai reference (``vbn_fai``)
     - 8 fai tail fins
     - 0.099 mA
   * - DAC replica (``vbn_dac``)
     - four DAC unit cells under four units of the driver pair
     - 0.755 mA
   * - ``vbn_dac`` diode, other diodes, amplifiers, reference divider and the copy of the
       predriver's high level
     -
     - 1.185 mA
   * - whole block
     -
     - 2.62 mA, about 0.115 pJ/bit

The ``vbn_dac`` diode of 1024 fins carries about as much as the DAC replica. It holds the DAC
cells' gate lines when the main tail steps, which a 64-fin diode left to settle over
nanoseconds (design note "DAC gate lines kicked by the tail"). The block drew 2.04 mA at tt
with two-unit mux and predriver replicas and a two-cell DAC replica (``bias`` bench on the
circuits of commit 22e80e8, run folder ``/work/runs/cells/old_bias_tt``, schematic). With the
loop amplifiers' error gone, one-unit replicas with swing targets of 0.54 and 0.64 vdd hold
the swings at 3 sigma of threshold mismatch (``mismatch`` bench, run folders
``/work/runs/cells/f1_mismatch_*``).

Eye at 1e-12
------------

The model estimates the eye at a bit error ratio of 1e-12 from its far-end pulse responses at
the trained codes, as a statistical eye in which every bit is random and independent, with
Gaussian voltage noise and Gaussian random jitter added (rows ``model_ber_eye_height`` and
``model_ber_eye_width``, stretch, in section "Results"). It is an estimate, and no bit error
rate is measured. The figures it assumes are printed beside it (``model.noise_sigma_mv``,
``model.rj_sigma_ps``) and come from ngspice ``.noise`` runs at the same corner:

* Voltage noise: the three tap slices at rest on a settled level, the tap DACs at the trained
  codes, bias, driver, pads and decap, through the package path and the channel into the far
  end, integrated through a first-order 12 GHz receiver.
* Random jitter: ``clk_rx`` and ``clk_buffer`` into the mux clock inputs at the balanced point,
  the output noise from 10 MHz to 100 GHz over the slope at the crossing. The CMOS stages of
  the clock path and the reference clock's own jitter are not in this figure.
* Deterministic jitter and intersymbol interference come from the pulses themselves.

The model document, section "Eye at 1e-12", has the method and its tests.

Logic area
----------

The routed logic's area, cell count and power are printed by the flow bench
(``flow.area_um2``, ``flow.cell_count``, ``flow.power_mw`` in section "Results"). The flow
document gives the constraints, the corners and the derate.

Plots
-----

.. figure:: channel_loss.png

   Channel loss, ngspice ``.ac`` of ``circuits/channel/channel.sp``.

.. figure:: lane_eye_tt.png

   Far-end eye at tt, lane bench, schematic.

.. figure:: lane_eye_ss.png

   Far-end eye at ss, lane bench, schematic.

.. figure:: lane_eye_ff.png

   Far-end eye at ff, lane bench, schematic.

.. figure:: bathtub_ss.png

   Bathtub at ss from the model, with the noise and jitter of section "Eye at 1e-12".

.. figure:: training_trace_ss.png

   Tap training at ss, logic bench on the model.

.. figure:: dcc_trace_ss.png

   Duty-cycle loop at ss with a 42 % input and comparator offsets of ±8 LSB, logic bench on the
   model.

Not covered
-----------

* No layout of the analog blocks. Every transistor figure is from the schematic with
  estimated wire loads of 0.15 fF a net (0.3 fF in the wire study, doc/margins.rst). The
  logic is routed by the stock flow, with no sign-off DRC deck beyond the flow's own checks and
  no LVS.
* No compliance with any standard is claimed. The channel is the project's own RLGC model.
* The error-free figures cover 256 compared bits a corner in the lane and 127 in each run of
  the supply bench. No bit error rate is measured, and the eye at 1e-12 is a model estimate.
* Mismatch is threshold mismatch alone (25 mV/sqrt(nfin)), with no mismatch of resistors or
  pads. The duty-cycle bench runs four fixed seeds on the clock path. Over 16 seeds the loop
  fails at ff on two of them and leaves the duty uncorrected (``make mismatch`` on commit
  a5707ef, schematic; listed, ``dcc_reach_seeds``). The mismatch bench runs a DC sensitivity
  over every transistor of the bias, tap slices, tap DACs and driver and eight fixed seeds of
  the same cells, at DC only (design document "Mismatch of the driver's cells"). Main and pre
  are steered in both data states and every mux in both clock phases, with the driver's
  figures in the odd phase taken to first order from the gates' difference between the
  phases. Mismatch is not run in transient, so the main tail's dip at
  the edges is stated from the predriver bench and the lowest pad from the lane, both at the
  nominal circuit.
* The crossed corners (doc/corners.rst) are run outside CI, and their misses are listed in
  ``signoff/pending``.
* The lane bench launches ``d8`` from FinFET flops whose clock is ``clk2`` through an ideal
  XSPICE delay standing for the synthesised logic's clock tree (design review finding 34).
* The full-swing edge of the predriver is faster than its ac response predicts
  (``predriver_edge_ac_high``, a listed miss of a row of the project's own).
