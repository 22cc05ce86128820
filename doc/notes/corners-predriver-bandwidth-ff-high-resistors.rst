Predriver bandwidth under 12 GHz at ff with resistors 15 % high
================================================================

The locked ff pairs the fast devices with resistors 15 % low, and there the resized predriver
gives 14.19 GHz. In the crossed-corner runs of commit 26413c0 (``predriver`` bench,
schematic) the fast devices with resistors 15 % high gave 11.55 to 11.96 GHz at all eight
such combinations, under the 12 GHz of ``predriver_bandwidth``. The worst is 0 C and 0.735 V
(11.55 GHz, 1.0 dB of peaking), where ``predriver_fai_current`` also missed at 0.815 against
0.8. The ac figure sets the bandwidth in every case, and the full-swing edge is about 1.4
times faster.

Without the FAI the same cases give 8.26 to 9.23 GHz against 10.83 to 12.09 GHz with the
resistors low, close to the 0.74 of 0.85/1.15, so the predriver pole moves with its load
resistor while the replica bias holds the swing. At equal resistors the fast devices are
slower than the slow ones (11.2 GHz without the FAI at the locked ss, 8.26 GHz at ff, 0 C and
0.735 V), which points to more capacitance at the driver gates at ff, Miller capacitance of the
main pair among it. No locked corner puts the high resistors with the fast devices, so the
worst case was new.

This is not mended yet. About 4 % of bandwidth is missing at the worst combination, for
example from a predriver load resistor 5 % lower with its tail 5 % higher to keep the swing,
and the FAI tail needs a few percent more for its port current to stay under 0.8 of it. The
resistor change raises the bandwidth without the FAI as well, which ``predriver_needs_fai``
already misses at ss with resistors low (up to 14.81 GHz against at most 12), so the two rows
have to be weighed together.

Fai port current, mended
------------------------

The fai's output degeneration went from 8 to 9 kohm a size unit. At ff, 0 C, 0.735 V with
resistors 15 % high the peak port current is now 0.778 of the output tails with capacitors at
+15 % and 0.777 with them at -15 % (``predriver`` bench through ``benches/design.toml``,
schematic, runs ``r2_ff_t0_v735_r115_c115`` and ``r2_ff_t0_v735_r115_c85``). The integrating
capacitor hardly moves the port current (less than 0.2 % between 4.5 and 9 fF a unit), so the
output degeneration was the lever. The change draws no extra current and costs about 1 % of
bandwidth at the locked corners and 1.2 to 1.7 % at the eight ff combinations with resistors
high, which now give 11.35 to 11.81 GHz (11.55 to 11.96 GHz before) and a port current of 0.63
to 0.78 (runs ``r2_ff_t0_v665_r115_c85`` to ``r2_ff_t105_v735_r115_c115``).

Attempts on the bandwidth
-------------------------

The figures below are for main at code 63 alone, with and without its fai, cut from the
``predriver`` bench and run at ff, 0 C, 0.735 V with passives at +15 % (schematic, scratch
runs ``var0``, ``v1``, ``d2`` and ``n6`` in the order of the table). That case sets the bandwidth
at every corner.

.. list-table::
   :header-rows: 1

   * - change
     - bandwidth (GHz)
     - fai port current over tail
     - without the fai (GHz)
   * - none
     - 11.55
     - 0.817
     - 8.26
   * - predriver tail 14 fins a unit, load 1.45 kohm a unit
     - 11.98
     - 0.831
     - 8.58
   * - predriver tail 14 fins a unit, load 1.4 kohm a unit, fai output degeneration 9 kohm
     - 11.92
     - 0.783
     - 8.83
   * - fai output degeneration 6 kohm
     - 12.06
     - 0.898
     - 8.26

The third change already takes the case without its fai to 11.98 GHz at the locked ss, against
at most 12 for ``predriver_needs_fai``, and still leaves the bandwidth short. The fourth holds
the bandwidth only by driving the fai's port current to 0.898 of its tails, and lowers the
driver gate high level by a further 3.5 mV.

The reason is in the corners themselves. The locked ss has the same ``res_scale`` as this
crossing, yet the predriver without its fai reaches 11.20 GHz there and 8.26 GHz here, so the
driver gates at ff, 0 C carry about 1.36 times the capacitance. With ``predriver_needs_fai`` at
most 12 GHz at the locked ss, the bandwidth here is at most 0.7375 · 12 · g = 8.85 · g GHz for
a fai gain g, so g must be at least 1.356. The fai gives 1.40 with its port current at 0.817,
1.37 at 0.780, and a lower load resistor weakens it further (1.35 in the third change), because
its shunt counts for less against a smaller load. The three rows together leave under 1 % of
margin even on paper, so ``predriver_bandwidth`` at this crossing stays a listed miss.

Attempts on the bandwidth without the fai
-----------------------------------------

``predriver_needs_fai`` misses where the resistors are 15 % low, up to 14.81 GHz at ss, 105 C,
0.665 V. Three ways to hold it were checked.

1. Over the crossed corners the predriver without its fai spans 8.26 to 14.81 GHz, 1.79 times.
   Holding ``predriver_bandwidth`` and ``predriver_needs_fai`` at every crossing therefore
   needs a fai gain of at least 1.79 at ff, 0 C, 0.735 V with resistors high. Design review
   finding 29 counted only the resistor spread (1.35). Raising the load resistor by 23 % to
   bring the worst case under 12 GHz would leave about 9.2 GHz at the ff crossing.
2. A stronger fai, with its output degeneration at 6 kohm a unit, reached a gain of 1.46 at
   that crossing (fourth change in the table above), with the port current at 0.898.
3. On the break-even table of the predriver document, a gain of 1.79 needs alpha of about 2.6.
   That costs about 2.3 · 0.35/(2 · 2.6) = 0.155 V of driver gate high level at ss, against the
   46 mV left for the fai, and ``lane_driver_tail`` would fail.

The row stays a listed miss at those crossings.
