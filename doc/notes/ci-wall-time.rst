CI over its 30 minutes
======================

The closing clean-clone CI run of commit 70d107a took 38 min 25 s of wall time on 8 cores
(``.ci/run`` with an empty HOME): 75 s of unit tests, a little for lint and synthesis, the
spec check of the whole sign-off in 1640 s and its faults check in 583 s. The aim is 30
minutes.

The spec check ran about 200 CPU minutes of benches on 8 cores, 92 % of the time that 8 cores
give it, so the order of the jobs costs little and the time is the CPU itself. The benches
added in the closing work take about 80 of those minutes: the supply bench 56 (its own chain of
block runs, model and logic at each corner, about 400 CPU s, and its stiff and packaged lanes,
about 700 CPU s together), and the flow 23. Of the rest, the lane takes 40 CPU minutes, the
duty-cycle bench 26 and the model bench 20. The lane, the model bench and the supply bench each
make the same block runs at a corner, 9 chains in all, about 60 CPU minutes, because benches
share no results. The faults check then runs its four faults side by side: the flow's own
takes about 8 minutes and the fai's predriver bench, corner after corner, about 9.

The fix seen, not built: the lane and the supply bench train on the committed blocks data of
``tests/cases/``, as the logic bench does, while the model bench, which makes the block runs at
every corner anyway, holds that data to its own runs by an own row, as the flow bench holds
``flow/routed_delays.json``. That takes out six of the nine chains, about 40 CPU minutes or 5
minutes of the spec check, which by itself still leaves the run near 33 minutes. The rest would
have to come from the predriver bench's twelve cases and the lane decks themselves.
