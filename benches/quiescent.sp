PA driver quiescent bench: undriven supply current at the corner's supply and at 90.5% of it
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
save i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs) v(vdd_src)
tran 1n 300n 0 1n
wrdata quiescent.txt i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs)

* the same at 90.5% of the supply
let low = 0.905 * v(vdd_src)[0]
alter vsup_vdd = low
alter vsup_vddpa = low
alter ven = low
tran 1n 300n 0 1n
wrdata quiescent_low.txt i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs)
.endc
.end
