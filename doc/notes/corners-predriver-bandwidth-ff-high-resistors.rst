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
