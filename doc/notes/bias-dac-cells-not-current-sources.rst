DAC unit cells that were not current sources
============================================

The 16-fin unit cells ran at 12 uA a fin. Their gm/gds at code 63 was 3.62 at tt, 1.41 at ss and
0.24 at ss, 105 C, 0.665 V with passives at -15 % (tt and the crossing from the ``bias`` bench
on the circuits of commit 22e80e8, run folders ``/work/runs/cells/old_bias_*``, schematic; ss
and the replica's excess from an earlier reading, not rerun), and the replica carried 5.2, 7.2
and 10.3 % more current a fin than the cells. The replica's copy of the driver pair (``Ndcas``)
had its gate at vdd, while the driver's on gate sits 40 to 52 mV lower at the predriver's high
level, and a 683 ohm replica resistor (nominal 735 ohm) made up for it at tt only.

A probe of one ``nmos_lvt`` fin at 0.1 V of drain at ss, 105 C (run folder
``/work/runs/cellprobe``) put the cells at about 2.2 uA a fin, 96 fins a unit. With the replica
copying the cells exactly, though, the main current at that crossing rises from 12.03 to 13.35
mA, and the main tail falls to 0.074 V, where the 96-fin cells read a gm/gds of 1.65 (scratch
run of the ``bias`` bench's operating point, schematic). The cells are therefore 256 fins a
unit, 0.8 uA a fin at that crossing, and read 4.18 there and 10.5 at ss, 0 C, 0.665 V with
passives at -15 % (``bias`` bench, run folders ``/work/runs/cells/f1_bias_*``, schematic).

The replica is now four of these cells (1024 fins) under four units of the driver pair, with the
nominal 367.5 ohm. Two cells (512 fins, 735 ohm) copied them as well, but at 0.8 uA a fin the
replica's threshold moves the main current by gm/I times its error, about 24 /V, and the
mismatch bench's output low at 3 sigma at ff fell to 0.3199 V against its 0.32 V (run folder
``/work/runs/cells/c1_mismatch_ff``). Four cells gave 0.328 V there (run folder
``/work/runs/cells/f1_mismatch_ff``) for 0.36 mA more at tt. The pair's gate comes from a copy
of the predriver's high level: 750 ohm (two predriver loads) carrying two units of the off input
device, with its gate on the mux replica's low output and its source on the predriver replica's
tail, and the fai's port current of two units, 6 fins on ``vbn_fai`` (1.5 times the two output
tails). The first copy drew the fai current straight from the 750 ohm, with its drain near 0.6 V
against the 0.2 to 0.3 V of the fai tails, and sat 4.6 mV under the on gate at tt and 10 mV
under it at the crossing. A 12-fin copy of the fai output device with its gate at vdd now holds
that drain near the fai tails' own, and the copy sits within 0.4, 2.3 and 4.9 mV of the on gate
at tt, ss and the crossing (scratch runs, schematic).
