* clock_load: stand-in for the root of the logic's clk2g tree
.subckt clock_load clk vdd vss

* 16 fins a side, the gate load of the eight flop clock inverters together, so clk2 carries
* the same load whether the bench flops run from it or from their delay lines
Nroot_n root clk vss vss nmos_lvt l=20n nfin=16
Nroot_p root clk vdd vdd pmos_lvt l=20n nfin=16
Croot root vss {wire_c}

.ends clock_load
