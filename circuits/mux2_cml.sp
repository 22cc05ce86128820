* Half-rate CML 2:1 mux, even input while ck is high
.subckt mux2_cml de deb do dob ck ckb outp outn vbn vdd vss

Rp vdd outp {200*res_scale}  $ at least 0.25 V a side at ss
Rn vdd outn {200*res_scale}

* even data pair
Nde outn de se vss nmos_lvt l=20n nfin=128  $ gate at vdd, source about 0.43 V below it at ss
Ndeb outp deb se vss nmos_lvt l=20n nfin=128

* odd data pair
Ndo outn do so vss nmos_lvt l=20n nfin=128
Ndob outp dob so vss nmos_lvt l=20n nfin=128

* clock pair
Nck se ck tail vss nmos_lvt l=20n nfin=160  $ triode switch, 75 mV at ss
Nckb so ckb tail vss nmos_lvt l=20n nfin=160

Ntail tail vbn vss vss nmos_lvt l=20n nfin=80  $ 1.54 mA at tt, 1.15 mA at ss where it has only 0.16 V

Cse se vss {wire_slice}
Cso so vss {wire_slice}
Ctail tail vss {wire_slice}
.ends mux2_cml
