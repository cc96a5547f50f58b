PA driver startup bench: power-up with EN following VDD on 1 us and 1 ms ramps, and an enable restart
.include circuits/pa_driver.sp
.include benches/board.inc

* supplies: 1 us ramp, power-down, 1 ms ramp
vsup_vdd vdd_src 0 pwl(0 0 1u {vdd} 120u {vdd} 121u 0 300u 0 1300u {vdd})
vsup_vddpa vddpa_src 0 pwl(0 0 1u {vdd} 120u {vdd} 121u 0 300u 0 1300u {vdd})

* EN follows VDD, with a restart after 40 us low
ven en_src 0 pwl(0 0 1u {vdd} 40u {vdd} 40.01u 0 80u 0 80.01u {vdd} 120u {vdd} 121u 0 300u 0 1300u {vdd})
vtie tie_src 0 0

* RF ports terminated
rsrc rfin_pad 0 50
rload rfout_pad 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vdd_src) v(en_src) i(vsup_vdd) i(vsup_vddpa) v(xdut.vcg1) v(xdut.vcg2) v(xdut.xbias.rs)
tran 10n 1340u 0 20n uic
wrdata startup.txt v(vdd_src) v(en_src) i(vsup_vdd) i(vsup_vddpa) v(xdut.vcg1) v(xdut.vcg2) v(xdut.xbias.rs)
.endc
.end
