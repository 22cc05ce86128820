* Tap weight DAC, 6 bits of gate-switched unit cells
.subckt tap_dac c0 c1 c2 c3 c4 c5 tail vbn_dac vdd vss

* Bit k switches 2^k unit cells of 256 fins by moving their shared gate between vbn_dac and vss.
* The gate line draws no DC current, so an on cell sees exactly vbn_dac and keeps the replica's
* unit current, with no series switch taking tail headroom.

* The cells' gate-drain capacitance couples every tail step onto the gate lines. The pass gates
* therefore scale with the bit's weight, 4 fins a cell in each device, so every on line sits on
* vbn_dac through the same small resistance and the kick returns to the bias line at once
* instead of decaying over nanoseconds behind a few kohm.

* bit 0
Ninv0p cb0 c0 vdd vdd pmos_lvt l=20n nfin=2 $ static code line
Ninv0n cb0 c0 vss vss nmos_lvt l=20n nfin=2 $ static code line
Npass0n vbn_dac c0 g0 vss nmos_lvt l=20n nfin=4 $ 4 fins a cell, with the pmos passes vbn_dac at every corner
Npass0p vbn_dac cb0 g0 vdd pmos_lvt l=20n nfin=4 $ 4 fins a cell, conducts near vbn_dac where the nmos is weak
Noff0 g0 cb0 vss vss nmos_lvt l=20n nfin=2 $ holds off cells at zero current
Ncell0 tail g0 vss vss nmos_lvt l=20n nfin=256 $ 1 x 256 fins, 0.8 uA a fin at ss with passives low, so gm/gds stays above 3 on the 0.075 V that the main tail then keeps
Ccb0 cb0 vss {wire_c}
Cg0 g0 vss {wire_c}

* bit 1
Ninv1p cb1 c1 vdd vdd pmos_lvt l=20n nfin=2 $ static code line
Ninv1n cb1 c1 vss vss nmos_lvt l=20n nfin=2 $ static code line
Npass1n vbn_dac c1 g1 vss nmos_lvt l=20n nfin=8 $ 4 fins a cell, as in bit 0
Npass1p vbn_dac cb1 g1 vdd pmos_lvt l=20n nfin=8 $ 4 fins a cell, as in bit 0
Noff1 g1 cb1 vss vss nmos_lvt l=20n nfin=2 $ holds off cells at zero current
Ncell1 tail g1 vss vss nmos_lvt l=20n nfin=512 $ 2 x 256 fins
Ccb1 cb1 vss {wire_c}
Cg1 g1 vss {wire_c}

* bit 2
Ninv2p cb2 c2 vdd vdd pmos_lvt l=20n nfin=2 $ static code line
Ninv2n cb2 c2 vss vss nmos_lvt l=20n nfin=2 $ static code line
Npass2n vbn_dac c2 g2 vss nmos_lvt l=20n nfin=16 $ 4 fins a cell, as in bit 0
Npass2p vbn_dac cb2 g2 vdd pmos_lvt l=20n nfin=16 $ 4 fins a cell, as in bit 0
Noff2 g2 cb2 vss vss nmos_lvt l=20n nfin=2 $ holds off cells at zero current
Ncell2 tail g2 vss vss nmos_lvt l=20n nfin=1024 $ 4 x 256 fins
Ccb2 cb2 vss {wire_c}
Cg2 g2 vss {wire_c}

* bit 3
Ninv3p cb3 c3 vdd vdd pmos_lvt l=20n nfin=2 $ static code line
Ninv3n cb3 c3 vss vss nmos_lvt l=20n nfin=2 $ static code line
Npass3n vbn_dac c3 g3 vss nmos_lvt l=20n nfin=32 $ 4 fins a cell, as in bit 0
Npass3p vbn_dac cb3 g3 vdd pmos_lvt l=20n nfin=32 $ 4 fins a cell, as in bit 0
Noff3 g3 cb3 vss vss nmos_lvt l=20n nfin=2 $ holds off cells at zero current
Ncell3 tail g3 vss vss nmos_lvt l=20n nfin=2048 $ 8 x 256 fins
Ccb3 cb3 vss {wire_c}
Cg3 g3 vss {wire_c}

* bit 4
Ninv4p cb4 c4 vdd vdd pmos_lvt l=20n nfin=2 $ static code line
Ninv4n cb4 c4 vss vss nmos_lvt l=20n nfin=2 $ static code line
Npass4n vbn_dac c4 g4 vss nmos_lvt l=20n nfin=64 $ 4 fins a cell, as in bit 0
Npass4p vbn_dac cb4 g4 vdd pmos_lvt l=20n nfin=64 $ 4 fins a cell, as in bit 0
Noff4 g4 cb4 vss vss nmos_lvt l=20n nfin=2 $ holds off cells at zero current
Ncell4 tail g4 vss vss nmos_lvt l=20n nfin=4096 $ 16 x 256 fins
Ccb4 cb4 vss {wire_c}
Cg4 g4 vss {wire_c}

* bit 5
Ninv5p cb5 c5 vdd vdd pmos_lvt l=20n nfin=2 $ static code line
Ninv5n cb5 c5 vss vss nmos_lvt l=20n nfin=2 $ static code line
Npass5n vbn_dac c5 g5 vss nmos_lvt l=20n nfin=128 $ 4 fins a cell, as in bit 0
Npass5p vbn_dac cb5 g5 vdd pmos_lvt l=20n nfin=128 $ 4 fins a cell, as in bit 0
Noff5 g5 cb5 vss vss nmos_lvt l=20n nfin=2 $ holds off cells at zero current
Ncell5 tail g5 vss vss nmos_lvt l=20n nfin=8192 $ 32 x 256 fins
Ccb5 cb5 vss {wire_c}
Cg5 g5 vss {wire_c}

.ends tap_dac
