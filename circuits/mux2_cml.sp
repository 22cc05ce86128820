* Half-rate CML 2:1 mux, even input while ck is high
.subckt mux2_cml de deb do dob ck ckb outp outn vbn vdd vss size=5

Rp vdd outp {1.3k/size*res_scale}  $ the bias replica holds I*R at 0.54 vdd, 0.36 V a side at ss
Rn vdd outn {1.3k/size*res_scale}

* even data pair
Nde outn de se vss nmos_lvt l=20n nfin={52*size}  $ gate at vdd, 6 uA a fin keeps its source 0.24 V up at ss
Ndeb outp deb se vss nmos_lvt l=20n nfin={52*size}

* odd data pair
Ndo outn do so vss nmos_lvt l=20n nfin={52*size}
Ndob outp dob so vss nmos_lvt l=20n nfin={52*size}

* clock pair
Nck se ck tail vss nmos_lvt l=20n nfin={32*size}  $ triode switch, 0.1 V at ss with resistors low
Nckb so ckb tail vss nmos_lvt l=20n nfin={32*size}

Ntail tail vbn vss vss nmos_lvt l=20n nfin={64*size}  $ 4.7 uA a fin at ss, so gm/gds stays above 3 at 0.14 V

Cse se vss {wire_slice}
Cso so vss {wire_slice}
Ctail tail vss {wire_slice}
.ends mux2_cml
