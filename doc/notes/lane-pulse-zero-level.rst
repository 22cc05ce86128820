Pulse runs and the all-zero level
=================================

The first pulse figures at tt (``benches/model_blocks.py``, schematic) took each run's
baseline as a smooth drift through the UI means outside the pulse windows. The unit pulse of
pre then failed the settling check, still above 1 % of its peak at the end of its window. The
all-zero level carries a ripple of 3.3 mV rms with a period of one UI, and the pre pulse is
solved from a run that holds only 15 pre units, so the ripple that was left in each run came
through about four times larger per unit.

The baseline is now a quadratic drift and a 2-UI ripple fitted together to the samples
outside the windows. Every unit pulse then settles within 1 % of its peak less than 10 UI after
it at tt, ss and ff.

The same runs first kept the data from time zero. The pad there shows the driver balanced at
the operating point and then the serialiser's power-up contents, about 10 UI of ones, so no
flat all-zero level could be found before the first pulse. The data now starts 25 UI after t0.
