clk2g side stayed unknown after a reset from time zero
======================================================

The first bring-up in Icarus ended in FAULT_CLOCK with ``clk2g`` running. The ack flop of the
req/ack handshake and both flops of the ``clk2g`` reset synchroniser were still x, so the
handshake never closed. The wrapper held ``rst_ni`` low from time zero while ``clk2g`` was
stopped, as the divider holds it in reset. The asynchronous reset of those flops is taken on a
falling edge, and a net that starts low gives Icarus none, while no ``clk2g`` edge came to
take the reset level either.

The wrapper now starts with ``rst_ni`` high and every job pulls it low after time zero, as a
power-on reset circuit would. The RTL needs no change, since the falling edge of ``rst_ni``
or of ``div_rst`` resets every ``clk2g`` flop at once. The reset test of the logic bench
asserts the reset this way with ``clk2g`` stopped and counts every output bit that is unknown
afterwards.
