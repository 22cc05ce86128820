* clk_buffer: 8 GHz CMOS clock tree
.subckt clk_buffer ckin ckinb ck_mux ck_muxb ck_ret ck_retb ck_div ck_divb ck_det ck_detb vdd vss

* trunk
Ntn trk ckin vss vss nmos_lvt l=20n nfin=3       $ fanout of about 3 into the second stage and keepers
Ntp trk ckin vdd vdd pmos_lvt l=20n nfin=4       $ wider P evens out rise and fall
Ntbn trkb ckinb vss vss nmos_lvt l=20n nfin=3    $ as Ntn
Ntbp trkb ckinb vdd vdd pmos_lvt l=20n nfin=4    $ as Ntp
Ctrk trk vss {wire_c}
Ctrkb trkb vss {wire_c}

* trunk keepers
Nkan trkb trk vss vss nmos_lvt l=20n nfin=1      $ a third of the trunk, pulls the two phases together
Nkap trkb trk vdd vdd pmos_lvt l=20n nfin=1      $ as Nkan
Nkbn trk trkb vss vss nmos_lvt l=20n nfin=1      $ as Nkan
Nkbp trk trkb vdd vdd pmos_lvt l=20n nfin=1      $ as Nkan

* second stage
Nsn s2 trk vss vss nmos_lvt l=20n nfin=9         $ fanout of about 4 into 90 fins of branch drivers
Nsp s2 trk vdd vdd pmos_lvt l=20n nfin=11        $ wider P evens out rise and fall
Nsbn s2b trkb vss vss nmos_lvt l=20n nfin=9      $ as Nsn
Nsbp s2b trkb vdd vdd pmos_lvt l=20n nfin=11     $ as Nsp
Cs2 s2 vss {wire_c}
Cs2b s2b vss {wire_c}

* second stage keepers
Nk2an s2b s2 vss vss nmos_lvt l=20n nfin=2       $ a fifth of the stage, as at the trunk
Nk2ap s2b s2 vdd vdd pmos_lvt l=20n nfin=2       $ as Nk2an
Nk2bn s2 s2b vss vss nmos_lvt l=20n nfin=2       $ as Nk2an
Nk2bp s2 s2b vdd vdd pmos_lvt l=20n nfin=2       $ as Nk2an

* branch drivers
* Each branch is driven from the opposite phase of the second stage, so the three
* inversions leave ck_mux in phase with ckin, as in the two-stage tree before it.
* The mux clock switches have their sources on the tail node, so their gate capacitance is
* small until the gate is well above vdd/2. A rising edge therefore reaches vdd/2 early, and
* the mux driver gets the wider NMOS so that both phases pass vdd/2 at the same time.
* The mux and retimer drivers keep about the same fanout, so their delays match.
Nmxn ck_mux s2b vss vss nmos_lvt l=20n nfin=27   $ 320 fins of mux clock switches, edges under 15 ps at ss
Nmxp ck_mux s2b vdd vdd pmos_lvt l=20n nfin=21   $ sets the vdd/2 crossing against Nmxn
Nmbn ck_muxb s2 vss vss nmos_lvt l=20n nfin=27   $ as Nmxn
Nmbp ck_muxb s2 vdd vdd pmos_lvt l=20n nfin=21   $ as Nmxp
Nrtn ck_ret s2b vss vss nmos_lvt l=20n nfin=4    $ 54 fins of retimer latches, a tenth of Nmxn
Nrtp ck_ret s2b vdd vdd pmos_lvt l=20n nfin=5    $ half N and half P load, so near the trunk ratio
Nrbn ck_retb s2 vss vss nmos_lvt l=20n nfin=4    $ as Nrtn
Nrbp ck_retb s2 vdd vdd pmos_lvt l=20n nfin=5    $ as Nrtp
Ndvn ck_div s2b vss vss nmos_lvt l=20n nfin=2    $ 14 fins of divider pass gates and reset flops
Ndvp ck_div s2b vdd vdd pmos_lvt l=20n nfin=2    $ as Ndvn
Ndbn ck_divb s2 vss vss nmos_lvt l=20n nfin=2    $ as Ndvn
Ndbp ck_divb s2 vdd vdd pmos_lvt l=20n nfin=2    $ as Ndvn
Nden ck_det s2b vss vss nmos_lvt l=20n nfin=1    $ 4 fins of detector, smallest device
Ndep ck_det s2b vdd vdd pmos_lvt l=20n nfin=1    $ as Nden
Ndtn ck_detb s2 vss vss nmos_lvt l=20n nfin=1    $ as Nden
Ndtp ck_detb s2 vdd vdd pmos_lvt l=20n nfin=1    $ as Nden

.ends clk_buffer
