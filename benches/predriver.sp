Predriver bench: mux2_cml, predriver and fai into the driver, with tap DACs and replica bias
.param wire_c=0.15f
.param t0=150n kick_v=0.7 kick_c=2f edge=15p

* Everything starts from the supply ramp. The measurements begin at t0, well after the bias
* has settled at every corner (about 30 ns at ss).
vsup vdd 0 dc {vdd} pwl(0 0 100p {vdd})
xbias vdd vbn_mux vbn_pd vbn_fai vbn_dac vdd 0 bias
Cvbn_mux vbn_mux 0 {wire_c}
Cvbn_pd vbn_pd 0 {wire_c}
Cvbn_fai vbn_fai 0 {wire_c}
Cvbn_dac vbn_dac 0 {wire_c}

* A breakpoint every 2.5 ps from t0 keeps the step near 1 ps where the figures are taken, while the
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

* the case subcircuit, shared with the bare bench
.include $ROOT/circuits/bench/pdcase.sp

* Main, post and pre at their lowest and highest codes. The taps not under test have
* their gates and tails at vss.
xmain_lo de_s deb_s high_s kp kn vbn_mux vbn_pd vbn_dac vdd main_lo_gp main_lo_gn
+ main_lo_gp main_lo_gn 0 0 0 0 main_lo_tail 0 0 main_lo_tail 0 0 0 0 0 0 pdcase size=5
xmain_hi de_s deb_s high_s kp kn vbn_mux vbn_pd vbn_dac vdd main_hi_gp main_hi_gn
+ main_hi_gp main_hi_gn 0 0 0 0 main_hi_tail 0 0 main_hi_tail vdd vdd vdd vdd vdd vdd pdcase size=5
xpost_lo de_s deb_s high_s kp kn vbn_mux vbn_pd vbn_dac vdd post_lo_gp post_lo_gn
+ 0 0 0 0 post_lo_gp post_lo_gn 0 0 post_lo_tail post_lo_tail 0 0 0 0 0 0 pdcase size=3
xpost_hi de_s deb_s high_s kp kn vbn_mux vbn_pd vbn_dac vdd post_hi_gp post_hi_gn
+ 0 0 0 0 post_hi_gp post_hi_gn 0 0 post_hi_tail post_hi_tail vdd vdd vdd vdd vdd 0 pdcase size=3
xpre_lo de_s deb_s high_s kp kn vbn_mux vbn_pd vbn_dac vdd pre_lo_gp pre_lo_gn
+ 0 0 pre_lo_gp pre_lo_gn 0 0 0 pre_lo_tail 0 pre_lo_tail 0 0 0 0 0 0 pdcase size=2
xpre_hi de_s deb_s high_s kp kn vbn_mux vbn_pd vbn_dac vdd pre_hi_gp pre_hi_gn
+ 0 0 pre_hi_gp pre_hi_gn 0 0 0 pre_hi_tail 0 pre_hi_tail vdd vdd vdd vdd 0 0 pdcase size=2

* Pre at code 0 again without its fai, for the fai's gain on edges. Its gate load is the
* lightest, and its gain was the smallest of the six at tt. As in the bare bench, the kick
* capacitors go to ground.
xpre_lo_bare de_s deb_s high_s 0 0 vbn_mux vbn_pd vbn_dac vdd pre_lo_bare_gp pre_lo_bare_gn
+ 0 0 pre_lo_bare_gp pre_lo_bare_gn 0 0 0 pre_lo_bare_tail 0 pre_lo_bare_tail 0 0 0 0 0 0 pdcase size=2

* their fais, as the tap slice places them
xmain_lo_fai main_lo_gp main_lo_gn vbn_fai vdd 0 fai size=5
xmain_hi_fai main_hi_gp main_hi_gn vbn_fai vdd 0 fai size=5
xpost_lo_fai post_lo_gp post_lo_gn vbn_fai vdd 0 fai size=3
xpost_hi_fai post_hi_gp post_hi_gn vbn_fai vdd 0 fai size=3
xpre_lo_fai pre_lo_gp pre_lo_gn vbn_fai vdd 0 fai size=2
xpre_hi_fai pre_hi_gp pre_hi_gn vbn_fai vdd 0 fai size=2

.control
set wr_singlescale
set wr_vecnames
option rshunt=1e12
save none
save vdd v(vbn_mux) v(vbn_pd) v(vbn_fai) v(vbn_dac)
foreach k main_lo main_hi post_lo post_hi pre_lo pre_hi pre_lo_bare
  save v({$k}_gp) v({$k}_gn) v(x{$k}.inp) v(x{$k}.inn) v({$k}_tail) v(x{$k}.txp) v(x{$k}.txn)
  save @n.x{$k}.xpd.ntail[ids] @n.x{$k}.xmux.ntail[ids]
  save @n.x{$k}.xdrv.nmainp[ids] @n.x{$k}.xdrv.nmainn[ids] @n.x{$k}.xdrv.npostp[ids]
  save @n.x{$k}.xdrv.npostn[ids] @n.x{$k}.xdrv.nprep[ids] @n.x{$k}.xdrv.npren[ids]
end
foreach c main_lo main_hi post_lo post_hi pre_lo pre_hi
  save @n.x{$c}_fai.n2p[ids] @n.x{$c}_fai.n2n[ids] @n.x{$c}_fai.n2ta[ids] @n.x{$c}_fai.n2tb[ids]
  save @n.x{$c}_fai.n1ta[ids] @n.x{$c}_fai.n1tb[ids] @n.x{$c}_fai.nr[ids]
end

* t0 + 12 ns
tran 1p 162n 0 50p uic

* One file a case, with the names that the post script expects. The post script picks
* the pair of the tap under test, and takes the pads' undershoot from main at code 63.
foreach k main_lo main_hi post_lo post_hi pre_lo pre_hi pre_lo_bare
  let gp = v({$k}_gp)
  let gn = v({$k}_gn)
  let inp = v(x{$k}.inp)
  let inn = v(x{$k}.inn)
  let tail_v = v({$k}_tail)
  let predriver_tail = @n.x{$k}.xpd.ntail[ids]
  let mux_tail = @n.x{$k}.xmux.ntail[ids]
  let main_on = @n.x{$k}.xdrv.nmainp[ids]
  let main_off = @n.x{$k}.xdrv.nmainn[ids]
  let post_on = @n.x{$k}.xdrv.npostp[ids]
  let post_off = @n.x{$k}.xdrv.npostn[ids]
  let pre_on = @n.x{$k}.xdrv.nprep[ids]
  let pre_off = @n.x{$k}.xdrv.npren[ids]
  let txp = v(x{$k}.txp)
  let txn = v(x{$k}.txn)
  wrdata tran_x{$k}.dat gp gn inp inn tail_v predriver_tail mux_tail main_on main_off post_on post_off pre_on pre_off txp txn
end
foreach c main_lo main_hi post_lo post_hi pre_lo pre_hi
  let fai_p = @n.x{$c}_fai.n2p[ids]
  let fai_n = @n.x{$c}_fai.n2n[ids]
  let fai_tail = @n.x{$c}_fai.n2ta[ids] + @n.x{$c}_fai.n2tb[ids]
  let fai_supply = fai_tail + @n.x{$c}_fai.n1ta[ids] + @n.x{$c}_fai.n1tb[ids] + @n.x{$c}_fai.nr[ids]
  wrdata fai_x{$c}.dat fai_p fai_n fai_tail fai_supply
end

save all
ac dec 20 100meg 1t
foreach k main_lo main_hi post_lo post_hi pre_lo pre_hi pre_lo_bare
  let h = (v({$k}_gp)-v({$k}_gn))/(v(x{$k}.inp)-v(x{$k}.inn))
  let hr = real(h)
  let hi = imag(h)
  wrdata ac_x{$k}.dat hr hi
end
.endc
.end
