Predriver edge over ac, attempt 2: a larger mux swing
=====================================================

Row ``predriver_edge_ac_high`` (full-swing edge bandwidth over ac bandwidth, at most 1.1).

Change: the mux tail at 24 fins a unit instead of 16, for a larger drive into the predriver.
Main at code 63 at ff, 0 C, 0.735 V with passives at +15 % gave 1.519 against 1.416 (main case
with and without its fai cut from the predriver bench, schematic, scratch runs ``m24`` and
``var0``).

Result: the ratio moves the wrong way.
Recorded in the design note "Predriver edge faster than its ac response", section "Attempts".
