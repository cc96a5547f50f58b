PA driver quiescent bench: undriven supply current at the corner's supply and at 90.5% of it
.include circuits/pa_driver.sp
.include benches/board.inc
.include benches/nodeset.inc

* supplies and controls
* The supplies and EN step down to 90.5% after 300 ns and settle for 950 ns. A
* fresh operating point at the lower supply once landed on a non-physical
* solution (drains near 46 V) with the extracted power cell in one sample.
vsup_vdd vdd_src 0 pwl(0 {vdd} 300n {vdd} 350n {0.905*vdd} 1300n {0.905*vdd})
vsup_vddpa vddpa_src 0 pwl(0 {vdd} 300n {vdd} 350n {0.905*vdd} 1300n {0.905*vdd})
ven en_src 0 pwl(0 {vdd} 300n {vdd} 350n {0.905*vdd} 1300n {0.905*vdd})
vtie tie_src 0 0

* RF ports terminated
rsrc rfin_pad 0 50
rload rfout_pad 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs) v(vdd_src)
tran 1n 1300n 0 1n
wrdata quiescent.txt i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs) v(vdd_src)
.endc
.end
