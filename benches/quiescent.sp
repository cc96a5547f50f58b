PA driver quiescent bench: undriven supply current at the corner's supply
.include circuits/pa_driver.sp
.include benches/board.inc
.include benches/nodeset.inc

* supplies and controls
vsup_vdd vdd_src 0 {vdd}
vsup_vddpa vddpa_src 0 {vdd}
ven en_src 0 {vdd}
vtie tie_src 0 0

* RF ports terminated
rsrc rfin_pad 0 50
rload rfout_pad 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs)
tran 1n 300n 0 1n
wrdata quiescent.txt i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs)
.endc
.end
