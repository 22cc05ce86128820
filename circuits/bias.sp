* Replica bias for the CML stages, the fai tails and the tap DACs
.subckt bias bias_en vbn_mux vbn_pd vbn_fai vbn_dac vdd vss

* The mux and predriver loops servo a one-unit copy of their half-circuit, load resistor, on
* devices and tail, so that its swing is a fixed share of vdd and every consumer tail, at the
* same drain voltage, copies its current. Their replica resistors are tapped so that every
* amplifier compares with the same 0.6 vdd reference and keeps the input common mode that
* gives it room. The amplifier tails are resistors, so no loop has a zero-current state.

* enable
Nenp enb bias_en vdd vdd pmos_lvt l=20n nfin=2 $ logic inverter
Nenn enb bias_en vss vss nmos_lvt l=20n nfin=2 $ logic inverter
Cenb enb vss {wire_c}

* reference at 0.6 vdd
Rreft vdd ref {28k*res_scale}
Rrefb ref refsw {42k*res_scale}
Nrefsw refsw bias_en vss vss nmos_lvt l=20n nfin=8 $ keeps its drop near 1 mV
Cref ref vss {wire_c}
Crefsw refsw vss {wire_c}

* mux loop amplifier
Nma mmir ref mcom vss nmos_lvt l=20n nfin=256 $ 2.2 mV of pair offset at 1 sigma, 0.8 % of the swing
Nmb mamp mtap mcom vss nmos_lvt l=20n nfin=256 $ matches Nma
Nmma mmir mmir vdd vdd pmos_lvt l=20n nfin=256 $ mirror load, in subthreshold as the pair, so sized alike
Nmmb mamp mmir vdd vdd pmos_lvt l=20n nfin=256 $ matches Nmma
Rmtail mcom mtsw {12k*res_scale}
Nmtsw mtsw bias_en vss vss nmos_lvt l=20n nfin=2 $ enable
Nmoff mamp bias_en vdd vdd pmos_lvt l=20n nfin=2 $ turns Nmsrc off when disabled
Cmcomp mamp vdd {5p*cap_scale} $ loop well under the line's own pole at ff, 0 C, 0.735 V, res +15 %
Cmmir mmir vss {wire_c}
Cmcom mcom vss {wire_c}
Cmtsw mtsw vss {wire_c}

* mux loop output
Nmsrc vbn_mux mamp vdd vdd pmos_lvt l=20n nfin=40 $ diode current with under 0.1 V across it
Nmdio vbn_mux vbn_mux vss vss nmos_lvt l=20n nfin=12 $ low line impedance, so a kick from the tails dies in 1 ns
Nmclamp vbn_mux enb vss vss nmos_lvt l=20n nfin=2 $ no tail current when disabled
Cvbnmux vbn_mux vss {0.1p*cap_scale}

* mux replica, two size units of mux2_cml with its even data and clock switch on; two units
* halve the share of the swing's variance that its tail's offset carries
Rmrept vdd mtap {481*res_scale} $ the tap sits at 0.6 vdd when the replica swings 0.54 vdd
Rmrepb mtap mrep {169*res_scale} $ with Rmrept, the 650 ohm load of two units
Nmdata mrep vdd mse vss nmos_lvt l=20n nfin=104 $ two units of the data device
Nmck mse vdd mtail vss nmos_lvt l=20n nfin=64 $ two units of the clock switch
Nmrep mtail vbn_mux vss vss nmos_lvt l=20n nfin=128 $ two units of the tail, 0.58 mA at tt
Cmtap mtap vss {wire_c}
Cmrep mrep vss {wire_c}
Cmse mse vss {wire_c}
Cmtail mtail vss {wire_c}

* predriver loop amplifier
Npa pmir ref pcom vss nmos_lvt l=20n nfin=256 $ as in the mux loop
Npb pamp ptap pcom vss nmos_lvt l=20n nfin=256 $ matches Npa
Npma pmir pmir vdd vdd pmos_lvt l=20n nfin=256 $ mirror load
Npmb pamp pmir vdd vdd pmos_lvt l=20n nfin=256 $ matches Npma
Rptail pcom ptsw {12k*res_scale}
Nptsw ptsw bias_en vss vss nmos_lvt l=20n nfin=2 $ enable
Npoff pamp bias_en vdd vdd pmos_lvt l=20n nfin=2 $ turns Npsrc off when disabled
Cpcomp pamp vdd {5p*cap_scale}
Cpmir pmir vss {wire_c}
Cpcom pcom vss {wire_c}
Cptsw ptsw vss {wire_c}

* predriver loop output
Npsrc vbn_pd pamp vdd vdd pmos_lvt l=20n nfin=40 $ as in the mux loop
Npdio vbn_pd vbn_pd vss vss nmos_lvt l=20n nfin=8 $ low line impedance, as in the mux loop
Npclamp vbn_pd enb vss vss nmos_lvt l=20n nfin=2 $ no tail current when disabled
Cvbnpd vbn_pd vss {0.1p*cap_scale}

* predriver replica, two size units of predriver with its input device on. The replica drops
* 0.64 vdd: the fai across the consumers' outputs and their input gate under vdd leave them
* about 0.87 of it, 0.37 V a side at ss, so that 3 sigma of the offsets stays above 0.33 V.
Rprept vdd ptap {469*res_scale} $ the tap sits at 0.6 vdd when the replica drops 0.64 vdd
Rprepb ptap prep {281*res_scale} $ with Rprept, the 750 ohm load of two units
Npin prep vdd ptail vss nmos_lvt l=20n nfin=104 $ two units of the input device
Nprep ptail vbn_pd vss vss nmos_lvt l=20n nfin=80 $ two units of the tail, 0.60 mA at tt
Cptap ptap vss {wire_c}
Cprep prep vss {wire_c}
Cptail ptail vss {wire_c}

* fai loop amplifier
Nta tmir ref tcom vss nmos_lvt l=20n nfin=32 $ 6 mV of pair offset at 1 sigma
Ntb tamp trep tcom vss nmos_lvt l=20n nfin=32 $ matches Nta
Ntma tmir tmir vdd vdd pmos_lvt l=20n nfin=32 $ mirror load
Ntmb tamp tmir vdd vdd pmos_lvt l=20n nfin=32 $ matches Ntma
Rttail tcom ttsw {12k*res_scale}
Nttsw ttsw bias_en vss vss nmos_lvt l=20n nfin=2 $ enable
Ntoff tamp bias_en vdd vdd pmos_lvt l=20n nfin=2 $ turns Ntsrc off when disabled
Ctcomp tamp vdd {5p*cap_scale}
Ctmir tmir vss {wire_c}
Ctcom tcom vss {wire_c}
Cttsw ttsw vss {wire_c}

* fai loop output and replica, a plain current reference
Ntsrc vbn_fai tamp vdd vdd pmos_lvt l=20n nfin=80 $ the 4-fin diode's current with vbn_fai 0.06 V under vdd at ss, 105 C, 0.665 V
Ntdio vbn_fai vbn_fai vss vss nmos_lvt l=20n nfin=4 $ sets the line impedance
Ntclamp vbn_fai enb vss vss nmos_lvt l=20n nfin=2 $ no tail current when disabled
Cvbnfai vbn_fai vss {0.1p*cap_scale}
Rtrep vdd trep {2.8k*res_scale}
Ntrep trep vbn_fai vss vss nmos_lvt l=20n nfin=4 $ 100 uA at tt with its drain at 0.6 vdd, 4 fins for its offset
Ctrep trep vss {wire_c}

* DAC loop amplifier
Nda dmir ref dcom vss nmos_lvt l=20n nfin=256 $ 2.2 mV of pair offset, 0.8 % of the main current
Ndb damp drep dcom vss nmos_lvt l=20n nfin=256 $ matches Nda
Ndma dmir dmir vdd vdd pmos_lvt l=20n nfin=256 $ mirror load
Ndmb damp dmir vdd vdd pmos_lvt l=20n nfin=256 $ matches Ndma
Rdtail dcom dtsw {12k*res_scale}
Ndtsw dtsw bias_en vss vss nmos_lvt l=20n nfin=2 $ enable
Ndoff damp bias_en vdd vdd pmos_lvt l=20n nfin=2 $ turns Ndsrc off when disabled
Cdcomp damp vdd {5p*cap_scale}
Cdmir dmir vss {wire_c}
Cdcom dcom vss {wire_c}
Cdtsw dtsw vss {wire_c}

* DAC loop output and replica
Ndsrc vbn_dac damp vdd vdd pmos_lvt l=20n nfin=160 $ the 8-fin diode's current at ss with its gate well above the amplifier's common source
Nddio vbn_dac vbn_dac vss vss nmos_lvt l=20n nfin=8 $ low line impedance, as in the mux loop
Ndclamp vbn_dac enb vss vss nmos_lvt l=20n nfin=2 $ no DAC current when disabled
Cvbndac vbn_dac vss {0.1p*cap_scale}
* 683 ohm instead of the nominal 735 puts the main tail near 12 mA at tt. The predriver
* holds the on gate about 40 mV under vdd, so the driver's tail settles below the replica's
* and the unit cells lose current there.
Rdrep vdd drep {683*res_scale}
Ndcas drep vdd dsrc vss nmos_lvt l=20n nfin=24 $ two units of the 12-fin driver pair, gate high as when on
Ndrep dsrc vbn_dac vss vss nmos_lvt l=20n nfin=32 $ two unit cells, 0.38 mA at tt, for its own offset
Cdrep drep vss {wire_c}
Cdsrc dsrc vss {wire_c}

.ends bias
