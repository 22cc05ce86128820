Duty-cycle code midpoint short of the duty midpoint
===================================================

On the blocks data of the resized slices the logic bench failed 1 of its 111 cases. With a
comparator offset of 16 LSB at a 42 % input on the ss model (``dcc_ss_in42_off+16``) the loop
loaded code 46, where the detector duty is 49.372 %, 1.023 LSB below 50 % (one LSB is 0.614 %
at ss). Every case at the design review's offsets passed.

The trip points of this case lie at codes 30.15 and 62.42 on the model. Their mean in code
space, 46.28, has a detector duty of 49.54 %, about 0.55 % below the midpoint of the two trip
points, because the adjuster's step grows away from code 32. The model's detector duty rises
0.57 % a code next to code 32 and 0.68 % at the ends of the range at ss (0.41 and 0.49 % at
tt, 0.31 and 0.36 % at ff). The duty is 50 % at code 47.05. The loop's trip codes are 30 and
62, the highest codes that read duty low, so it places the trip points half-way to the next
code, at 30.5 and 62.5. Their mean is 46.5, and the tie goes to the lower code.

Between its two trip codes the loop reads duty high in the chop-low phase and duty low in the
chop-high phase at every code, so the two trip codes are all that it can learn. A midpoint
taken from more trip points, or a final chopped search around the code mean, would only find
the same two codes again, and neither was built. A fix in the logic must therefore be a fixed
function of the two trip codes.

Attempts
--------

Each attempt was run on the logic bench (``signoff sim``, model, all three corners' data in one
run).

.. list-table::
   :header-rows: 1

   * - attempt
     - cases failed
     - worst error
     - the 16-LSB case
     - CPU
   * - mean of the half-way points, ties to the lower code, as before
     - 1 (the 16-LSB case)
     - 1.023 LSB
     - code 46, 49.372 %
     - 43 s
   * - 1: ties to the upper code
     - 5, all at the design review's offsets
     - 1.108 LSB
     - code 47, 49.968 %
     - 61 s
   * - 2: as before, plus the bend term
     - 0
     - 0.559 LSB
     - code 47, 49.968 %
     - 47 s
   * - 3a: bend term at half its weight
     - 0
     - 0.607 LSB
     - code 47, 49.968 %
     - 36 s
   * - 3b: bend term at twice its weight
     - 0
     - 0.919 LSB
     - code 48, 50.564 %
     - 39 s

Sending ties to the upper code was the first RTL's rule. It mends the 16-LSB case but puts the
58 % input at ss with offsets of 0 and ±8 LSB on code 18 (50.681 %) and the 42 and 58 % inputs
at ff with no offset on codes 58 and 8 (1.06 LSB), as the design note "Duty-cycle result more
than one LSB from 50 %" found on older data.

The bend term comes from a cubic fit of the detector duty over the seven stepped codes,
d = d0 + a x + b x^3 with x the code less 32. The ratio 3b/a is 2.86e-4 (tt), 3.08e-4 (ss) and
2.52e-4 (ff) per code squared, so the shape of the curve hardly changes with the corner. For
such a curve the duty midpoint of the codes m - h and m + h lies (3b/a)(m - 32)h^2 codes beyond
m. The RTL uses 9/32768 (2.75e-4) and adds the term in eighths of a code before the tie is
broken. Attempts 3a and 3b ran the same RTL with the term at half and at twice that weight to
see how much room the fit has.

Fix
---

The loop adds the bend term, 9/32768 (kL + kH + 1 - 64) (kH - kL)^2 eighths of a code for
trip codes kL and kH, to the mean of the half-way points and then sends a tie to the lower code
(attempt 2). For the 16-LSB case the term is 8 eighths, which lifts 46.5 to 47.5 and the
loaded code to 47. Two other cases move, both still within one LSB: the 42 % input at tt with
±8 LSB goes from code 51 (49.753 %) to 52 (50.185 %), and the 58 % input at tt with ±8 LSB
from code 13 (50.269 %) to 12 (49.834 %).

With the trip codes up to 10 apart the term is too small to move the loaded code, so a loop
whose comparator offset is below about 5 LSB loads the same code as without it. The dcc bench's
seeds have offsets under 6 mV (0.43 % of duty), which puts their trip codes under 3 apart at
every corner. That bench was not rerun. The term is fitted to the nominal adjuster, and
mismatch changes the bend (the ``ck_mux`` duty at code 63 at ss spans 66.6 to 79.3 % over
seeds 1 to 4). It acts only at offsets above about 5 LSB, which at ff, where the LSB is
smallest, is about seven times the detector's offset sigma of 0.24 % of duty.

In a generic Yosys synthesis to two-input gates the loop grows from 397 to 1068 cells and the
whole logic from 2348 to 3006, mostly the 6-bit square and the product with the centre offset.
The result reaches ``code_o`` and DCC.code through this arithmetic in the same ``cfg_clk``
cycle. ``make lint`` and ``make synth-check`` pass, and the planted fault
``tests/faults/dcc_step_reversed.patch`` still applies and fails 59 of the 63 cases at the
design review's offsets.

The same rule was also evaluated in Python on the model alone, outside the logic bench, over
inputs of 42 to 58 % and offsets of up to ±16 LSB in steps of 0.5 LSB. It left 2 of those
cases more than one LSB from 50 % (the 58 % input at ff with ±7 LSB, 1.13 LSB, where only one
code lies within one LSB), against 39, 56 and 48 at tt, ss and ff with the rule before it.
Those cases are not in the logic bench, and the evaluation is not part of the project.
