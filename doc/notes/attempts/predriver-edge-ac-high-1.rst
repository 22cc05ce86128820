Predriver edge over ac, attempt 1: a fixed load on the driver gates
===================================================================

Row ``predriver_edge_ac_high`` (full-swing edge bandwidth over ac bandwidth, at most 1.1).

Change: a fixed capacitance X a side on the driver gates, so that the switched pair's
gate load approaches the balanced one. (50 + X)/(34 + X) of at most 1.1 needs X of at least
126 fF, which cuts the ac bandwidth of main 3.5 times and fails ``predriver_bandwidth``
(worked out, not run). A linear 50 fF load in place of the driver gives 1.067 to 1.092 with
the fai at tt, ss and ff, at 10.75 GHz at ss (``predriver_edge`` bench of
``benches/design.toml``, schematic, runs ``edge_tt``, ``edge_ss`` and ``edge_ff``).

Result: the ratio falls under 1.1 only where the bandwidth row fails. Analysis in the design
note "Predriver edge faster than its ac response", section "Analysis".
