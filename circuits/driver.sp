* Three-tap CML output driver
.subckt driver gmain_p gmain_n gpre_p gpre_n gpost_p gpost_n tail_main tail_pre tail_post txp txn vdd vss

* on-die terminations
Rtermp txp vdd {50*res_scale}
Rtermn txn vdd {50*res_scale}

* main tap
Nmainp txn gmain_p tail_main vss nmos_lvt l=20n nfin=819 $ 13 fins a unit leaves the tail 0.1 V at 3 sigma at ss after the edge dip, gate 50 mV under vdd
Nmainn txp gmain_n tail_main vss nmos_lvt l=20n nfin=819 $ matches Nmainp
Cmain tail_main vss {2p*cap_scale} $ 32 fF a unit holds the tail through the gate crossing at main 63

* Pre and post cross to the opposite outputs, so their current subtracts from the main tap's.

* post tap
Npostp txp gpost_p tail_post vss nmos_lvt l=20n nfin=403 $ 13 fins a unit as in main, 31 units
Npostn txn gpost_n tail_post vss nmos_lvt l=20n nfin=403 $ matches Npostp

* pre tap
Nprep txp gpre_p tail_pre vss nmos_lvt l=20n nfin=195 $ 13 fins a unit as in main, 15 units
Npren txn gpre_n tail_pre vss nmos_lvt l=20n nfin=195 $ matches Nprep

.ends driver
