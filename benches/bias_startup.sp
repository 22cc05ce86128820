Bias start-up from a supply ramp, and the disabled state

.param wire_c=0.15f
.param ramp=1n start=vdd

* 0 to vdd in 1 ns, with bias_en riding on the supply
Vsupply vdd 0 pwl(0 {start} {ramp} {vdd})
Rbias_en vdd bias_en 1k
Vterm vterm 0 pwl(0 {start} {ramp} {vdd})

* enabled bias, loaded by stand-ins for the lane's tails and by the driver's DACs
Xbias bias_en vbn_mux vbn_pd vbn_fai vbn_dac vdd 0 bias
Nmux_tails mux_d vbn_mux 0 0 nmos_lvt l=20n nfin=160
Rmux_tails vdd mux_d 120
Npd_tails pd_d vbn_pd 0 0 nmos_lvt l=20n nfin=130
Rpd_tails vdd pd_d 150
Nfai_tails fai_d vbn_fai 0 0 nmos_lvt l=20n nfin=40
Rfai_tails vdd fai_d 1k

Xdacm vdd vdd vdd vdd vdd vdd dac_main vbn_dac vdd 0 tap_dac
Xdacq 0 0 0 0 0 0 tail_post vbn_dac vdd 0 tap_dac
Xdacr 0 0 0 0 0 0 tail_pre vbn_dac vdd 0 tap_dac
Vimain tail_main dac_main 0
Rgmp vdd gmain_p 250
Rgmn gmn_src gmain_n 250
Vgmn gmn_src 0 pwl(0 {0.5*start} {ramp} {0.5*vdd})
Xdrv gmain_p gmain_n gmain_p gmain_n gmain_p gmain_n tail_main tail_pre tail_post txp txn vdd 0 driver
Rfarp txp vterm 50
Rfarn txn vterm 50

* disabled bias
Xoff 0 vbn_mux_off vbn_pd_off vbn_fai_off vbn_dac_off vdd 0 bias
Nmux_off mux_off_d vbn_mux_off 0 0 nmos_lvt l=20n nfin=2
Vimux_off vdd mux_off_d 0
Npd_off pd_off_d vbn_pd_off 0 0 nmos_lvt l=20n nfin=2
Vipd_off vdd pd_off_d 0
Nfai_off fai_off_d vbn_fai_off 0 0 nmos_lvt l=20n nfin=2
Vifai_off vdd fai_off_d 0
Ncell_off cell_off_d vbn_dac_off 0 0 nmos_lvt l=20n nfin=256 $ one DAC unit cell
Vicell vdd cell_off_d 0

.control

* settled values from the operating point at full supply
op
let vbn_mux_final = v(vbn_mux)
let vbn_pd_final = v(vbn_pd)
let vbn_fai_final = v(vbn_fai)
let vbn_dac_final = v(vbn_dac)
let tail_final_ma = i(vimain)*1000
let off_tail_na = max(max(i(vimux_off), i(vipd_off)), i(vifai_off))*1e9
let off_cell_na = i(vicell)*1e9
print vbn_mux_final vbn_pd_final vbn_fai_final vbn_dac_final tail_final_ma
print off_tail_na off_cell_na

alterparam start=0
reset
tran 5p 150n 0 5p
let mux_err = abs(v(vbn_mux)/op1.vbn_mux_final - 1)
let pd_err = abs(v(vbn_pd)/op1.vbn_pd_final - 1)
let fai_err = abs(v(vbn_fai)/op1.vbn_fai_final - 1)
let dac_err = abs(v(vbn_dac)/op1.vbn_dac_final - 1)
let tail_err = abs(i(vimain)*1000/op1.tail_final_ma - 1)
meas tran vbn_mux_settle_s when mux_err=0.02 cross=last
meas tran vbn_pd_settle_s when pd_err=0.02 cross=last
meas tran vbn_fai_settle_s when fai_err=0.02 cross=last
meas tran vbn_dac_settle_s when dac_err=0.02 cross=last
meas tran tail_settle_s when tail_err=0.02 cross=last
let vbn_mux_settle_ns = vbn_mux_settle_s*1e9
let vbn_pd_settle_ns = vbn_pd_settle_s*1e9
let vbn_fai_settle_ns = vbn_fai_settle_s*1e9
let vbn_dac_settle_ns = vbn_dac_settle_s*1e9
let tail_settle_ns = tail_settle_s*1e9
let tail_end_ma = i(vimain)[length(i(vimain))-1]*1000
print vbn_mux_settle_ns vbn_pd_settle_ns vbn_fai_settle_ns vbn_dac_settle_ns
print tail_settle_ns tail_end_ma
.endc
.end
