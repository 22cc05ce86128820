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

This is not mended here. The output buffers of ``tap_retimer`` have to be sized tap by tap
for these loads, so that each edge again lands in the middle of the half period in which the
mux does not look at it.
