* Replica bias for the CML stages, the fai tails and the tap DACs
.subckt bias bias_en vbn_mux vbn_pd vbn_fai vbn_dac vdd vss

* The mux and predriver loops servo a one-unit copy of their half-circuit, load resistor, on
* devices and tail, so that its swing is a fixed share of vdd and every consumer tail, at the
* same drain voltage, copies its current. Their replica resistors are tapped so that every
* amplifier compares with the same 0.6 vdd reference and keeps the input common mode that
* gives it room. The amplifier tails are resistors, so no loop has a zero-current state.
* Each PMOS source runs at its mirror's current density, so the amplifier output rests at the
* mirror's own voltage and the loop holds its tap on the reference within a millivolt or two.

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
Nma mmir ref mcom vss nmos_lvt l=20n nfin=256 $ 3.1 mV of offset at 1 sigma with the mirror, 1.1 % of the swing
Nmb mamp mtap mcom vss nmos_lvt l=20n nfin=256 $ matches Nma
Nmma mmir mmir vdd vdd pmos_lvt l=20n nfin=256 $ mirror load, in subthreshold as the pair, so sized alike
Nmmb mamp mmir vdd vdd pmos_lvt l=20n nfin=256 $ matches Nmma
Rmtail mcom mtsw {6k*res_scale} $ twice the current of the others, which halves Nmsrc and its load on the line
Nmtsw mtsw bias_en vss vss nmos_lvt l=20n nfin=2 $ enable
Nmoff mamp bias_en vdd vdd pmos_lvt l=20n nfin=2 $ turns Nmsrc off when disabled
Cmcomp mamp vdd {10p*cap_scale} $ loop well under the line's own pole at ff, 0 C, 0.735 V, res +15 %, for the doubled tail
Cmmir mmir vss {wire_c}
Cmcom mcom vss {wire_c}
Cmtsw mtsw vss {wire_c}

* mux loop output
Nmsrc vbn_mux mamp vdd vdd pmos_lvt l=20n nfin=768 $ 3 mirror devices for 3.5 times the mirror current, since its drain sits lower
Nmdio vbn_mux vbn_mux vss vss nmos_lvt l=20n nfin=12 $ low line impedance, so a kick from the tails dies in 1 ns
Nmclamp vbn_mux enb vss vss nmos_lvt l=20n nfin=2 $ no tail current when disabled
Cvbnmux vbn_mux vss {0.1p*cap_scale}

* mux replica, one size unit of mux2_cml with its even data and clock switch on
Rmrept vdd mtap {963*res_scale} $ the tap sits at 0.6 vdd when the replica swings 0.54 vdd
Rmrepb mtap mrep {337*res_scale} $ with Rmrept, the 1.3 kohm load of one unit
Nmdata mrep vdd mse vss nmos_lvt l=20n nfin=52 $ one unit of the data device
Nmck mse vdd mtail vss nmos_lvt l=20n nfin=32 $ one unit of the clock switch
Nmrep mtail vbn_mux vss vss nmos_lvt l=20n nfin=64 $ one unit of the tail, 0.29 mA at tt
Cmtap mtap vss {wire_c}
Cmrep mrep vss {wire_c}
Cmse mse vss {wire_c}
Cmtail mtail vss {wire_c}

* predriver loop amplifier
Npa pmir ref pcom vss nmos_lvt l=20n nfin=256 $ as in the mux loop
Npb pamp ptap pcom vss nmos_lvt l=20n nfin=256 $ matches Npa
Npma pmir pmir vdd vdd pmos_lvt l=20n nfin=256 $ mirror load
Npmb pamp pmir vdd vdd pmos_lvt l=20n nfin=256 $ matches Npma
Rptail pcom ptsw {6k*res_scale} $ as in the mux loop
Nptsw ptsw bias_en vss vss nmos_lvt l=20n nfin=2 $ enable
Npoff pamp bias_en vdd vdd pmos_lvt l=20n nfin=2 $ turns Npsrc off when disabled
Cpcomp pamp vdd {10p*cap_scale} $ as in the mux loop
Cpmir pmir vss {wire_c}
Cpcom pcom vss {wire_c}
Cptsw ptsw vss {wire_c}

* predriver loop output
Npsrc vbn_pd pamp vdd vdd pmos_lvt l=20n nfin=768 $ as in the mux loop
Npdio vbn_pd vbn_pd vss vss nmos_lvt l=20n nfin=8 $ low line impedance, as in the mux loop
Npclamp vbn_pd enb vss vss nmos_lvt l=20n nfin=2 $ no tail current when disabled
Cvbnpd vbn_pd vss {0.1p*cap_scale}

* predriver replica, one size unit of predriver with its input device on. The replica drops
* 0.64 vdd: the fai across the consumers' outputs and their input gate under vdd leave them
* about 0.87 of it, 0.37 V a side at ss, so that 3 sigma of the offsets stays above 0.33 V.
Rprept vdd ptap {938*res_scale} $ the tap sits at 0.6 vdd when the replica drops 0.64 vdd
Rprepb ptap prep {562*res_scale} $ with Rprept, the 1.5 kohm load of one unit
Npin prep vdd ptail vss nmos_lvt l=20n nfin=52 $ one unit of the input device
Nprep ptail vbn_pd vss vss nmos_lvt l=20n nfin=40 $ one unit of the tail, 0.30 mA at tt
Cptap ptap vss {wire_c}
Cprep prep vss {wire_c}
Cptail ptail vss {wire_c}

* fai loop amplifier
Nta tmir ref tcom vss nmos_lvt l=20n nfin=32 $ 6 mV of pair offset at 1 sigma, 8.5 mV with the mirror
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
Ntsrc vbn_fai tamp vdd vdd pmos_lvt l=20n nfin=384 $ 12 mirror devices for 14 times the mirror current
Ntdio vbn_fai vbn_fai vss vss nmos_lvt l=20n nfin=8 $ sets the line impedance
Ntclamp vbn_fai enb vss vss nmos_lvt l=20n nfin=2 $ no tail current when disabled
Cvbnfai vbn_fai vss {0.1p*cap_scale}
Rtrep vdd trep {2.8k*res_scale}
Ntrep trep vbn_fai vss vss nmos_lvt l=20n nfin=8 $ 100 uA at tt at the fai tails' 12 uA a fin, so vbn_fai leaves the source 0.2 V at ss, 105 C, 0.665 V
Ctrep trep vss {wire_c}

* DAC loop amplifier
Nda dmir ref dcom vss nmos_lvt l=20n nfin=256 $ 3.1 mV of offset at 1 sigma with the mirror, 1.1 % of the main current
Ndb damp drep dcom vss nmos_lvt l=20n nfin=256 $ matches Nda
Ndma dmir dmir vdd vdd pmos_lvt l=20n nfin=256 $ mirror load
Ndmb damp dmir vdd vdd pmos_lvt l=20n nfin=256 $ matches Ndma
Rdtail dcom dtsw {12k*res_scale}
Ndtsw dtsw bias_en vss vss nmos_lvt l=20n nfin=2 $ enable
Ndoff damp bias_en vdd vdd pmos_lvt l=20n nfin=2 $ turns Ndsrc off when disabled
Cdcomp damp vdd {10p*cap_scale} $ twice the others, for the larger gate load of the cells on vbn_dac
Cdmir dmir vss {wire_c}
Cdcom dcom vss {wire_c}
Cdtsw dtsw vss {wire_c}

* DAC loop output and replica
Ndsrc vbn_dac damp vdd vdd pmos_lvt l=20n nfin=16384 $ 64 mirror devices for 96 times the mirror current, the density of the mux loop, to feed Nddio
Nddio vbn_dac vbn_dac vss vss nmos_lvt l=20n nfin=1024 $ four unit cells, 0.75 mA at tt, so the line is back within 0.3 ns of the cells' kick from a tail step
Ndclamp vbn_dac enb vss vss nmos_lvt l=20n nfin=32 $ no DAC current when disabled, scaled with Ndsrc to hold the line under its leakage
Cvbndac vbn_dac vss {0.1p*cap_scale} $ kept small: the line is held by Nddio, and a large capacitor stretches the return to the loop's nanoseconds

* The replica is four unit cells under four units of the driver pair, whose gate sits at a copy
* of the predriver's high level rather than vdd. The on gate of the driver hangs under vdd by
* the predriver load times the current of its off input device and of the fai's output pair,
* and the copy draws both through two units of that load.
Rdrep vdd drep {367.5*res_scale} $ the nominal load of four unit currents at 0.4 vdd
Ndcas drep dhigh dsrc vss nmos_lvt l=20n nfin=52 $ four units of the 13-fin driver pair
Ndrep dsrc vbn_dac vss vss nmos_lvt l=20n nfin=1024 $ four unit cells, 0.75 mA at tt, for its own offset at 0.8 uA a fin
Cdrep drep vss {wire_c}
Cdsrc dsrc vss {wire_c}

* predriver high level
Rdhigh vdd dhigh {750*res_scale} $ two units of the predriver load
Ndhoff dhigh mrep ptail vss nmos_lvt l=20n nfin=104 $ two units of the off input device, gate at the mux low level
Ndhout dhigh vdd dhs vss nmos_lvt l=20n nfin=12 $ the fai output device of three units, so that its source sits near the fai tails' drain
Ndhfai dhs vbn_fai vss vss nmos_lvt l=20n nfin=6 $ the fai's port current of two units, 1.5 of its output tails
Cdhs dhs vss {wire_c}
Cdhigh dhigh vss {wire_c}

.ends bias
