Duty-cycle result more than one LSB from 50 %
=============================================

On the blocks data made before the clk_rx mend the logic bench ended five duty-cycle cases
more than one LSB from 50 %: the 58 % input at tt with detector offsets of ±3 and ±8 LSB (code 13, 50.51 % at
the detector, 1.16 LSB) and the 58 % input at ff with no offset (code 7, 50.36 %, 1.13 LSB).
All five reached ``dcc_done``.

The search only learns that a phase's trip point lies between two codes, and takes it
half-way. With the tt offset of ±3 LSB the trip codes are 9.15 and 15.02 in the model, the
loop finds 9.5 and 15.5, and their mean of 12.5 is rounded up to 13, where the duty is 50 %
at code 11.96. With no offset both phases find the same pair of codes, so the mean always
falls half-way and is always rounded up. The loop can therefore land up to one code from the
balanced code, and the detector's own trip points, 0.05 to 0.10 % above 50 % in both chop
phases at every corner, move the target further by about 0.15 code.

Ties now go to the lower code: a phase's trip code is the highest code that reads duty low,
and the mean of the two is rounded half up. Because the detector's target sits a little above
50 % at every corner, the lower code of a tied pair is the nearer one there. With this rule
and the blocks data of the mended ``clk_rx`` all 63 cases at the design review's offsets land
within one LSB (largest error 0.28 % at tt, 0.04 % at ff), the logic bench in the CI run of
commit 99ca315, model. The first rule, on the same data, had left four of them at 1.09 to
1.15 LSB (the 58 % input at ss with offsets of 0 and ±8 LSB, code 18 at 50.67 %, and the
42 % input at ff with no offset, code 58 at 50.38 %).

One case still misses, the 16-LSB offset at a 42 % input on the ss model (code 46,
49.378 %, 1.005 LSB). Its trip codes lie 32 codes apart, and the mean taken in code space
falls about 0.6 % short of the duty midpoint because the adjuster's step grows toward the ends
of its range. It was mended later by a bend term in the loop (design note "Duty-cycle code
midpoint short of the duty midpoint").
