DAC and fai loops out of regulation at ss with resistors low
============================================================

At ss, 105 C, 0.665 V with passives at -15 % the DAC and fai loops stopped regulating. Their
lines sat high, ``vbn_dac`` at 0.608 V and ``vbn_fai`` at 0.633 V, so ``Ndsrc`` and ``Ntsrc``
kept only 57 and 32 mV across them and ran in triode. The DC loop gain read -3.8 dB for the DAC
loop and -10.9 dB for the fai loop against 36 to 38 dB at tt, the DAC replica dropped 0.247 V
against the 0.266 V asked, and the fai reference carried 0.102 mA against 0.112 (``bias`` bench
with its loop-gain deck on the circuits of commit 22e80e8, run folders
``/work/runs/cells/old_bias_tt`` and ``/work/runs/cells/old_bias_ss_t105_v665_r85_c85``,
schematic).

Both lines were high because their devices ran at a high current density. The 16-fin DAC cells
carried 13 uA a fin with their drains near 0.12 V, out of saturation, and the 1-fin fai tails
carried 22 uA a fin. The DAC cells are now 256 fins a unit (design note "DAC unit cells that
were not current sources"), and the fai tails and their reference run at half the density
(2 fins a unit, an 8-fin reference). At the same crossing ``vbn_dac`` is 0.249 V and
``vbn_fai`` 0.475 V, the smallest PMOS source drop is 0.190 V (fai) and the lowest DC loop gain
30.9 dB (``bias`` bench, run folder ``/work/runs/cells/f1_bias_ss_t105_v665_r85_c85``, schematic).
