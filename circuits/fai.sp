* Mahmoudi-Salama floating active inductor, placed across the predriver outputs
.subckt fai p n vbn vdd vss size=5

* input transconductor, degenerated so that it stays linear over the whole port swing
N1p xa p s1a vss nmos_lvt l=20n nfin={4*size}  $ low density, keeps the source above the tail's headroom
N1n xb n s1b vss nmos_lvt l=20n nfin={4*size}
Rdeg1 s1a s1b {32k/size*res_scale}
N1ta s1a vbn vss vss nmos_lvt l=20n nfin={2*size}  $ 22 uA a side per size unit at tt, 2 fins so that vbn_fai stays about 0.2 V under vdd at ss
N1tb s1b vbn vss vss nmos_lvt l=20n nfin={2*size}

* integrating nodes (the C of L = C/(gm1*gm2))
Rxa vdd xa {4k/size*res_scale}
Rxb vdd xb {4k/size*res_scale}
Cxa xa vss {6f*size*cap_scale}  $ with Rxa, puts the inductive zero near 6 GHz by hand estimate
Cxb xb vss {6f*size*cap_scale}

* negative resistor and common-mode stabiliser
Nca xa xb cc vss nmos_lvt l=20n nfin={size}
Ncb xb xa cc vss nmos_lvt l=20n nfin={size}
Nr cc vdd vss vss nmos_lvt l=20n nfin={size}  $ triode, gate at vdd as Vb3

* output transconductor into the ports
N2p p xb s2a vss nmos_lvt l=20n nfin={4*size}
N2n n xa s2b vss nmos_lvt l=20n nfin={4*size}
Rdeg2 s2a s2b {9k/size*res_scale}  $ holds the peak port current under 0.8 of the tails at ff, 0 C, 0.735 V with resistors 15 % high (0.82 with 8k)
N2ta s2a vbn vss vss nmos_lvt l=20n nfin={2*size}  $ two fins a unit, the peak port current reaches 0.64 of it at ff
N2tb s2b vbn vss vss nmos_lvt l=20n nfin={2*size}

Cs1a s1a vss {wire_slice}
Cs1b s1b vss {wire_slice}
Cwxa xa vss {wire_slice}
Cwxb xb vss {wire_slice}
Ccc cc vss {wire_slice}
Cs2a s2a vss {wire_slice}
Cs2b s2b vss {wire_slice}
.ends fai
