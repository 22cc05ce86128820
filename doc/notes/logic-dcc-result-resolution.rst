Duty-cycle result more than one LSB from 50 %
=============================================

On the corners' blocks data the logic bench ended five duty-cycle cases more than one LSB
from 50 %: the 58 % input at tt with detector offsets of ±3 and ±8 LSB (code 13, 50.51 % at
the detector, 1.16 LSB) and the 58 % input at ff with no offset (code 7, 50.36 %, 1.13 LSB).
All five reached ``dcc_done``.

The search only learns that a phase's trip point lies between two codes, and takes it
half-way. With the tt offset of ±3 LSB the trip codes are 9.15 and 15.02 in the model, the
loop finds 9.5 and 15.5, and their mean of 12.5 is rounded up to 13, where the duty is 50 %
at code 11.96. With no offset both phases find the same pair of codes, so the mean always
falls half-way and is always rounded up. The loop can therefore land up to one code from the
balanced code, and the detector's own trip points, 0.05 to 0.10 % above 50 % in both chop
phases at every corner, move the target further by about 0.15 code.

The loop follows the planned rule (each phase to four reversals, rounded mean of the two trip
codes), so the cases stay in as listed misses. A rule that settles the last code needs more
than the search gives, for example a final comparison of the two candidate codes in both
chop phases, and is a change of the plan. The duty itself stays within 50 ± 0.51 % at every
corner, well inside the specification's 48 to 52 %.
