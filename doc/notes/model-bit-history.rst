Model bit history
=================

With the tail fixed (Model pad pulse tail), the model still sent zeros before the first
bit. In the linear-driver check (``tests/test_model_ngspice.py``, ngspice with the schematic
channel, pre 0, main 45, post 18) a run that held ones before its data had an eye height of
126.8 mV, and the zero-history model gave 117.3 mV for it, 7.5 % low.

After 16 lead-in bits (1 ns) the far end still carries 13 % of a step from whatever the
driver sent before, because of the channel's skin-effect tail. The lane bench holds its d8
flops at the first word of the data from time zero, so before its first bit the lane sends
that word (seven ones and a zero) for as long as its serialiser runs.

The model now takes a history, sent over and over before the bits, and its default is the
first word of the bits, as the lane bench holds it. With the history of the run it gives
126.79 mV against 126.77 mV. The lane starts from its operating point, so its own history is
close to this default but not exactly it, and a lane with a longer lead-in would depend on
it less.
