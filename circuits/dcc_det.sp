* dcc_det: chopped RC-average duty-cycle detector with a StrongARM comparator
.subckt dcc_det ck ckb chop strobe dcc_out vdd vss

* chop drivers
Nchn chopb chop vss vss nmos_lvt l=20n nfin=1       $ static control, smallest device
Nchp chopb chop vdd vdd pmos_lvt l=20n nfin=1       $ as Nchn
Nchdn chopd chopb vss vss nmos_lvt l=20n nfin=1     $ local chop, so both gates of a pass gate switch together
Nchdp chopd chopb vdd vdd pmos_lvt l=20n nfin=1     $ as Nchdn
Cchopb chopb vss {wire_c}
Cchopd chopd vss {wire_c}

* chopper
* With chop high side a averages ckb and side b averages ck, so the comparator offset
* changes sign against the duty while everything ahead of the chopper keeps it.
Nsan sa chopb ck vss nmos_lvt l=20n nfin=1          $ about 10 kohm with Nsap, small beside R1a
Nsap sa chopd ck vdd pmos_lvt l=20n nfin=1          $ as Nsan
Nsbn sb chopb ckb vss nmos_lvt l=20n nfin=1         $ as Nsan
Nsbp sb chopd ckb vdd pmos_lvt l=20n nfin=1         $ as Nsan
Nxan sa chopd ckb vss nmos_lvt l=20n nfin=1         $ as Nsan, on with chop high
Nxap sa chopb ckb vdd pmos_lvt l=20n nfin=1         $ as Nsan
Nxbn sb chopd ck vss nmos_lvt l=20n nfin=1          $ as Nxan
Nxbp sb chopb ck vdd pmos_lvt l=20n nfin=1          $ as Nxan
Csa sa vss {wire_c}
Csb sb vss {wire_c}

* two-pole averages, 2.5 ns and 2.5 ns
* The poles sit above 2 ns so that the 8 GHz ripple stays under 0.1 mVpp a side at ff, where
* res_scale and cap_scale shorten both. Loaded by each other and the comparator, the slower
* pole is about 11 ns at tt, so a decision must wait some 50 ns after the duty moves.
R1a sa fa {250k*res_scale}                          $ 25 times the driver and pass gate, so their strength hardly moves the average
C1a fa vss {10f*cap_scale}                          $ 2.5 ns with R1a
R2a fa inp {125k*res_scale}                         $ 2.5 ns with C2a
C2a inp vss {20f*cap_scale}                         $ twice the input pair gate, which takes the strobe kick
R1b sb fb {250k*res_scale}                          $ as R1a
C1b fb vss {10f*cap_scale}                          $ as C1a
R2b fb inn {125k*res_scale}                         $ as R2a
C2b inn vss {20f*cap_scale}                         $ as C2a

* StrongARM comparator, strobed high
Ntail tail strobe vss vss nmos_lvt l=20n nfin=16    $ an eighth of the pair, resolves 20 uV within 280 ps
Ninp dp inp tail vss nmos_lvt l=20n nfin=128        $ 3.1 mV offset sigma for the pair, 0.22 % of duty
Ninn dn inn tail vss nmos_lvt l=20n nfin=128        $ as Ninp
Nlp op on dp vss nmos_lvt l=20n nfin=16             $ offset enters divided by the pair gain
Nln on op dn vss nmos_lvt l=20n nfin=16             $ as Nlp
Nlpp op on vdd vdd pmos_lvt l=20n nfin=8            $ half Nlp, the usual latch ratio
Nlnp on op vdd vdd pmos_lvt l=20n nfin=8            $ as Nlpp
Nrop op strobe vdd vdd pmos_lvt l=20n nfin=4        $ resets op well inside a 1.5 ns strobe low time
Nron on strobe vdd vdd pmos_lvt l=20n nfin=4        $ as Nrop
Nrdp dp strobe vdd vdd pmos_lvt l=20n nfin=4        $ as Nrop, clears the last decision from dp
Nrdn dn strobe vdd vdd pmos_lvt l=20n nfin=4        $ as Nrdp
Ctail tail vss {wire_c}
Cdp dp vss {wire_c}
Cdn dn vss {wire_c}
Cop op vss {wire_c}
Con on vss {wire_c}

* set-reset latch, holds dcc_out between strobes
* Nq3 is wider than Nqb3 so that the operating point starts the latch with q high. A balanced
* latch put q and qb at vdd/2, where the transient stalled.
Nq1n q qb qm1 vss nmos_lvt l=20n nfin=1             $ smallest NAND, drives only its twin and the output
Nq1 qm1 op vss vss nmos_lvt l=20n nfin=1            $ as Nq1n, same gate load on op as on on
Nq2 q op vdd vdd pmos_lvt l=20n nfin=1              $ as Nq1n
Nq3 q qb vdd vdd pmos_lvt l=20n nfin=2              $ power-up preference
Nqb1n qb q qm2 vss nmos_lvt l=20n nfin=1            $ as Nq1n
Nqb1 qm2 on vss vss nmos_lvt l=20n nfin=1           $ as Nq1
Nqb2 qb on vdd vdd pmos_lvt l=20n nfin=1            $ as Nq2
Nqb3 qb q vdd vdd pmos_lvt l=20n nfin=1             $ as Nq1n
Cq q vss {wire_c}
Cqb qb vss {wire_c}
Cqm1 qm1 vss {wire_c}
Cqm2 qm2 vss {wire_c}

* output to the logic
Nobn dcc_out qb vss vss nmos_lvt l=20n nfin=1       $ one logic input and its wire
Nobp dcc_out qb vdd vdd pmos_lvt l=20n nfin=1       $ as Nobn

.ends dcc_det
