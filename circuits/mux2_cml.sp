* Half-rate CML 2:1 mux, even input while ck is high
.subckt mux2_cml de deb do dob ck ckb outp outn vbn vdd vss size=5

Rp vdd outp {1.3k/size*res_scale}  $ 0.33 V a side at ss, so the predriver off side stays under 1 %
Rn vdd outn {1.3k/size*res_scale}

* even data pair
Nde outn de se vss nmos_lvt l=20n nfin={26*size}  $ gate at vdd, source about 0.43 V below it at ss
Ndeb outp deb se vss nmos_lvt l=20n nfin={26*size}

* odd data pair
Ndo outn do so vss nmos_lvt l=20n nfin={26*size}
Ndob outp dob so vss nmos_lvt l=20n nfin={26*size}

* clock pair
Nck se ck tail vss nmos_lvt l=20n nfin={32*size}  $ triode switch, 75 mV at ss
Nckb so ckb tail vss nmos_lvt l=20n nfin={32*size}

Ntail tail vbn vss vss nmos_lvt l=20n nfin={16*size}  $ 0.29 mA a unit at tt, 0.22 mA at ss where it has only 0.16 V

Cse se vss {wire_slice}
Cso so vss {wire_slice}
Ctail tail vss {wire_slice}
.ends mux2_cml
