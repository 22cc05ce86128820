* CML predriver into the driver gates, peaked by an fai across its outputs
.subckt predriver inp inn outp outn vbn vdd vss size=5

Rp vdd outp {1k/size*res_scale}  $ 200 ohm for main, 0.34 V a side at ss after the fai shunt
Rn vdd outn {1k/size*res_scale}

Ninp outn inp tail vss nmos_lvt l=20n nfin={80*size}  $ low density keeps the off side under 5 % at ss
Ninn outp inn tail vss nmos_lvt l=20n nfin={80*size}

Ntail tail vbn vss vss nmos_lvt l=20n nfin={20*size}  $ 0.4 mA per size unit, 2 mA for main

Ctail tail vss {wire_slice}
.ends predriver
