Channel
=======

The channel is the project's own model of a host board trace behind the module's edge connector. It
is a bench part that sits between the driver's pads and the 50 ohm far-end receiver, so it
takes no ``res_scale``, ``cap_scale`` or ``wire_c``, and its elements have no temperature
coefficients. Every corner sees exactly the same channel.

It is a coupled differential ladder of lumped R, L, C and K elements. LTRA stalls in long
transients and TXL and CPL give no valid ``.ac`` result, so none of them is used.

Structure
---------

The ladder is a chain of pi sections. Each section has a self inductance on each line,
coupled by a K element, a capacitance from each line to ``ref`` and a mutual capacitance
between the lines. The connector comes first (four lossless sections of 85 ohm
differential), then the trace (60 sections of 100 ohm differential). The connector is a
step in impedance near the driver, as in a module whose retimer sits close to its edge
connector.

Loss is added to the trace in two ways:

* Skin effect. Each line has a DC resistor and four parallel RL pairs in series. The pairs
  have poles at 50 MHz, 500 MHz, 5 GHz and 50 GHz, with weights fitted so that the series
  resistance rises as the square root of frequency from 100 MHz to 40 GHz. Because each
  pair also carries inductance, the internal inductance falls with frequency as it should.
* Dielectric loss. Each line has three series RC branches to ``ref`` (Debye poles at
  0.5, 5 and 50 GHz), fitted so that the shunt conductance rises in proportion to
  frequency from 0.5 to 40 GHz. The same branches raise the capacitance at low frequency,
  which gives the dispersion that a lossy dielectric must have.

To keep the transient cheap, the loss branches are placed in every second section and
carry the loss of two. The Debye branches of the mutual capacitance are folded into the
ones to ``ref`` at twice their value. This leaves the odd mode (the differential signal)
exact, while the even mode gets about 20 % more dielectric loss than a real coupled line
would. The first ladder, with loss branches in every section, cost too much CPU time for the
lane (see the design note on the transient cost).

The impedances and the delay are set at 8 GHz. The model subtracts the skin branches'
internal inductance from the self inductance and scales the lossless capacitance down by
the Debye branches' share, so that at 8 GHz each mode sees its nominal impedance and the
nominal section delay.

The trace is kept short (240 ps) and lossy, because a real 14 dB trace would add more than
a nanosecond to every lane transient. To first order, the delay spread caused by skin and
dielectric loss depends on the total loss rather than the length, so the pulse response
has the shape of a longer trace with the same loss, shifted in time. The price is a
larger impedance change at low frequency, where the trace is electrically short anyway.

Values
------

All values live in ``model/channel.py``. The netlist ``circuits/channel/channel.sp`` is
generated from them by ``circuits/channel/generate.py`` and must never be edited by hand.

.. list-table::
   :header-rows: 1

   * - parameter
     - trace
     - connector
   * - sections
     - 60
     - 4
   * - delay per section at 8 GHz
     - 4.0 ps
     - 5.0 ps
   * - odd and even mode impedance at 8 GHz
     - 50 and 60 ohm
     - 42.5 and 52 ohm
   * - inductive coupling (K)
     - 0.098
     - 0.101
   * - DC resistance per side
     - 4.0 ohm
     - none
   * - skin resistance per side at 8 GHz, above DC
     - 61.8 ohm
     - none
   * - loss tangent G/(wC) at 8 GHz
     - 0.154
     - none

In the model, removing the dielectric branches leaves 5.8 dB of loss at 8 GHz, and
removing the skin branches leaves 8.5 dB.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - ``inp inn``
     - near end, at the driver's pads (connector side)
   * - ``outp outn``
     - far end, at the receiver
   * - ``ref``
     - return ground, tied to node 0 in the benches

A bench instantiates it as::

   .include ../circuits/channel/channel.sp
   xchannel txp txn rxp rxn 0 channel

Results
-------

The figures come from ngspice runs of the schematic netlist, with 50 ohm per side at both
ends (100 ohm differential ports). They are printed by ``python3 benches/channel_run.py``.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - differential insertion loss at 8 GHz (.ac)
     - 13.99 dB
   * - largest Sdd21 difference from ``model/channel.py``, 0 to 100 GHz
     - 2.2e-7 (the test allows 1e-5)
   * - DC resistance per side
     - 4.0 ohm
   * - group delay at 8 GHz (at 100 MHz)
     - 242 ps (337 ps)
   * - pulse response peak, for 1 V of differential source EMF
     - 213 mV, 265.5 ps after the centre of the source pulse
   * - largest pulse difference, ngspice transient against FFT of the .ac Sdd21
     - 0.11 % of the peak (the test allows 0.3 %)
   * - elements (R, L, C, K)
     - 1299
   * - circuit equations of the channel with its terminations
     - 989
   * - CPU time of a 20 ns transient, 1 ps maximum step, one thread
     - 5.1 to 6.2 s over three runs on a shared machine

A lane transient of about 300 bits is expected to take about 300 CPU seconds, so the
channel adds roughly 2 % to it.

.. figure:: channel_loss.png

   Differential insertion loss of the schematic netlist from 0 to 20 GHz (ngspice
   ``.ac``, no corner because the channel does not spread), with the S21 of
   ``model/channel.py`` dashed on top. Made by
   ``python3 benches/channel_run.py --plot doc/channel_loss.png``.

Pulse response check
--------------------

The pulse is one 62.5 ps bit (50 % points) with 10 ps linear edges (0 to 100 %), 1 V of
differential source EMF split as +0.5 V and -0.5 V behind 50 ohm per side. The transient
runs to 3 ns with a 1 ps maximum step. The reference is the inverse FFT of the ngspice
``.ac`` Sdd21 from 0 to 100 GHz in 50 MHz steps, times the exact spectrum of the pulse.

The largest difference over 0 to 3 ns must stay below 0.3 % of the pulse peak.
The two runs agree to 0.11 %. The difference falls as the square of the time step (0.43 %
at 2 ps, 0.028 % at 0.5 ps), so it comes from trapezoidal integration and not from the
FFT. The 0.3 % tolerance leaves a margin of about three, and it fails a 2 ps maximum step,
a delay error of 1 ps (1.9 %) and 10 % more loss in dB (8 %). A doubled delay or loss, or
a time axis off by a factor of two, fails by far. The test checks the 2 ps step, the 1 ps
delay, the 10 % loss and the time axis.

Running the tests
-----------------

From the top of the repository::

   python3 -m pytest -q tests/test_channel.py

Each ngspice test runs in its own temporary folder with ``set num_threads=1``. After a
change to ``model/channel.py``, regenerate the netlist with
``python3 circuits/channel/generate.py``. A test fails when the committed netlist differs
from what the generator writes.

Accuracy of the ladder
----------------------

A lumped section overstates the attenuation of the line it stands for by about (wτ)²/8
of that attenuation, where τ is the section delay, and placing the loss branches in every
second section roughly doubles this. The ladder was compared with the same line split
16 times finer (in ``model/channel.py``, not in ngspice).

.. list-table::
   :header-rows: 1

   * - figure
     - ladder against the finer line
   * - loss at 8 GHz
     - 13.99 against 13.85 dB
   * - loss at 20 GHz, 30 GHz and 40 GHz
     - 1.5, 5.3 and 13 dB higher
   * - largest Sdd21 difference up to 40 GHz
     - 0.014
   * - largest pulse response difference
     - 1.1 % of the peak

The ladder adds delay and loss at high frequency. The largest Sdd21 difference lies near
18 GHz, where the transmission is down to about 0.045, and comes mostly from a phase lag of
0.27 rad. The pulse response, which is what the lane sees, stays within 1.1 %. Going to
90 sections would halve that difference at the cost of about 50 % more circuit equations.

Limitations
-----------

* The connector is lossless and the trace has no mutual resistance.
* The even mode carries more dielectric loss than a real coupled line, as explained above.
* No compliance with any standard's channel is claimed.
