Logic flow
==========

The logic (``rtl/``, top ``arkpeak_logic``) is taken from RTL to a routed layout by the stock
OpenROAD flow (ORFS) of the asap7 platform, without changes to the flow's own scripts.
``flow/flow.py`` runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish`` in a
work folder outside the source tree, then times the routed design with one library corner
loaded at a time and prints the figures of the ``flow`` bench. Under ``signoff`` the work
folder is the bench's ``$SIGNOFF_DIR``, and ``make flow`` uses ``build/flow``.

Synthesis reads the SystemVerilog with Yosys' built-in ``read_slang``
(``SYNTH_HDL_FRONTEND = slang``) in the file order of the ``lint`` and ``synth-check``
targets, so no sv2v step is needed. Every cell is from the asap7 RVT library (the
platform's default), with NLDM timing.

Settings
--------

.. list-table::
   :header-rows: 1

   * - variable
     - value
     - reason
   * - ``CORNER``
     - ``WC``
     - synthesis maps on the slow library, since the platform's default is the fast one
   * - ``CORNERS``
     - ``slow fast``
     - placement, tree and routing repair both corners at once
   * - ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - ``$(WC_NLDM_LIB_FILES)``, ``$(BC_NLDM_LIB_FILES)``
     - the platform's SS and FF lists
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40 %, 0.60
     - see Run time
   * - ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``
     - 1
     - one free site beside every cell, so that the router's pin access works on single cells
   * - ``MAX_ROUTING_LAYER``
     - ``M5``
     - no route reached M6 or M7, whose tracks only enlarged the detailed router's grid
   * - M2 layer adjustment of global routing
     - 0.9
     - keeps the guides off M2 and leaves it to pin access, set in ``flow/post_cts.tcl``
       over the platform's 0.25 for every layer
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 30 ps, 15 ps
     - repair aims past zero, because the final timing uses extracted parasitics
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - timing repair waits for the port budgets of the built tree (below)
   * - ``OR_SEED``
     - 7
     - fixed seed of the detailed router
   * - ``NUM_CORES``
     - 8
     - threads of the placer and router; the flow and its fault end the spec and faults
       checks, where they run mostly alone (see Run time)
   * - ``SKIP_REPORT_METRICS``, ``PWR_NETS_VOLTAGES``, ``GND_NETS_VOLTAGES``
     - 1, empty, empty
     - the bench reads neither the stage reports nor the flow's own IR drop

Constraints
-----------

``flow/arkpeak.sdc`` is in ps and fF, the units of the asap7 libraries.

.. list-table:: Clocks
   :header-rows: 1

   * - clock
     - port
     - period
     - uncertainty (setup, hold)
     - input transition
   * - ``clk2g``
     - ``clk2g_i``
     - 500 ps
     - 10 ps, 5 ps
     - 20 ps
   * - ``cfg_clk``
     - ``cfg_clk_i``
     - 10000 ps
     - 50 ps, 10 ps
     - 40 ps

.. list-table:: Ports
   :header-rows: 1

   * - ports
     - clock
     - delay (max, min)
     - reference
   * - ``d8_o``, ``word_clk_o``
     - ``clk2g``
     - output 50 ps, -15 ps
     - edge at ``clk2g_i``
   * - ``word_i``
     - ``clk2g``
     - input 1000 ps, 0 ps, setup three cycles later
     - mean clock arrival at the registers
   * - ``rst_ni``, ``cfg_valid_i``, ``cfg_write_i``, ``cfg_addr_i``, ``cfg_wdata_i``
     - ``cfg_clk``
     - input 2000 ps, 0 ps
     - mean clock arrival at the registers
   * - ``cfg_rdata_o``, ``bias_en_o``, ``div_rst_o``, ``dcc_code_o``, ``dcc_chop_o``,
       ``dcc_strobe_o``, ``tap_pre_o``, ``tap_main_o``, ``tap_post_o``, ``ready_o``,
       ``train_req_o``
     - ``cfg_clk``
     - output 2000 ps, 0 ps
     - mean clock arrival at the registers
   * - ``dcc_out_i``, ``train_ack_i``
     - none
     - max delay 500 ps to the first synchroniser flop
     - datapath only
   * - ``fom_i``
     - none
     - max delay 10000 ps
     - datapath only

Every input is driven by a ``BUFx2_ASAP7_75t_R`` and every output carries 3 fF.

The ``d8`` outputs must land 15 to 450 ps after the ``clk2`` rising edge at the divider output,
which drives ``clk2g_i`` (CMOS path, d8 arrival window). The output delays of 50 ps (max) and
-15 ps (min) against a 500 ps period give that window, with setup and hold both checked. With
the clock uncertainty the checked window narrows to 20 to 440 ps. The budget counts from the
port, so the insertion delay of the ``clk2g`` tree counts in full. ``word_clk_o`` goes to the
core as its word clock and is held to the same window, so the core sees its launch edge at a
known time.

The core launches ``word_i`` on ``word_clk_o`` rising (phase 0) and the word is taken in
phase 2, three ``clk2g`` cycles later (Logic, Ports). The setup check is moved three cycles
on and the hold check to the capture before it, because the core's next launch comes one
cycle after the capture. The 1000 ps input delay leaves 500 ps for the path inside the logic.

``dcc_out_i`` and ``train_ack_i`` are asynchronous and go straight into two-flop
synchronisers. ``fom_i`` is held by the partner from before its ``train_ack`` toggle until
the next request and is taken only after the toggle has passed the synchroniser, so one
``cfg_clk`` period bounds it. These inputs carry a max delay with ``-ignore_clock_latency``,
and their hold checks are false paths.

The two clocks are unrelated. The crossings are the req/ack handshake with its
``data_select`` bundle, the ack back to ``cfg_clk`` and the release of the ``clk2g`` reset
from ``div_rst``. Every path between the clocks, in either direction, carries a datapath
bound of 500 ps (one ``clk2g`` period) and no hold check. The bundle must settle before
``req`` has passed the two ``clk2g`` synchroniser flops, which takes at least one period.
``rst_ni`` to the ``clk2g`` reset synchroniser is a false path, since its two flops release
the reset on ``clk2g``.

Corners and derate
------------------

The flow repairs and the bench times the platform's libraries below. A corner's slack comes
from an OpenSTA session of its own (``flow/sta.tcl``) that loads only that corner's
libraries, the routed ``6_final.odb``, the flow's ``6_final.sdc`` and the ``6_final.spef``
that OpenRCX extracted, with the clocks propagated. asap7 has one set of extraction rules,
so every corner uses the same parasitics.

.. list-table::
   :header-rows: 1

   * - bench corner
     - library
     - supply
     - temperature
     - lane corner beside it
   * - slow
     - SS
     - 0.63 V
     - 100 C
     - ss, 0.665 V, 105 C
   * - fast
     - FF
     - 0.77 V
     - 0 C
     - ff, 0.735 V, 0 C
   * - typical
     - TT
     - 0.70 V
     - 25 C
     - tt, 0.70 V, 25 C

The slow library sits 35 mV below the lane's ss supply and the fast one 35 mV above its ff
supply, so both are a little harsher than the locked corners on their own side.

A derate of 5 % is set in the SDC (``set_timing_derate -early 0.95`` and ``-late 1.05``), on
cell and net delays of clock and data paths alike. Every step of the flow reads it, and so
does the one-corner timing, which takes it from ``6_final.sdc``. ``derate_pct`` is the
smallest of those margins as written in that file.

Port budgets and the clock tree
-------------------------------

The cfg bus comes from the retimer's registers and the core word from the core's, each on its
own tree of the same clock. Their budgets therefore count from the mean clock arrival at the
logic's registers, as set by ``at_mean_arrival`` of the sign-off tool's SDC helper, which adds a
``-reference_pin`` once the tree is built and a plain ``-clock`` before. The flow is told to
skip its own repair after the tree (``SKIP_CTS_REPAIR_TIMING``), and ``flow/post_cts.tcl``
reads the SDC again with the tree built, then runs the flow's ``repair_timing_helper`` and
detailed placement.

The first attempt counted every budget from the clock port. The 0 ps minimum input delay
then met a ``cfg_clk`` tree of about 130 ps, and the repair after the tree found 271 hold
violations, worst -146 ps. It stopped on ``ODB-1200`` while inserting a hold buffer in front
of an asynchronous set pin, so the flow never reached routing. Counted from the tree, the
repair of the run below starts from 126 endpoints at -24 ps (with the 15 ps hold margin) and
closes them with 69 buffers.

Results
-------

The figures below come from a run of ``flow/flow.py`` outside signoff on 20 December 2026, of
the work tree at commit ecc5ba2 with the settings above, on four threads with other jobs on
the machine. They are for the routed layout timed with SPEF parasitics, and every row of the
specification for the flow holds. Three more runs with these settings, two of them on eight
threads and one with the flow's IR drop analysis still in, printed the same figures apart from
``cpu_s``, since the flow runs with a fixed seed.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - ``setup_slack_slow_ns``
     - 0.0430
     - at least 0
   * - ``hold_slack_slow_ns``
     - 0.0443
     - at least 0
   * - ``setup_slack_fast_ns``
     - 0.2774
     - at least 0
   * - ``hold_slack_fast_ns``
     - 0.0144
     - at least 0
   * - ``route_violations``
     - 0
     - at most 0
   * - ``derate_pct``
     - 5.00
     - at least 5
   * - ``clock_period_ns``
     - 0.5000
     - at most 0.5
   * - ``area_um2``
     - 473
     -
   * - ``cell_count``
     - 3753
     -
   * - ``power_mw`` (typical)
     - 1.754
     -
   * - ``cpu_s``
     - 1212
     -

The worst setup path at the slow corner runs from the serialiser's word phase (``phase_q``)
through the ``load`` decode and the next-word select into the ``shift_q`` register. The
detailed router needed four iterations (520, 27, 8 and 0 violations). Of the 3753 cells,
422 are flops and 423 are tie cells. The asap7 flop with an asynchronous reset
(``DFFASRHQNx1``) has both a set and a reset pin, and the flow ties the unused one of each flop
through a cell of its own.

Run time
--------

The flow bench is the longest job of the sign-off run, and the detailed router is the longest
step of the flow. Before the settings below were added (no cell padding, routing up to M7 and
the platform's layer adjustment of 0.25 on every layer), a run outside signoff of the work tree
at commit 163f288 (whose RTL and flow files are those of ecc5ba2) on 20 December 2026, on four
threads with other jobs on the machine, took 15 min 55 s of wall time for ``make finish`` and
2080 CPU seconds for the bench. The detailed router took 553 s of it in five iterations, and
its pin access and that of the global route step took about 40 s each.

The first iteration left 838 violations, although global routing used no more than 24 % of any
layer. The detailed router works in tiles of 7 by 7 global-routing cells (3.99 um on this die),
and 491 of the 838 markers lay within 0.25 um of a vertical tile edge. They were M2 end-of-line
keep-out, short and ``Recheck`` markers (the router's own connectivity check) where horizontal
guides on M2 crossed a tile edge between the landing pads of the cells' M1 pins. Away from the
edges the largest group was M2 end-of-line keep-out between the pads of two pins of one cell,
and there was M1 spacing at pins and M3 spacing to the via stacks under the M5 straps. These
did not change with any of the settings tried. The first three iterations reroute every tile
that holds a marker, so the second iteration cost as much as the first, and the third about
half.

Three settings address this. With nine tenths of M2 held back from global routing, the guides
cross the tiles on M4 and leave M2 to pin access, so fewer markers are left at the tile edges.
``MAX_ROUTING_LAYER`` at M5 removes the unused M6 and M7 tracks from the router's grid. One
free site beside every cell (``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``) ends the abutted rows of
cells whose access patterns the pin access searched together, which took most of its time.
``SKIP_REPORT_METRICS`` and the empty IR drop nets cut about 50 s more from steps whose reports
the bench does not read.

.. list-table:: Run of the final settings against the earlier run, four threads each
   :header-rows: 1

   * - figure
     - earlier settings
     - final settings
   * - ``make finish``, wall
     - 955 s
     - 532 s
   * - bench, CPU
     - 2080 s
     - 1212 s
   * - global route step, wall
     - 85 s
     - 35 s
   * - detailed route step, wall
     - 571 s
     - 285 s
   * - pin access of the detailed router, wall
     - 41 s
     - 11 s
   * - violations after each iteration
     - 838, 92, 50, 1, 0
     - 520, 27, 8, 0
   * - CPU of the first two iterations
     - 487 s, 496 s
     - 307 s, 353 s

Both runs shared the machine with other jobs, the earlier one with more of them, so the CPU
times compare better than the wall times.

The layer adjustment and the router's grid were tried first on the earlier run's database after
the tree, with global routing and the first iteration of the detailed router alone. Against 802
violations with the platform's settings, an M2 adjustment of 0.6 left 649 and one of 0.9 left
533. Adding an M3 adjustment of 0.7 left 550, cell padding alone left 774, and clock nets
allowed down to M2 859. With M3 as the lowest routing layer the router could not reach the M1
pins (``DRT-0255``). The same guides routed up to M5 instead of M7 gave the same 838 violations
in 14 % less CPU time. Earlier trials at 30 % utilisation with a density of 0.45 and at 50 %
with 0.65 changed the router's CPU time by -8 % and +35 %, and the first lost 22 ps of setup
slack at the slow corner, so 40 % and 0.60 were kept.

The aim of 4 minutes for ``make finish`` is not met. The steps before the global route take
about 2.5 min of their own, much of it in reading the two corners' libraries at every step, and
the detailed router still needs about 4.5 min on four threads. About 60 % of each router tile's
time goes into setting the tile up rather than routing it. On eight threads the same design
routed in 3 min 20 s instead of 4 min 45 s, and ``make finish`` took 464 s on a quieter
machine. The global placer, however, took 75 s instead of 29 s, and on a busy machine eight
threads gained only 5 % in the router. In the whole sign-off run of commit ef788c5 the flow,
on four threads, was still the last job of both checks. It ran alone for its last 3 minutes
in the spec check and the flow of its fault for its last 3 minutes in the faults check, so
``NUM_CORES`` went to 8. The routed result does not depend on the thread count (the runs on
four and eight threads above gave the same figures).

d8 arrival
----------

``flow/routed_delays.json`` holds the arrival of every ``d8_o`` bit after the ``clk2g_i``
edge at each corner, latest and earliest, with the 5 % derate, and the mean late clock
latency to the eight ``d8`` flops. It was written by ``flow/delays.py`` from the run of the
Results, and the lane and supply benches read it. The typical corner uses the platform's TT library.
The file's text depends on the routed design alone. The flow bench builds the same table from
its own run, writes it beside its reports and prints the largest difference from the
committed file as ``routed_delays_change_ps``, which the own row ``flow_routed_delays`` holds
to at most 1 ps. A change of the RTL or the flow that moves the arrivals therefore fails CI
until the file is written again and the lane has run with it.

.. list-table::
   :header-rows: 1

   * - corner
     - earliest ``d8``
     - latest ``d8``
     - clock latency
   * - slow
     - 218.2 ps
     - 277.5 ps
     - 124.4 ps
   * - fast
     - 112.4 ps
     - 136.7 ps
     - 68.0 ps
   * - typical
     - 151.1 ps
     - 187.2 ps
     - 88.5 ps

Every bit lands inside the constrained window of 15 to 450 ps, with 97 ps to spare on the
early side at the fast corner and 173 ps on the late side at the slow corner. Against the
window that the CMOS path takes (3 to 471 ps, schematic) the margins are 109 ps and 194 ps.

Bench and files
---------------

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``flow/config.mk``
     - ORFS design configuration
   * - ``flow/arkpeak.sdc``
     - constraints
   * - ``flow/post_cts.tcl``
     - timing repair after the tree, with the budgets read again, and the M2 adjustment of
       global routing
   * - ``flow/sta.tcl``
     - one-corner timing of the routed design
   * - ``flow/flow.py``
     - the ``flow`` bench: runs the flow and the timing, prints the figures
   * - ``flow/flow_report.py``
     - readers of the timing reports, the router's DRC report and the SDC
   * - ``flow/delays.py``
     - writes ``flow/routed_delays.json`` from a finished run
   * - ``flow/routed_delays.json``
     - generated: ``d8`` arrivals and clock latency at each corner, read by the lane

::

    make flow                       # build/flow
    make routed-delays              # flow/routed_delays.json from build/flow
    python3 flow/flow.py --work DIR --reuse   # time a finished run again

The bench fails on a flow that stops, on a missing report or section, on a line it cannot
read, on a DRC report whose count differs from the router's last logged count, and on any
endpoint that ``check_setup`` finds unconstrained other than the first flop of a
synchroniser. Each run records its commit and any changed RTL or flow file in
``commit.txt`` of the work folder, which ``flow/delays.py`` prints when it writes the JSON
file. The figures are ``setup_slack_slow_ns``, ``hold_slack_slow_ns``,
``setup_slack_fast_ns``, ``hold_slack_fast_ns`` (worst of setup, recovery and max delay, or
of hold and removal), ``route_violations`` (entries in the detailed router's final DRC
report), ``derate_pct``, ``clock_period_ns`` (``clk2g``), ``area_um2`` (standard cells,
``report_design_area``), ``cell_count`` (without fill and tap cells), ``power_mw`` and
``cpu_s``. Power is taken at the typical corner with an input activity of 0.5 transitions a
clock period, propagated through the logic by OpenSTA, and both clocks running.

The planted fault ``tests/faults/flow_route_left_open.patch`` sets
``DETAILED_ROUTE_END_ITERATION = 0``, which ends the detailed router after its first
iteration. The flow still finishes, with the violations of that iteration left in the layout.
With the settings above it was checked on a copy of the work tree's flow and RTL files with the
patch applied, by ``flow/flow.py`` outside signoff on 20 December 2026 on four threads. The
router logged 520 violations, and the bench printed ``route_violations = 520``, over the limit
of row ``flow_route_violations``, while every other figure held its limit. That run took 6 min
of wall time and 652 CPU seconds. The fault ended the router after its second iteration
before, which left 27 violations in a run of 8 min 10 s; the faults check starts the flow's
fault with the others and waits for it last, so the shorter cut was taken.

Not covered
-----------

The only layout check is the detailed router's own DRC. The platform's KLayout DRC deck is
not run, and there is no LVS, because the flow's ``make lvs`` fails as installed. The flow's
antenna check after routing (``drt_antennas.log``) was empty in the run above, but the bench
does not read it. No IR drop is signed off, the 5 C above the slow library's 100 C are not
covered, and only RVT cells are used.
