Main current against code lost at ff, 0 C
=========================================

The ``bias`` bench first stepped the main code with an operating point at each code in the
loop-gain deck, where each loop is broken by 1 GH and 1 F. Points that needed gmin stepping fell
back to the transient operating point, which the loop break defeats, and code 10 was lost at
tt. In the closed-loop deck, from the nominal point, code 10 was lost at ff and code 36 at ff,
0 C, 0.735 V with resistors at +15 %. A DC sweep from 63 down, each point starting from the one
before, lost the code after 60 with the default 50 iterations a point, and with 300 it lost
code 31 after 32 at tt, where every bit line switches at once.

The codes now come from one DC sweep of a code index. Between two codes the bit lines that
change ramp over five points (``CODE_SUBSTEPS``), so that every point starts from a near one,
and only the whole indices are read. The sweep starts from the nominal point's nodeset, and
runs again without it if it is lost there, as its first point was at ss, 0 C, 0.665 V with
passives at -15 %. The failed log is kept as ``bias_codes_nodeset_failed.log``. Every code then
solved at the eight corners run (``bias`` bench, run folders ``/work/runs/cells/f1_bias_*`` and
``/work/runs/cells/f2_bias_*``, schematic).
