* clk_rx: 8 GHz clock receiver with the duty-cycle edge adjuster
.subckt clk_rx ckp ckn dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 clk8 clk8b vdd vss

* tail bias reference
* Every current source here has a source resistor that drops about 0.1 V. These devices run
* near threshold, where a bare mirror moves by 20 % or more for a 1-sigma Vth step of its
* reference, and the resistor cuts that about fourfold.
Rtail vdd vbt {10k*res_scale}                    $ about 28 uA at tt
Ntref vbt vbt tre vss nmos_lvt l=20n nfin=8       $ 3.4 uA per fin, low Vgs leaves the tails in saturation
Rtre tre vss {3.57k*res_scale}                   $ 0.1 V at 28 uA
Cvbt vbt vss {wire_c}
Ctre tre vss {wire_c}

* dac unit reference, four high
* A single 20 nm fin at a few uA sits near threshold, where Vth mismatch swamps the LSB.
* Every DAC source is therefore a stack of four gates on one bias, which acts as one long device,
* over a source resistor of 51 kohm a unit.
* Rdac feeds the reference from vdd as Rtail feeds the tail reference, so the DAC tracks the tail
* over corners with no mirror between them. A 1-fin mirror there once moved the full scale by a
* factor of 4 between mismatch seeds.
Rdac vdd vbd {7.5k*res_scale}                    $ 16 units at tt, 15 % above the first DAC for range at ff
Ndr1 vbd vbd dr1 vss nmos_lvt l=20n nfin=16       $ reference carries 16 units (2 uA each at tt), one fin a unit
Ndr2 dr1 vbd dr2 vss nmos_lvt l=20n nfin=16       $ as Ndr1
Ndr3 dr2 vbd dr3 vss nmos_lvt l=20n nfin=16       $ as Ndr1
Ndr4 dr3 vbd dre vss nmos_lvt l=20n nfin=16       $ as Ndr1
Rdre dre vss {3.2k*res_scale}                    $ 51 kohm over 16 units
Cvbd vbd vss {wire_c}
Cdr1 dr1 vss {wire_c}
Cdr2 dr2 vss {wire_c}
Cdr3 dr3 vss {wire_c}
Cdre dre vss {wire_c}

* input pair, resistor loads
* The pins carry no termination, so the bench levels (vdd to vdd - 0.3 V) reach the gates unchanged.
* The load pole is placed near 8 GHz on purpose. It rounds op and on into a near sine, on which
* the duty moves smoothly with the DAC offset, and a full-scale code cannot stop the clock.
Nip op ckp cs vss nmos_lvt l=20n nfin=32         $ 4 uA per fin at balance keeps cs near 0.3 V
Nin on ckn cs vss nmos_lvt l=20n nfin=32         $ as Nip
Ntail cs vbt tle vss nmos_lvt l=20n nfin=80      $ ten times the reference, 280 uA
Rtle tle vss {357*res_scale}                     $ a tenth of Rtre
Ctle tle vss {wire_c}
Rlp vdd op {750*res_scale}                       $ 0.21 V per side from the tail
Rln vdd on {750*res_scale}
Cfp op vss {17f*cap_scale}                       $ 17 ps pole with Rlp and the amplifier gates
Cfn on vss {17f*cap_scale}
Cop op vss {wire_c}
Con on vss {wire_c}
Ccs cs vss {wire_c}

* code complements
Ncb0n dcb0 dcc0 vss vss nmos_lvt l=20n nfin=1    $ static, smallest device
Ncb0p dcb0 dcc0 vdd vdd pmos_lvt l=20n nfin=1    $ as the NMOS
Ncb1n dcb1 dcc1 vss vss nmos_lvt l=20n nfin=1    $ static, smallest device
Ncb1p dcb1 dcc1 vdd vdd pmos_lvt l=20n nfin=1    $ as the NMOS
Ncb2n dcb2 dcc2 vss vss nmos_lvt l=20n nfin=1    $ static, smallest device
Ncb2p dcb2 dcc2 vdd vdd pmos_lvt l=20n nfin=1    $ as the NMOS
Ncb3n dcb3 dcc3 vss vss nmos_lvt l=20n nfin=1    $ static, smallest device
Ncb3p dcb3 dcc3 vdd vdd pmos_lvt l=20n nfin=1    $ as the NMOS
Ncb4n dcb4 dcc4 vss vss nmos_lvt l=20n nfin=1    $ static, smallest device
Ncb4p dcb4 dcc4 vdd vdd pmos_lvt l=20n nfin=1    $ as the NMOS
Ncb5n dcb5 dcc5 vss vss nmos_lvt l=20n nfin=1    $ static, smallest device
Ncb5p dcb5 dcc5 vdd vdd pmos_lvt l=20n nfin=1    $ as the NMOS
Cdcb0 dcb0 vss {wire_c}
Cdcb1 dcb1 vss {wire_c}
Cdcb2 dcb2 vss {wire_c}
Cdcb3 dcb3 vss {wire_c}
Cdcb4 dcb4 vss {wire_c}
Cdcb5 dcb5 vss {wire_c}

* edge adjuster dac
* A set bit steers its current into op, which lowers op and lengthens the clk8 high time.
* The fixed unit on on makes code 32 balanced (32 units each side).
Nb0s1 b0a vbd b0b vss nmos_lvt l=20n nfin=1      $ bit 0, 1 unit, one fin a unit
Nb0s2 b0b vbd b0c vss nmos_lvt l=20n nfin=1      $ as Nb0s1
Nb0s3 b0c vbd b0d vss nmos_lvt l=20n nfin=1      $ as Nb0s1
Nb0s4 b0d vbd b0e vss nmos_lvt l=20n nfin=1      $ as Nb0s1
Rb0e b0e vss {51k*res_scale}                     $ 0.1 V at one unit
Nb0p op dcc0 b0a vss nmos_lvt l=20n nfin=1       $ smallest switch, one unit
Nb0n on dcb0 b0a vss nmos_lvt l=20n nfin=1       $ as Nb0p
Nb1s1 b1a vbd b1b vss nmos_lvt l=20n nfin=2      $ bit 1, 2 units, one fin a unit
Nb1s2 b1b vbd b1c vss nmos_lvt l=20n nfin=2      $ as Nb1s1
Nb1s3 b1c vbd b1d vss nmos_lvt l=20n nfin=2      $ as Nb1s1
Nb1s4 b1d vbd b1e vss nmos_lvt l=20n nfin=2      $ as Nb1s1
Rb1e b1e vss {25.5k*res_scale}                   $ 51 kohm over 2 units
Nb1p op dcc1 b1a vss nmos_lvt l=20n nfin=1       $ two units per fin from here up, equal Vgs
Nb1n on dcb1 b1a vss nmos_lvt l=20n nfin=1       $ as Nb1p
Nb2s1 b2a vbd b2b vss nmos_lvt l=20n nfin=4      $ bit 2, 4 units, one fin a unit
Nb2s2 b2b vbd b2c vss nmos_lvt l=20n nfin=4      $ as Nb2s1
Nb2s3 b2c vbd b2d vss nmos_lvt l=20n nfin=4      $ as Nb2s1
Nb2s4 b2d vbd b2e vss nmos_lvt l=20n nfin=4      $ as Nb2s1
Rb2e b2e vss {12.8k*res_scale}                   $ 51 kohm over 4 units
Nb2p op dcc2 b2a vss nmos_lvt l=20n nfin=2       $ two units per fin
Nb2n on dcb2 b2a vss nmos_lvt l=20n nfin=2       $ as Nb2p
Nb3s1 b3a vbd b3b vss nmos_lvt l=20n nfin=8      $ bit 3, 8 units, one fin a unit
Nb3s2 b3b vbd b3c vss nmos_lvt l=20n nfin=8      $ as Nb3s1
Nb3s3 b3c vbd b3d vss nmos_lvt l=20n nfin=8      $ as Nb3s1
Nb3s4 b3d vbd b3e vss nmos_lvt l=20n nfin=8      $ as Nb3s1
Rb3e b3e vss {6.4k*res_scale}                    $ 51 kohm over 8 units
Nb3p op dcc3 b3a vss nmos_lvt l=20n nfin=4       $ two units per fin
Nb3n on dcb3 b3a vss nmos_lvt l=20n nfin=4       $ as Nb3p
Nb4s1 b4a vbd b4b vss nmos_lvt l=20n nfin=16     $ bit 4, 16 units, one fin a unit
Nb4s2 b4b vbd b4c vss nmos_lvt l=20n nfin=16     $ as Nb4s1
Nb4s3 b4c vbd b4d vss nmos_lvt l=20n nfin=16     $ as Nb4s1
Nb4s4 b4d vbd b4e vss nmos_lvt l=20n nfin=16     $ as Nb4s1
Rb4e b4e vss {3.2k*res_scale}                    $ 51 kohm over 16 units
Nb4p op dcc4 b4a vss nmos_lvt l=20n nfin=8       $ two units per fin
Nb4n on dcb4 b4a vss nmos_lvt l=20n nfin=8       $ as Nb4p
Nb5s1 b5a vbd b5b vss nmos_lvt l=20n nfin=32     $ bit 5, 32 units, one fin a unit
Nb5s2 b5b vbd b5c vss nmos_lvt l=20n nfin=32     $ as Nb5s1
Nb5s3 b5c vbd b5d vss nmos_lvt l=20n nfin=32     $ as Nb5s1
Nb5s4 b5d vbd b5e vss nmos_lvt l=20n nfin=32     $ as Nb5s1
Rb5e b5e vss {1.6k*res_scale}                    $ 51 kohm over 32 units
Nb5p op dcc5 b5a vss nmos_lvt l=20n nfin=16      $ two units per fin
Nb5n on dcb5 b5a vss nmos_lvt l=20n nfin=16      $ as Nb5p
Nfxs1 fxa vbd fxb vss nmos_lvt l=20n nfin=1      $ fixed unit, always steered to on
Nfxs2 fxb vbd fxc vss nmos_lvt l=20n nfin=1      $ as Nfxs1
Nfxs3 fxc vbd fxd vss nmos_lvt l=20n nfin=1      $ as Nfxs1
Nfxs4 fxd vbd fxe vss nmos_lvt l=20n nfin=1      $ as Nfxs1
Rfxe fxe vss {51k*res_scale}                     $ as Rb0e
Nfxn on vdd fxa vss nmos_lvt l=20n nfin=1        $ matches the bit 0 switch
Cb0a b0a vss {wire_c}
Cb0b b0b vss {wire_c}
Cb0c b0c vss {wire_c}
Cb0d b0d vss {wire_c}
Cb1a b1a vss {wire_c}
Cb1b b1b vss {wire_c}
Cb1c b1c vss {wire_c}
Cb1d b1d vss {wire_c}
Cb2a b2a vss {wire_c}
Cb2b b2b vss {wire_c}
Cb2c b2c vss {wire_c}
Cb2d b2d vss {wire_c}
Cb3a b3a vss {wire_c}
Cb3b b3b vss {wire_c}
Cb3c b3c vss {wire_c}
Cb3d b3d vss {wire_c}
Cb4a b4a vss {wire_c}
Cb4b b4b vss {wire_c}
Cb4c b4c vss {wire_c}
Cb4d b4d vss {wire_c}
Cb5a b5a vss {wire_c}
Cb5b b5b vss {wire_c}
Cb5c b5c vss {wire_c}
Cb5d b5d vss {wire_c}
Cfxa fxa vss {wire_c}
Cfxb fxb vss {wire_c}
Cfxc fxc vss {wire_c}
Cfxd fxd vss {wire_c}
Cb0e b0e vss {wire_c}
Cb1e b1e vss {wire_c}
Cb2e b2e vss {wire_c}
Cb3e b3e vss {wire_c}
Cb4e b4e vss {wire_c}
Cb5e b5e vss {wire_c}
Cfxe fxe vss {wire_c}

* differential to single ended, one amplifier per phase
* Both halves share the same rise and fall asymmetry, so it cancels once the outputs are cross-coupled.
* The offset of an amplifier moves both edges of its phase on the slow op and on, so the pairs
* are sized for matching: at 8 and 4 fins one seed moved the duty by 2.3 % at ff.
Nap1 sa op ca vss nmos_lvt l=20n nfin=32         $ 3.4 uA per fin, keeps ca near 0.2 V; sa is high with ckp
Nap2 da on ca vss nmos_lvt l=20n nfin=32         $ as Nap1
Nam1 sa da vdd vdd pmos_lvt l=20n nfin=16        $ half the pair, so sa swings close to vdd
Nam2 da da vdd vdd pmos_lvt l=20n nfin=16        $ as Nam1
Natl ca vbt tae vss nmos_lvt l=20n nfin=64       $ eight times the reference, 220 uA
Rtae tae vss {447*res_scale}                     $ an eighth of Rtre
Ctae tae vss {wire_c}
Nbp1 sb on cb vss nmos_lvt l=20n nfin=32         $ mirror image of Nap1
Nbp2 db op cb vss nmos_lvt l=20n nfin=32         $ as Nap1
Nbm1 sb db vdd vdd pmos_lvt l=20n nfin=16        $ as Nam1
Nbm2 db db vdd vdd pmos_lvt l=20n nfin=16        $ as Nam1
Nbtl cb vbt tbe vss nmos_lvt l=20n nfin=64       $ as Natl
Rtbe tbe vss {447*res_scale}                     $ as Rtae
Ctbe tbe vss {wire_c}
Csa sa vss {wire_c}
Cda da vss {wire_c}
Cca ca vss {wire_c}
Csb sb vss {wire_c}
Cdb db vss {wire_c}
Ccb cb vss {wire_c}

* first inverters
Nxan xa sa vss vss nmos_lvt l=20n nfin=2         $ ratio set for 50 % at clk8 at tt
Nxap xa sa vdd vdd pmos_lvt l=20n nfin=3          $ as Nxan
Nxbn xb sb vss vss nmos_lvt l=20n nfin=2          $ as Nxan
Nxbp xb sb vdd vdd pmos_lvt l=20n nfin=3          $ as Nxan
Cxa xa vss {wire_c}
Cxb xb vss {wire_c}

* cross-coupled keepers
Nkan xb xa vss vss nmos_lvt l=20n nfin=1          $ weak, half the first inverters
Nkap xb xa vdd vdd pmos_lvt l=20n nfin=1          $ as Nkan
Nkbn xa xb vss vss nmos_lvt l=20n nfin=1          $ as Nkan
Nkbp xa xb vdd vdd pmos_lvt l=20n nfin=1          $ as Nkan

* output drivers
Noan clk8 xa vss vss nmos_lvt l=20n nfin=3       $ drives the clk_buffer trunk inverter
Noap clk8 xa vdd vdd pmos_lvt l=20n nfin=3        $ as Noan
Nobn clk8b xb vss vss nmos_lvt l=20n nfin=3       $ as Noan
Nobp clk8b xb vdd vdd pmos_lvt l=20n nfin=3       $ as Noan

.ends clk_rx
