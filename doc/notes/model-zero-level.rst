Model all-zero level
====================

The block runs record only 47 UI of each run, 25 to 72 UI after t0, and the pad is still
settling there from what the serialiser sent after power-up. The model fitted a quadratic
drift with the level and took the level at the end of the run. In the linear-driver check
(``tests/test_model_ngspice.py``, 16 bits of start-up pattern before each pulse run, pre 0,
main 45, post 18) the eye height agreed with ngspice to 0.03 mV, but the whole far end sat
5.2 mV below ngspice's and the eye width came out 0.777 UI against 0.827 UI, because the lane
decides at 0 V.

The drift has not died out by the end of a run, so no fit over the run can say where it
ends. The model now takes only the clk8 ripple from the runs and sets the
level's mean from the pulses, at minus half the mean of a train of ones, which holds for a
differential driver without offset. The same check gives 0.826 UI against 0.827 UI and a
mean far-end difference of 0.01 mV.

The far-end agreement of the pulse runs had the same cause. With a quadratic drift and a
ripple taken off the difference it read 0.5 to 1.2 % of the peak. The far end's start-up is
the channel's tail of the bits sent before, so the figure now takes off the model's own
far-end pulses of the 32 bits before bit 0 in any amounts, and reads 0.10 to 0.16 %.
