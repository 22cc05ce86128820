Model pad pulse tail
====================

The first model cut each pad pulse at the end of its window and took the rest of every
pulse run as the all-zero level. In the linear-driver check (``tests/test_model_ngspice.py``,
ngspice with the schematic channel, pre 0, main 45, post 18, all zeros before the data),
with pulse runs of 130 bits recorded from t0 and a window from -8 to 40 UI, it gave an eye
height of 112.2 mV against ngspice's 117.3 mV, although each pulse run on its own agreed
with ngspice to 0.17 % of its peak.

The channel's input impedance moves from about 50 ohm to 54 ohm at DC over nanoseconds, so
every pad pulse has a slow tail of about 5e-4 of its peak a sample that still holds about
3 % of its area beyond 40 UI. One pulse hardly shows it, but the 256 bits of a PRBS run add
it up, and the level fit of each run took up the tails that fell after the windows.

The model now turns the windowed pad pulse into the driver current that it implies, cuts
the current at the window and rebuilds the rest of the pulse through the pad admittance
(50 ohm and 150 fF with the corner's spread, in parallel with the loaded channel). The run is
refitted with the rebuilt tails taken off. Since the window then only has to hold the
current, it could shrink to the 11 to 31 UI that the block runs leave room for. The same
check gives 117.29 mV against 117.32 mV with that window, and 111.9 mV with the tails left
off.
