Retimer outputs late into the real mux load
===========================================

The ``cmos_path`` bench loaded every ``tap_retimer`` output with 8 fins of ``nmos_lvt`` gate as
a stand-in for the ``mux2_cml`` data input. Once the muxes were scaled with their taps, each
output drives one data device of 26 fins a size unit: 130 fins for main, 78 for post and 52
for pre. The bench now loads each output with the device of its own tap.

With the real loads the path still makes no bit error, but the outputs settle late. The table
gives the time from the pair reaching 90 % of its differential swing to the opening of its
select window (negative when the pair gets there after the window has opened), worst of the
even and odd outputs (``cmos_path`` through ``benches/design.toml``, 64 compared bits,
schematic, runs ``cp_tt``, ``cp_ss`` and ``cp_ff``). The 8-fin figures are from the crossed-corner
runs of commit 50eaf52 at the locked corners.

.. list-table::
   :header-rows: 1

   * - tap
     - tt
     - ss
     - ff
   * - pre
     - 10.1 ps
     - -4.9 ps
     - 17.5 ps
   * - post
     - -5.0 ps
     - -23.9 ps
     - 4.0 ps
   * - main
     - -36.9 ps
     - -64.3 ps
     - -24.4 ps
   * - every tap with the 8-fin stand-in
     - 36.6 ps
     - 28.4 ps
     - 41.3 ps

A select window lasts 62.5 ps, so at ss the main data reaches 90 % only as its window closes.
The output buffers have two-fin drivers, sized for the stand-in. The retimer's own latches
and the ``d8`` arrivals (10.8 to 14.7 ps at tt, 14.2 to 19.8 ps at ss, 8.5 to 11.7 ps at ff)
are unchanged, because every block of the bench has its own ideal supply and the loads sit
after the last latch. For the same reason the ``d8`` arrival window was not swept again. The
retimer now draws 0.104, 0.088 and 0.127 mA at tt, ss and ff, about twice the figure with the
stand-in.

Fix
---

The output buffers are now sized tap by tap. The drive stage carries about 1 fin for every 8
fins of its load, which keeps the edge from the zero crossing to 90 % at 8 to 11 ps. The
first stage then sets the delay. A 1-fin first stage in front of a 12-fin main drive stage
still left main settling only as its window opened at ss, so the first stages grew until the
worst margin over the corners, the settling at ss against the hold at ff, was as large as it
would go.

.. list-table::
   :header-rows: 1

   * - tap
     - load (fins)
     - first stage (fins)
     - drive stage (fins)
   * - pre
     - 52
     - 2
     - 6
   * - main
     - 130
     - 4
     - 16
   * - post
     - 78
     - 2
     - 10

The sizes were first picked with a small deck of one latch inverter, the buffer and its load
at each corner, and then checked on ``cmos_path`` through ``benches/design.toml`` with 64
compared bits (schematic, runs ``run2_tt``, ``run2_ss`` and ``run2_ff``). The table gives
settling and hold, worst of the even and odd outputs.

.. list-table::
   :header-rows: 1

   * - tap (settling / hold, ps)
     - tt
     - ss
     - ff
   * - pre
     - 31.1 / 22.7
     - 21.8 / 29.5
     - 35.9 / 18.7
   * - main
     - 29.5 / 24.7
     - 19.9 / 32.0
     - 34.6 / 20.5
   * - post
     - 29.9 / 24.2
     - 20.4 / 31.5
     - 34.9 / 20.1

Every tap now settles at least 19.9 ps before its window opens, and every pair holds its
bit at least 18.7 ps past the close of the window before. With the 8-fin stand-in these
figures were 28.4 ps and 15 ps. The runs compare every bit correctly, and the ``d8``
arrivals are unchanged. The 4-fin first stage of main loads the main latch inverter, which
also feeds the post latch, so the post latches lose about 2 ps of setup (113.7 ps left at
tt) and gain as much hold. The retimer draws 0.131, 0.113 and 0.161 mA at tt, ss and ff,
0.027 mA more than with the 2-fin drive stages at tt. Its ``ck`` and ``ckb`` load is
unchanged, because the buffers hang off the latch inverters.

The ``d8`` arrival window was swept again at tt (run ``window_tt``, 32 bits a run). Its
limits lie between -9.8 and 3.8 ps on the early side and between 481.1 and 499.7 ps on the
late side. This agrees with the earlier sweep, and the 15 to 450 ps that the logic flow is
held to still lies inside the window.

A 1-fin first stage for pre put its settling at ss 3 to 5 ps behind main and post, and a
3-fin first stage for main gave 18.0 ps of settling at ss (run ``run1_ss``). Both were
raised.
