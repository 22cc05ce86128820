Replica tail pinned near the rail
=================================

The ``vbn`` replica first stacked a 2-fin device with its gate at vdd above the 2-fin tail, to
copy a CML pair. At 50 uA that device needs about 0.55 V of gate-source voltage, so the tail's
drain sat near 0.15 V. An ``nmos_lvt`` of 2 fins cannot carry 50 uA at that drain voltage without
its gate close to vdd, and the loop drove ``vbn`` to 0.68 V with the PMOS source left at 20 mV
(``driver_op`` at tt, schematic).

The stacked device is gone, so the replica tail now sits at the replica node, 0.4 vdd. The
``vbn`` line meets the contract of 50 uA in 2 fins at that drain voltage. A consumer tail that
runs lower will carry less, and its designer should size the tail for the drain voltage it
actually has.
