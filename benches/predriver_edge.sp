Predriver edge against ac: step amplitude and fixed gate loads, main at code 63, outside CI
.param wire_c=0.15f
.param t0=150n kick_c=2f edge=15p

* mux levels for the stepped cases, the replica's 0.54 vdd of swing a side below a high at vdd
.param mux_high={vdd} mux_swing={0.54*vdd} mux_mid={vdd-0.27*vdd}
.param r_mux={1.3k/5*res_scale}

vsup vdd 0 dc {vdd} pwl(0 0 100p {vdd})
xbias vdd vbn_mux vbn_pd vbn_fai vbn_dac vdd 0 bias
Cvbn_mux vbn_mux 0 {wire_c}
Cvbn_pd vbn_pd 0 {wire_c}
Cvbn_fai vbn_fai 0 {wire_c}
Cvbn_dac vbn_dac 0 {wire_c}

vgrid grid 0 pwl(0 0 2.5p 0) td={t0} r=0
Rgrid grid 0 1k

* mux data and clock, as in the predriver bench
vde de_s 0 dc {vdd} ac 0.5 pwl(0 0 100p {vdd} {t0+10n} {vdd} {t0+10n+edge} 0 {t0+11n} 0 {t0+11n+edge} {vdd})
vdeb deb_s 0 dc {vdd} ac -0.5 pwl(0 0 {t0+10n} 0 {t0+10n+edge} {vdd} {t0+11n} {vdd} {t0+11n+edge} 0)
vhigh high_s 0 dc {vdd} pwl(0 0 100p {vdd})

* The mux is a switched current into its load resistor, so a step source behind that resistor
* stands for it at any amplitude. The step is centred on the mux's mid level, which holds the
* predriver's tail node where the mux puts it.
.subckt stepsrc sp sn a=1
vsp sp 0 dc {mux_mid} ac 0.5 pwl(0 {mux_mid} 100p {mux_mid+a*mux_swing/2} {t0+10n} {mux_mid+a*mux_swing/2}
+ {t0+10n+edge} {mux_mid-a*mux_swing/2} {t0+11n} {mux_mid-a*mux_swing/2} {t0+11n+edge} {mux_mid+a*mux_swing/2})
vsn sn 0 dc {mux_mid} ac -0.5 pwl(0 {mux_mid} 100p {mux_mid-a*mux_swing/2} {t0+10n} {mux_mid-a*mux_swing/2}
+ {t0+10n+edge} {mux_mid+a*mux_swing/2} {t0+11n} {mux_mid+a*mux_swing/2} {t0+11n+edge} {mux_mid-a*mux_swing/2})
.ends stepsrc

xs05 s05p s05n stepsrc a=0.05
xs25 s25p s25n stepsrc a=0.25
xs50 s50p s50n stepsrc a=0.5
xs75 s75p s75n stepsrc a=0.75
xs100 s100p s100n stepsrc a=1

* the main mux with its CMOS sources, as in pdcase
.subckt muxsrc de_s deb_s high_s inp inn vbn_mux vdd
Rde de_s de 50
Rdeb deb_s deb 50
Rck high_s ck 50
Rckb ckb 0 50
Rdo do 0 50
Rdob high_s dob 50
xmux de deb do dob ck ckb inp inn vbn_mux vdd 0 mux2_cml size=5
Cinp inp 0 {wire_slice}
Cinn inn 0 {wire_slice}
.ends muxsrc

* main driver at code 63 with its DAC, pad and far end, as in pdcase
.subckt mainload gp gn vbn_dac vdd
Cgp gp 0 {wire_slice}
Cgn gn 0 {wire_slice}
Ckp gp 0 {kick_c}
Ckn gn 0 {kick_c}
xdac vdd vdd vdd vdd vdd vdd tail vbn_dac vdd 0 tap_dac
Ctail tail 0 {wire_c}
xdrv gp gn 0 0 0 0 tail 0 0 txp txn vdd 0 driver
Cpadp txp 0 150f
Cpadn txn 0 150f
Rfarp txp vdd 50
Rfarn txn vdd 50
Cfarp txp vdd 150f
Cfarn txn vdd 150f
.ends mainload

* a fixed capacitor a side in place of the driver gates
.subckt fixedload gp gn c=34f
Cgp gp 0 {wire_slice}
Cgn gn 0 {wire_slice}
Ckp gp 0 {kick_c}
Ckn gn 0 {kick_c}
Cfp gp 0 {c}
Cfn gn 0 {c}
.ends fixedload

* mux driven, driver or fixed load, with and without the fai
xm_drv_bare de_s deb_s high_s m_drv_bare_inp m_drv_bare_inn vbn_mux vdd muxsrc
xm_drv_bare_pd m_drv_bare_inp m_drv_bare_inn m_drv_bare_gp m_drv_bare_gn vbn_pd vdd 0 predriver size=5
xm_drv_bare_load m_drv_bare_gp m_drv_bare_gn vbn_dac vdd mainload

xm_drv_fai de_s deb_s high_s m_drv_fai_inp m_drv_fai_inn vbn_mux vdd muxsrc
xm_drv_fai_pd m_drv_fai_inp m_drv_fai_inn m_drv_fai_gp m_drv_fai_gn vbn_pd vdd 0 predriver size=5
xm_drv_fai_load m_drv_fai_gp m_drv_fai_gn vbn_dac vdd mainload
xm_drv_fai_fai m_drv_fai_gp m_drv_fai_gn vbn_fai vdd 0 fai size=5

xm_c34_bare de_s deb_s high_s m_c34_bare_inp m_c34_bare_inn vbn_mux vdd muxsrc
xm_c34_bare_pd m_c34_bare_inp m_c34_bare_inn m_c34_bare_gp m_c34_bare_gn vbn_pd vdd 0 predriver size=5
xm_c34_bare_load m_c34_bare_gp m_c34_bare_gn fixedload c=34f

xm_c34_fai de_s deb_s high_s m_c34_fai_inp m_c34_fai_inn vbn_mux vdd muxsrc
xm_c34_fai_pd m_c34_fai_inp m_c34_fai_inn m_c34_fai_gp m_c34_fai_gn vbn_pd vdd 0 predriver size=5
xm_c34_fai_load m_c34_fai_gp m_c34_fai_gn fixedload c=34f
xm_c34_fai_fai m_c34_fai_gp m_c34_fai_gn vbn_fai vdd 0 fai size=5

xm_c50_bare de_s deb_s high_s m_c50_bare_inp m_c50_bare_inn vbn_mux vdd muxsrc
xm_c50_bare_pd m_c50_bare_inp m_c50_bare_inn m_c50_bare_gp m_c50_bare_gn vbn_pd vdd 0 predriver size=5
xm_c50_bare_load m_c50_bare_gp m_c50_bare_gn fixedload c=50f

xm_c50_fai de_s deb_s high_s m_c50_fai_inp m_c50_fai_inn vbn_mux vdd muxsrc
xm_c50_fai_pd m_c50_fai_inp m_c50_fai_inn m_c50_fai_gp m_c50_fai_gn vbn_pd vdd 0 predriver size=5
xm_c50_fai_load m_c50_fai_gp m_c50_fai_gn fixedload c=50f
xm_c50_fai_fai m_c50_fai_gp m_c50_fai_gn vbn_fai vdd 0 fai size=5

* stepped, bare, driver load and 34 fF load at each amplitude
Rs05_drv_p s05p s05_drv_inp {r_mux}
Rs05_drv_n s05n s05_drv_inn {r_mux}
Cs05_drv_p s05_drv_inp 0 {wire_slice}
Cs05_drv_n s05_drv_inn 0 {wire_slice}
xs05_drv_pd s05_drv_inp s05_drv_inn s05_drv_gp s05_drv_gn vbn_pd vdd 0 predriver size=5
xs05_drv_load s05_drv_gp s05_drv_gn vbn_dac vdd mainload
Rs05_c34_p s05p s05_c34_inp {r_mux}
Rs05_c34_n s05n s05_c34_inn {r_mux}
Cs05_c34_p s05_c34_inp 0 {wire_slice}
Cs05_c34_n s05_c34_inn 0 {wire_slice}
xs05_c34_pd s05_c34_inp s05_c34_inn s05_c34_gp s05_c34_gn vbn_pd vdd 0 predriver size=5
xs05_c34_load s05_c34_gp s05_c34_gn fixedload c=34f

Rs25_drv_p s25p s25_drv_inp {r_mux}
Rs25_drv_n s25n s25_drv_inn {r_mux}
Cs25_drv_p s25_drv_inp 0 {wire_slice}
Cs25_drv_n s25_drv_inn 0 {wire_slice}
xs25_drv_pd s25_drv_inp s25_drv_inn s25_drv_gp s25_drv_gn vbn_pd vdd 0 predriver size=5
xs25_drv_load s25_drv_gp s25_drv_gn vbn_dac vdd mainload
Rs25_c34_p s25p s25_c34_inp {r_mux}
Rs25_c34_n s25n s25_c34_inn {r_mux}
Cs25_c34_p s25_c34_inp 0 {wire_slice}
Cs25_c34_n s25_c34_inn 0 {wire_slice}
xs25_c34_pd s25_c34_inp s25_c34_inn s25_c34_gp s25_c34_gn vbn_pd vdd 0 predriver size=5
xs25_c34_load s25_c34_gp s25_c34_gn fixedload c=34f

Rs50_drv_p s50p s50_drv_inp {r_mux}
Rs50_drv_n s50n s50_drv_inn {r_mux}
Cs50_drv_p s50_drv_inp 0 {wire_slice}
Cs50_drv_n s50_drv_inn 0 {wire_slice}
xs50_drv_pd s50_drv_inp s50_drv_inn s50_drv_gp s50_drv_gn vbn_pd vdd 0 predriver size=5
xs50_drv_load s50_drv_gp s50_drv_gn vbn_dac vdd mainload
Rs50_c34_p s50p s50_c34_inp {r_mux}
Rs50_c34_n s50n s50_c34_inn {r_mux}
Cs50_c34_p s50_c34_inp 0 {wire_slice}
Cs50_c34_n s50_c34_inn 0 {wire_slice}
xs50_c34_pd s50_c34_inp s50_c34_inn s50_c34_gp s50_c34_gn vbn_pd vdd 0 predriver size=5
xs50_c34_load s50_c34_gp s50_c34_gn fixedload c=34f

Rs75_drv_p s75p s75_drv_inp {r_mux}
Rs75_drv_n s75n s75_drv_inn {r_mux}
Cs75_drv_p s75_drv_inp 0 {wire_slice}
Cs75_drv_n s75_drv_inn 0 {wire_slice}
xs75_drv_pd s75_drv_inp s75_drv_inn s75_drv_gp s75_drv_gn vbn_pd vdd 0 predriver size=5
xs75_drv_load s75_drv_gp s75_drv_gn vbn_dac vdd mainload
Rs75_c34_p s75p s75_c34_inp {r_mux}
Rs75_c34_n s75n s75_c34_inn {r_mux}
Cs75_c34_p s75_c34_inp 0 {wire_slice}
Cs75_c34_n s75_c34_inn 0 {wire_slice}
xs75_c34_pd s75_c34_inp s75_c34_inn s75_c34_gp s75_c34_gn vbn_pd vdd 0 predriver size=5
xs75_c34_load s75_c34_gp s75_c34_gn fixedload c=34f

Rs100_drv_p s100p s100_drv_inp {r_mux}
Rs100_drv_n s100n s100_drv_inn {r_mux}
Cs100_drv_p s100_drv_inp 0 {wire_slice}
Cs100_drv_n s100_drv_inn 0 {wire_slice}
xs100_drv_pd s100_drv_inp s100_drv_inn s100_drv_gp s100_drv_gn vbn_pd vdd 0 predriver size=5
xs100_drv_load s100_drv_gp s100_drv_gn vbn_dac vdd mainload
Rs100_c34_p s100p s100_c34_inp {r_mux}
Rs100_c34_n s100n s100_c34_inn {r_mux}
Cs100_c34_p s100_c34_inp 0 {wire_slice}
Cs100_c34_n s100_c34_inn 0 {wire_slice}
xs100_c34_pd s100_c34_inp s100_c34_inn s100_c34_gp s100_c34_gn vbn_pd vdd 0 predriver size=5
xs100_c34_load s100_c34_gp s100_c34_gn fixedload c=34f

.control
set wr_singlescale
set wr_vecnames
option rshunt=1e12
save none
save vdd
foreach k m_drv_bare m_drv_fai m_c34_bare m_c34_fai m_c50_bare m_c50_fai s05_drv s05_c34 s25_drv s25_c34 s50_drv s50_c34 s75_drv s75_c34 s100_drv s100_c34
  save v({$k}_gp) v({$k}_gn) v({$k}_inp) v({$k}_inn)
end

tran 1p 162n 0 50p uic

foreach k m_drv_bare m_drv_fai m_c34_bare m_c34_fai m_c50_bare m_c50_fai s05_drv s05_c34 s25_drv s25_c34 s50_drv s50_c34 s75_drv s75_c34 s100_drv s100_c34
  let gp = v({$k}_gp)
  let gn = v({$k}_gn)
  let inp = v({$k}_inp)
  let inn = v({$k}_inn)
  wrdata tran_{$k}.dat gp gn inp inn
end

save all
ac dec 20 100meg 1t
foreach k m_drv_bare m_drv_fai m_c34_bare m_c34_fai m_c50_bare m_c50_fai s05_drv s05_c34 s25_drv s25_c34 s50_drv s50_c34 s75_drv s75_c34 s100_drv s100_c34
  let h = (v({$k}_gp)-v({$k}_gn))/(v({$k}_inp)-v({$k}_inn))
  let hr = real(h)
  let hi = imag(h)
  wrdata ac_{$k}.dat hr hi
end
.endc
.end
