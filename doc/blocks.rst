Blocks and ports
================

Every leaf block of the lane is one subcircuit in ``circuits/<block>.sp``, named as the
block. The levels above (tap slice, lane top) instantiate the leaves and are included by the
benches. This page is the contract between the blocks: port order, signal levels, clock
edges and bit order.

Conventions
-----------

* Devices are ``nmos_lvt`` and ``pmos_lvt`` only, ``l=20n``, sized by ``nfin``. Instance names
  start with ``N``. Bulk goes to ``vss`` (NMOS) or ``vdd`` (PMOS).
* The reason for each size sits in a short comment beside the device.
* Every internal net of a leaf carries ``C... net vss {wire_c}``. ``wire_c`` is a global
  parameter (0.15 fF) that every bench defines. The nets of ``mux2_cml``, ``predriver``,
  ``fai`` and the tap slice, and the predriver outputs at the driver gates, carry
  ``{wire_slice}`` instead, which the sign-off configuration sets through
  ``circuits/wire/1x.sp`` (0.15 fF) or, with ``-D wire=2x``, ``circuits/wire/2x.sp``
  (0.3 fF) for the wire study. Wire loads do not spread with the corner.
* IP resistors are ``{value*res_scale}`` and IP capacitors ``{value*cap_scale}``. The channel,
  package path, far end and the bench sources do not spread.
* Supplies are the last ports. A leaf and the tap slice end in ``vdd vss``, and the lane top
  in one ``vdd`` port for each block group followed by ``vss``. The corner supply is the
  global ``{vdd}``.
* A cell file holds its subcircuit only: no models, no ``.include``, no sources.

Signal levels
-------------

.. list-table::
   :header-rows: 1

   * - net
     - level at tt
   * - bench clock ``ckp ckn``
     - each side from vdd to vdd - 0.3 V, 50 ohm source, 20 ps edges, 8 GHz
   * - CMOS clocks and data
     - rail to rail
   * - ``mux2_cml`` output
     - 500 mVppd, 0.25 V per side below vdd
   * - ``predriver`` output (driver gates)
     - 0.35 V per side below vdd
   * - driver
     - 12 mA with all taps (63 units of 190.5 uA), 50 ohm on-die to vdd per side,
       600 mVppd launch; output low at least 0.32 V and tail at least 0.1 V at ss

Bit order and clock edges
-------------------------

The serial bit ``b[n]`` occupies unit interval ``n`` (62.5 ps) at the pad. A word leaves
``d8[0]`` first, so ``d8[i]`` carries ``b[8m+i]``.

* ``mux_8to4``: ``d4[j]`` carries ``d8[j]`` then ``d8[j+4]``.
* ``mux_4to2``: ``d2[0]`` carries ``d4[0]`` then ``d4[2]``; ``d2[1]`` carries ``d4[1]`` then
  ``d4[3]``. So ``d2[0]`` holds the even bits and ``d2[1]`` the odd bits.
* ``mux2_cml`` sends its even input while ``clk8`` is high and its odd input while it is low.
* Taps at unit interval ``n``: main carries ``b[n]``, pre ``b[n+1]``, post ``b[n-1]``. So
  ``pre_e = b[2k+1]``, ``pre_o = b[2k+2]``, ``main_e = b[2k]``, ``main_o = b[2k+1]``,
  ``post_e = b[2k-1]``, ``post_o = b[2k]``.
* Every block is non-inverting from its ``p`` side: ``de`` high puts ``outp`` of ``mux2_cml``
  above ``outn``, ``inp`` above ``inn`` puts ``outp`` of ``predriver`` above ``outn``, and
  ``gmain_p`` above ``gmain_n`` puts ``txp`` above ``txn``. Note that the driver device whose
  gate is ``gmain_p`` therefore has its drain on ``txn``.
* Pre and post enter the driver inverted: ``gpre_p`` above ``gpre_n`` pulls ``txp`` below
  ``txn``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - block
     - ports, in order
   * - clk_rx
     - ``ckp ckn dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 clk8 clk8b vdd vss``
   * - clk_buffer
     - ``ckin ckinb ck_mux ck_muxb ck_ret ck_retb ck_div ck_divb ck_det ck_detb vdd vss``
   * - dcc_det
     - ``ck ckb chop strobe dcc_out vdd vss``
   * - divider
     - ``ck ckb div_rst clk4 clk4b clk2 clk2b vdd vss``
   * - mux_8to4
     - ``d8_0 ... d8_7 clk2 clk2b d4_0 d4_1 d4_2 d4_3 vdd vss``
   * - mux_4to2
     - ``d4_0 d4_1 d4_2 d4_3 clk4 clk4b d2_0 d2_1 vdd vss``
   * - tap_retimer
     - ``d2_0 d2_1 ck ckb pre_e pre_eb pre_o pre_ob main_e main_eb main_o main_ob post_e
       post_eb post_o post_ob vdd vss``
   * - mux2_cml
     - ``de deb do dob ck ckb outp outn vbn vdd vss``
   * - predriver
     - ``inp inn outp outn vbn vdd vss``, size parameter for main, pre and post
   * - fai
     - ``p n vbn vdd vss``, size parameter for main, pre and post
   * - driver
     - ``gmain_p gmain_n gpre_p gpre_n gpost_p gpost_n tail_main tail_pre tail_post txp txn vdd
       vss``
   * - tap_dac
     - ``c0 c1 c2 c3 c4 c5 tail vbn_dac vdd vss`` (pre ties c4 and c5 low, post ties c5 low)
   * - bias
     - ``bias_en vbn_mux vbn_pd vbn_fai vbn_dac vdd vss``
   * - tap_slice
     - ``de deb do dob ck ckb gp gn vbn_mux vbn_pd vbn_fai vdd vss``, size parameter
   * - pad_esd
     - ``pad vdd vss``
   * - decap
     - ``vdd vss``
   * - arkpeak_tx (lane top)
     - ``d8_0 ... d8_7 ckp ckn dcc0 ... dcc5 pre0 ... pre3 main0 ... main5 post0 ... post4
       div_rst bias_en dcc_chop dcc_strobe dcc_out clk2 txp txn vdd_clk vdd_cmos vdd_cml
       vdd_tx vss``, size parameters for pre, main and post

In the lane top ``dcc_det`` sits on ``ck_det`` and ``ck_detb`` of ``clk_buffer``, and its
``chop``, ``strobe`` and ``dcc_out`` are the lane ports ``dcc_chop``, ``dcc_strobe`` and
``dcc_out``, which go to the logic.

The lane top's four supply ports are ``vdd_clk`` (clock path), ``vdd_cmos`` (CMOS serialiser
and retimer), ``vdd_cml`` (the three tap slices) and ``vdd_tx`` (driver, tap DACs, bias, pads
and decap). Every block sits on exactly one of them, and "Lane bench", section "Energy",
lists the blocks of each. The lane bench feeds all four from one node through a 0 V meter
each, so they are one supply electrically. A bench that needs no breakdown can tie them
together.

``vbn_mux`` and ``vbn_pd`` bias the tails of ``mux2_cml`` and ``predriver`` (the ``vbn`` port
of each), ``vbn_fai`` the tails of ``fai``, and ``vbn_dac`` the tap DAC unit cells. The mux and
predriver lines come from loops around a one-unit copy of their own half-circuit, which holds
that stage's swing at a fixed share of vdd. ``vbn_fai`` biases an ``nmos_lvt`` tail of
``nfin=2`` at about 24 uA at tt and ``vbn_dac`` a 256-fin unit cell at 188 uA, each from a
replica whose current times its resistor is held at 0.4 vdd. Every current therefore moves with
``res_scale`` and vdd over corners (the driver document, section "Bias").
