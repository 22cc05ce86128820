Predriver bench: mux2_cml, predriver and fai into the driver, with tap DACs and replica bias
.param wire_c=0.15f
.param t0=150n kick_v=0.7 kick_c=2f edge=15p

* Everything starts from the supply ramp. The measurements begin at t0, well after the bias
* has settled at every corner (about 30 ns at ss).
vsup vdd 0 dc {vdd} pwl(0 0 100p {vdd})
xbias vdd vbn vbn_dac vdd 0 bias
Cvbn vbn 0 {wire_c}
Cvbn_dac vbn_dac 0 {wire_c}

* A breakpoint every 2.5 ps from t0 keeps the step near 1 ps where we measure, while the
* start-up runs at coarse steps. The source only drives its own resistor.
vgrid grid 0 pwl(0 0 2.5p 0) td={t0} r=0
Rgrid grid 0 1k

* even data and clock, rail to rail through 50 ohm, clock held on the even input
vde de_s 0 dc {vdd} ac 0.5 pwl(0 0 100p {vdd} {t0+10n} {vdd} {t0+10n+edge} 0 {t0+11n} 0 {t0+11n+edge} {vdd})
vdeb deb_s 0 dc {vdd} ac -0.5 pwl(0 0 {t0+10n} 0 {t0+10n+edge} {vdd} {t0+11n} {vdd} {t0+11n+edge} 0)
vhigh high_s 0 dc {vdd} pwl(0 0 100p {vdd})

* kicks into the predriver outputs: difference at t0+2 ns (+) and t0+4 ns (-),
* common mode at t0+6 ns (+) and t0+8 ns (-)
vkp kp 0 dc 0 pwl(0 0 {t0+2n} 0 {t0+2.01n} {kick_v} {t0+4n} {kick_v} {t0+4.01n} 0 {t0+6n} 0 {t0+6.01n} {kick_v} {t0+8n} {kick_v} {t0+8.01n} 0)
vkn kn 0 dc 0 pwl(0 0 {t0+2n} 0 {t0+2.01n} {-kick_v} {t0+4n} {-kick_v} {t0+4.01n} 0 {t0+6n} 0 {t0+6.01n} {kick_v} {t0+8n} {kick_v} {t0+8.01n} 0)

* one tap slice with its DAC and a whole driver
.subckt pdcase de_s deb_s high_s kp kn vbn vbn_dac vdd gp gn
+ gmain_p gmain_n gpre_p gpre_n gpost_p gpost_n tail_main tail_pre tail_post tail
+ c0 c1 c2 c3 c4 c5 size=5

* CMOS sources
Rde de_s de 50
Rdeb deb_s deb 50
Rck high_s ck 50
Rckb ckb 0 50
Rdo do 0 50
Rdob high_s dob 50

* slice
xmux de deb do dob ck ckb inp inn vbn vdd 0 mux2_cml
xpd inp inn gp gn vbn vdd 0 predriver size={size}
xfai gp gn vbn vdd 0 fai size={size}
Cinp inp 0 {wire_slice}
Cinn inn 0 {wire_slice}
Cgp gp 0 {wire_slice}
Cgn gn 0 {wire_slice}
Ckp kp gp {kick_c}
Ckn kn gn {kick_c}

* DAC and driver
xdac c0 c1 c2 c3 c4 c5 tail vbn_dac vdd 0 tap_dac
Ctail tail 0 {wire_c}
xdrv gmain_p gmain_n gpre_p gpre_n gpost_p gpost_n tail_main tail_pre tail_post txp txn vdd 0 driver

* pad and far end
Cpadp txp 0 150f
Cpadn txn 0 150f
Rfarp txp vdd 50
Rfarn txn vdd 50
Cfarp txp vdd 150f
Cfarn txn vdd 150f
.ends pdcase

* Main, post and pre at their lowest and highest codes. The taps not under test have
* their gates and tails at vss.
xmain_lo de_s deb_s high_s kp kn vbn vbn_dac vdd main_lo_gp main_lo_gn
+ main_lo_gp main_lo_gn 0 0 0 0 main_lo_tail 0 0 main_lo_tail 0 0 0 0 0 0 pdcase size=5
xmain_hi de_s deb_s high_s kp kn vbn vbn_dac vdd main_hi_gp main_hi_gn
+ main_hi_gp main_hi_gn 0 0 0 0 main_hi_tail 0 0 main_hi_tail vdd vdd vdd vdd vdd vdd pdcase size=5
xpost_lo de_s deb_s high_s kp kn vbn vbn_dac vdd post_lo_gp post_lo_gn
+ 0 0 0 0 post_lo_gp post_lo_gn 0 0 post_lo_tail post_lo_tail 0 0 0 0 0 0 pdcase size=3
xpost_hi de_s deb_s high_s kp kn vbn vbn_dac vdd post_hi_gp post_hi_gn
+ 0 0 0 0 post_hi_gp post_hi_gn 0 0 post_hi_tail post_hi_tail vdd vdd vdd vdd vdd 0 pdcase size=3
xpre_lo de_s deb_s high_s kp kn vbn vbn_dac vdd pre_lo_gp pre_lo_gn
+ 0 0 pre_lo_gp pre_lo_gn 0 0 0 pre_lo_tail 0 pre_lo_tail 0 0 0 0 0 0 pdcase size=2
xpre_hi de_s deb_s high_s kp kn vbn vbn_dac vdd pre_hi_gp pre_hi_gn
+ 0 0 pre_hi_gp pre_hi_gn 0 0 0 pre_hi_tail 0 pre_hi_tail vdd vdd vdd vdd 0 0 pdcase size=2

.control
set wr_singlescale
set wr_vecnames
option rshunt=1e12
save none
save vdd v(vbn) v(vbn_dac)
foreach c main_lo main_hi post_lo post_hi pre_lo pre_hi
  save v({$c}_gp) v({$c}_gn) v(x{$c}.inp) v(x{$c}.inn) v({$c}_tail)
  save @n.x{$c}.xfai.n2p[ids] @n.x{$c}.xfai.n2n[ids] @n.x{$c}.xfai.n2ta[ids] @n.x{$c}.xfai.n2tb[ids]
  save @n.x{$c}.xdrv.nmainp[ids] @n.x{$c}.xdrv.nmainn[ids] @n.x{$c}.xdrv.npostp[ids]
  save @n.x{$c}.xdrv.npostn[ids] @n.x{$c}.xdrv.nprep[ids] @n.x{$c}.xdrv.npren[ids]
end

* t0 + 12 ns
tran 1p 162n 0 50p uic

* One file a case, with the names that the post script expects. The post script picks
* the pair of the tap under test.
foreach c main_lo main_hi post_lo post_hi pre_lo pre_hi
  let gp = v({$c}_gp)
  let gn = v({$c}_gn)
  let inp = v(x{$c}.inp)
  let inn = v(x{$c}.inn)
  let fai_p = @n.x{$c}.xfai.n2p[ids]
  let fai_n = @n.x{$c}.xfai.n2n[ids]
  let fai_tail = @n.x{$c}.xfai.n2ta[ids] + @n.x{$c}.xfai.n2tb[ids]
  let tail_v = v({$c}_tail)
  let main_on = @n.x{$c}.xdrv.nmainp[ids]
  let main_off = @n.x{$c}.xdrv.nmainn[ids]
  let post_on = @n.x{$c}.xdrv.npostp[ids]
  let post_off = @n.x{$c}.xdrv.npostn[ids]
  let pre_on = @n.x{$c}.xdrv.nprep[ids]
  let pre_off = @n.x{$c}.xdrv.npren[ids]
  wrdata tran_x{$c}.dat gp gn inp inn fai_p fai_n fai_tail tail_v main_on main_off post_on post_off pre_on pre_off
end

save all
ac dec 20 100meg 1t
foreach c main_lo main_hi post_lo post_hi pre_lo pre_hi
  let h = (v({$c}_gp)-v({$c}_gn))/(v(x{$c}.inp)-v(x{$c}.inn))
  let hr = real(h)
  let hi = imag(h)
  wrdata ac_x{$c}.dat hr hi
end
.endc
.end
