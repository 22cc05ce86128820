Latch check passed an always_comb with a missing assignment
===========================================================

The first ``synth-check`` looked only for latch cells after synthesis. A test module whose
``always_comb`` assigned its output under an ``if`` alone passed it, because ``read_slang``
elaborates the missing branch as a combinational loop through a mux instead of a latch cell.
``synth-check`` now also runs Yosys ``check -assert``, which fails on the loop. Both the test
module and a copy of ``arkpeak_regs`` with one default assignment removed now fail the target,
and ``make lint`` fails on the copy as well.
