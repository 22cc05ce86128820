* Output pad with rail clamps
.subckt pad_esd pad vdd vss

* The kit has no ESD devices, so the clamps are off FinFETs whose drain junctions carry a
* discharge to the rails, where the rail clamp takes it. Those junctions are taken to carry
* about 2.5 mA a fin, so 256 fins take the 0.67 A peak of a 1 kV human-body pulse.
Nesdn pad vss vss vss nmos_lvt l=20n nfin=256 $ gate grounded, pad to vss path
Nesdp pad vdd vdd vdd pmos_lvt l=20n nfin=256 $ gate tied high, pad to vdd path

* pad and bump
Cpad pad vss {150f*cap_scale}

.ends pad_esd
