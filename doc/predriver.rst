Predriver and floating active inductor
======================================

Each tap runs through a half-rate CML mux (``mux2_cml``) into a CML predriver
(``predriver``) whose outputs drive the gates of one driver pair. A floating active inductor
(``fai``) sits across the predriver outputs. The three cells are leaves, and the tap slice
connects the fai to the predriver outputs. Main, post and pre use the same cells with a
``size`` parameter.

.. list-table::
   :header-rows: 1

   * - tap
     - ``size``
     - predriver current at tt
     - load resistor
     - fai output tails
     - driver pair (fins a side)
   * - main
     - 5
     - 2.1 mA
     - 200 ohm
     - 2 x 0.11 mA
     - 756
   * - post
     - 3
     - 1.3 mA
     - 333 ohm
     - 2 x 0.07 mA
     - 372
   * - pre
     - 2
     - 0.85 mA
     - 500 ohm
     - 2 x 0.045 mA
     - 180

All tails are ``nmos_lvt`` devices on ``vbn``. The bias block holds I·R of its replica at
0.4 vdd, so the currents follow vdd and ``res_scale`` and the swings stay roughly constant
over the corners. They do not stay exactly constant, because these tails run at a lower drain
voltage than the replica does, and at ss they lose more current than at tt.

Mux
---

The mux has one tail of 80 fins on ``vbn`` and 200 ohm loads. The clock pair sits on the
tail and the even and odd data pairs sit on the clock pair. Clock and data come rail to rail
from CMOS stages. The clock devices are triode switches. The data devices have their gate at
vdd when on, so their source sits one gate-source voltage below vdd (0.43 V at ss). The even
input is selected while ``ck`` is high.

The swing is set by the worst corner. At ss (0.665 V, 105 C) the stack leaves the tail only
0.16 V, and it carries 1.15 mA instead of the 1.54 mA it has at tt. Even with perfect
tracking the ss swing could only be 0.95 of the tt swing, because the bias follows vdd.
The mux is therefore sized for at least 0.25 V a side at ss, which puts it at 0.31 V a side
at tt and 0.34 V at ff.

The architecture asks for a tailless clock pair for headroom. It was tried in an
operating-point run of the main slice with driver, tap DAC and bias (schematic): clock
switches straight to vss, 48-fin data devices and the old 167 ohm loads. It gave 0.27 V a
side at tt, 0.22 V at ss and 0.32 V at ff. Without a tail the current is set by the data
device at nearly vdd of gate drive, which follows neither the bias nor the resistor corner,
so it tracks worse than the squeezed tail does (ss over tt 0.80 against 0.86). The tail
stays, and the mux has more current and larger loads instead.

Predriver
---------

The predriver is a resistor-loaded pair on a tail of 20 fins per size unit. Its on device
has its gate at vdd and its drain about 0.35 V lower, so it always works in triode. How much
the off device conducts then depends on the mux swing and on the tail node, and this is what
limits the swing at ss. The pair has 80 fins per size unit, which keeps the tail node high
enough that the off side carries under 5 % of the tail at ss with 0.265 V of input.

Floating active inductor
------------------------

The fai follows the Mahmoudi-Salama circuit (Chen and Takahashi, "Floating Active Inductor
Based Trans-Impedance Amplifier in 0.18 um CMOS Technology for Optical Applications",
Sections 3.1 and 3.2). Two transconductors are connected back to back. The input pair
(``N1p``, ``N1n``) senses the port voltage and drives the integrating nodes ``xa`` and
``xb``, and the output pair (``N2p``, ``N2n``) returns a current into the ports. Each side
then looks like L = C/(gm1·gm2) in series with R = g/(gm1·gm2), where C and g are the
capacitance and net conductance of an integrating node. The negative resistor is the
cross-coupled pair ``Nca``/``Ncb`` over the triode device ``Nr``. For differential signals
it cancels part of the load conductance of ``xa`` and ``xb``. For common-mode signals the
cross-coupled pair looks like a pair of degenerated diodes, which is the common-mode
stabiliser. The gate of ``Nr`` (Vb3 in the paper) is tied to vdd, so its resistance tracks
the ``nmos_lvt`` process and temperature with the rest of the stage. Both transconductors
have split tails and a degeneration resistor so that they stay linear at full swing.

The predriver sees its load resistor in parallel with R + sL on each side. At low frequency
the fai takes a share of the signal current. Above the zero at R/L (about 25 GHz, set by
the 6 fF per size unit on each integrating node) the inductive branch opens and the full
load resistor comes back. The fai is kept weak on purpose. Every microampere that it draws
from the high output comes through the load resistor and lowers the high level of the
driver gates, and with it the driver's tail headroom. At ss the gate high level is
49 mV below vdd.

The fai output tails must carry the peak port current at full swing, or the fai clips in
transient and its peaking exists only in the ac run. Rather than raise the tails, which would
pull the driver gates down further, the output pair is degenerated with 4 kohm per size unit.
This lowers the port current for a given swing, and the peak port current stays at 0.71 of
the tails at ff, where the swing is largest.

The fai buys a modest gain in bandwidth. In the ``predriver`` bench at tt, run once with the
fai instance removed from the deck, the ac bandwidth of main at code 63 went from 26.3 GHz
without the fai to 28.0 GHz with it, and that of pre at code 15 from 37.2 to 38.7 GHz, for
0.39 dB less low-frequency gain.

Testbench
---------

``benches/predriver.sp`` runs six cases in one deck: main, post and pre at their lowest and
highest tap code. Each case is a slice (mux, predriver and fai with the tap slice's wire
loads), its own ``tap_dac`` at the case's code and a whole ``driver``, loaded by 150 fF of
pad and a far end of 50 ohm and 150 fF per side. The taps not under test have their gates and
tails at vss. One ``bias`` with ``bias_en`` tied high feeds ``vbn`` and ``vbn_dac`` to all
cases. ``benches/predriver_post.py`` turns the vectors into figures.

The only sources are the supply, the CMOS data and clock inputs of the mux (through 50 ohm,
15 ps edges) and the kicks. The clock is held high, so the mux passes its even input.

The transient starts from a supply ramp (no operating point), and every stimulus comes after
t0 = 150 ns, which covers the bias start-up at every corner. The start-up runs at steps of up to 50 ps, and a breakpoint every 2.5 ps from t0
keeps the step near 1 ps where the figures are taken. Kicks of 2 fF times 0.7 V are coupled into the
predriver outputs, in difference at t0 + 2 and t0 + 4 ns and in common mode at t0 + 6 and
t0 + 8 ns, one of each sign. The data then falls at t0 + 10 ns and rises at t0 + 11 ns. The ac
run drives the even data inputs at the balanced point and takes the ratio of predriver output
to predriver input, so the mux is part of the source impedance but not of the figure.

The edge bandwidth is the ac bandwidth scaled by the ratio of two 10-90 % times: the one that
the ac response predicts for the measured input edge, and the one seen at the output. A
linear stage gives the ac figure back, and a fai that clips slows the edge and lowers the
figure. ``bandwidth_ghz`` is the smaller of the two.

A case whose pre-kick common mode is not 0.16 to 0.30 V below vdd, or whose settled swing is
not 0.30 to 0.45 V a side, reports a bandwidth of 0 and ring ratios of 1.

Results
-------

Figures are from the schematic, bench ``predriver`` in the whole sign-off run at each corner,
worst over the six cases, with the driver at 12 fins a unit (756, 372 and 180 fins a side).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - bandwidth (GHz)
     - 17.6
     - 18.5
     - 17.7
   * - peaking (dB)
     - 0
     - 0
     - 0
   * - dm ring ratio
     - 2.0e-5
     - 8.5e-6
     - 4.3e-5
   * - cm ring ratio
     - 3.9e-5
     - 2.0e-5
     - 8.6e-5
   * - edge over ac bandwidth
     - 1.14 to 1.48
     - 1.14 to 1.39
     - 1.13 to 1.53
   * - fai port current over tail
     - 0.60
     - 0.47
     - 0.71
   * - predriver swing a side (V)
     - 0.393
     - 0.343
     - 0.417
   * - driver steering (%)
     - 99.98
     - 99.59
     - 100.0

The bandwidth is the ac figure in every case. The main predriver, loaded by the 756-fin pair,
sets it. With the earlier 480-fin driver the worst case was 27.9 GHz at tt.

Open points
-----------

* The edge comes out 13 to 53 % faster than the ac response predicts, so the test that the
  two bandwidths agree within 10 % does not pass (``predriver_edge_ac_high`` is a listed
  miss). The predriver limits: its output has finished switching while the mux edge is still
  moving, and the ac run is taken at the balanced point, where the driver gates load the
  predriver most. An edge slower than the ac response, which is what a clipping fai would
  cause, was not seen, and the fai port current stays below 0.8 of its tails.
* The mux swings 0.31 V a side at tt instead of 0.25 V, as a result of meeting 0.25 V at ss.
* The bias now settles in about 30 ns at ss, so the 150 ns start-up wait of the bench could be
  shortened to save CPU time.
