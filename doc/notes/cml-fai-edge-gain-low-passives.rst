Fai edge gain short with passives 15 % low
==========================================

The fai's gain on edges (own row ``predriver_fai_edge_gain``, at least 1.1) is 1.0998 at ss,
0 C, 0.665 V with ``res_scale`` and ``cap_scale`` at 0.85 (``predriver`` bench through
``benches/design.toml``, schematic, run ``pd2_ss_t0_v665_r85_c85`` of commit 98a42d9). It is
1.1681, 1.1254 and 1.1769 at tt, ss and ff and 1.2858 at ff, 0 C, 0.735 V with passives at
+15 %. The other crossings were not run. Printed to four digits, the crossing read 1.1 and
passed, so the gain is now printed to five.

Cause
-----

The figure is taken on pre at code 0, the lightest gate load and the smallest gain of the six
cases at tt. Its output edge is shorter than its input edge (10.6 ps with the fai and 11.6 ps
without, from a 17.4 ps mux edge at that crossing), so most of it is set by how fast the pair
switches within the mux edge, and the fai can shorten only the part that the load resistor
and gate capacitance add. With the resistors 15 % low that part is smallest. At the same
crossing main at code 63, the load that the fai is sized for, reads 1.18 (run
``pd_ss_t0_v665_r85_c85`` of commit 1ad67bf).

Fix
---

None has been run. A stronger fai raises the gain of every case but costs driver gate high
level at every corner (predriver document, section "Break-even of the fai"). The row stays a
crossed-corner miss until a change of the fai or of the pre slice holds it at this crossing.
