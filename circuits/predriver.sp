* CML predriver into the driver gates, peaked by an fai across its outputs
.subckt predriver inp inn outp outn vbn vdd vss size=5

Rp vdd outp {1.5k/size*res_scale}  $ 300 ohm for main, set by the bandwidth row with the fai in place
Rn vdd outn {1.5k/size*res_scale}

Ninp outn inp tail vss nmos_lvt l=20n nfin={52*size}  $ 4 fins per tail fin, so the off side stays under 1 % at ss
Ninn outp inn tail vss nmos_lvt l=20n nfin={52*size}

Ntail tail vbn vss vss nmos_lvt l=20n nfin={13*size}  $ 0.28 mA per size unit at tt, 1.4 mA for main

Ctail tail vss {wire_slice}
.ends predriver
