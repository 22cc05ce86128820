* Behavioural stand-in: half-rate 2:1 mux, 0.25 V a side
.subckt mux2_cml de deb do dob ck ckb outp outn vbn vdd vss size=5
Bsel x vss V=(v(ck)>{vdd}/2) ? (v(de)-v(deb)) : (v(do)-v(dob))
Bp op vss V={vdd}-0.125+0.125*tanh(15*v(x))
Bn on vss V={vdd}-0.125-0.125*tanh(15*v(x))
Rp op outp {800/size}
Rn on outn {800/size}
Cp outp vss {3f*size}
Cn outn vss {3f*size}
.ends mux2_cml
