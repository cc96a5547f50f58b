bias_ref start-up from zero, power-up with EN following VDD and enable restart
.include circuits/bias_ref.sp
.options method=gear reltol=1e-4

* fast start: 1 us ramp, then EN low from 30 to 50 us
vdda vdda 0 pwl(0 0 1u {vdd})
vena enas 0 pwl(0 0 1u {vdd} 30u {vdd} 30.01u 0 50u 0 50.01u {vdd})
rena enas ena 1k
xa vdda 0 ena pda csa cpa kpa bias_ref
xkpa kpa kpa 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xcpa cpa cpa 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
vpda pda pdla 0
xpda pdla pdla 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
vcsa csa csla 0
xcsa csla csla 0 0 sg13_hv_nmos w=10u l=0.45u ng=1

* slow start: 1 ms ramp
vddb vddb 0 pwl(0 0 1m {vdd})
renb vddb enb 1k
xb vddb 0 enb pdb csb cpb kpb bias_ref
xkpb kpb kpb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xcpb cpb cpb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
vpdb pdb pdlb 0
xpdb pdlb pdlb 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
vcsb csb cslb 0
xcsb cslb cslb 0 0 sg13_hv_nmos w=10u l=0.45u ng=1

.control
save i(vdda) i(vpda) i(vcsa) v(xa.rs) i(vddb) i(vpdb) i(vcsb) v(xb.rs)
tran 2n 80u 0 5n

* power-up, settled at 25 us
meas tran pd1 find i(vpda) at=25u
meas tran cs1 find i(vcsa) at=25u
meas tran rs1 find v(xa.rs) at=25u
meas tran dd1 find i(vdda) at=25u
* IBPD follows VDD on purpose (its supply trim), so the reference and IBCS are timed
let errrs = abs(v(xa.rs)/rs1 - 1)
let errcs = abs(i(vcsa)/cs1 - 1)
meas tran trs1 when errrs=0.05 fall=last to=29u
meas tran tcs1 when errcs=0.05 fall=last to=29u

* disabled at 49 us
meas tran ddoff find i(vdda) at=49u
meas tran rsoff find v(xa.rs) at=49u

* restart, settled at 78 us
meas tran pd2 find i(vpda) at=78u
meas tran cs2 find i(vcsa) at=78u
meas tran rs2 find v(xa.rs) at=78u
let errrs2 = abs(v(xa.rs)/rs2 - 1)
let errcs2 = abs(i(vcsa)/cs2 - 1)
meas tran trs2 when errrs2=0.05 fall=last from=50u
meas tran tcs2 when errcs2=0.05 fall=last from=50u

* the reference current is v(rs) over the 2.643 kohm source resistor
let ibpd_up1us_ua = pd1*1e6
let ibcs_up1us_ua = cs1*1e6
let iref_up1us_ua = rs1/2.643e3*1e6
let idd_up1us_ua = -dd1*1e6
let ready_up1us_us = max(trs1, tcs1)*1e6
* settling is counted from VDD at 90%, and is zero if the outputs settle earlier
let settle_up1us_us = ready_up1us_us - 0.9
if settle_up1us_us < 0
  let settle_up1us_us = 0
end
let ioff_ua = -ddoff*1e6
let iref_off_ua = rsoff/2.643e3*1e6
let ibpd_restart_ua = pd2*1e6
let ibcs_restart_ua = cs2*1e6
let iref_restart_ua = rs2/2.643e3*1e6
let settle_restart_us = (max(trs2, tcs2) - 50u)*1e6
print ibpd_up1us_ua ibcs_up1us_ua iref_up1us_ua idd_up1us_ua ready_up1us_us settle_up1us_us
print ioff_ua iref_off_ua
print ibpd_restart_ua ibcs_restart_ua iref_restart_ua settle_restart_us

tran 0.5u 1.3m 0 1u
meas tran pd3 find i(vpdb) at=1.28m
meas tran cs3 find i(vcsb) at=1.28m
meas tran rs3 find v(xb.rs) at=1.28m
let errrs3 = abs(v(xb.rs)/rs3 - 1)
let errcs3 = abs(i(vcsb)/cs3 - 1)
meas tran trs3 when errrs3=0.05 fall=last
meas tran tcs3 when errcs3=0.05 fall=last
let ibpd_up1ms_ua = pd3*1e6
let ibcs_up1ms_ua = cs3*1e6
let iref_up1ms_ua = rs3/2.643e3*1e6
let ready_up1ms_us = max(trs3, tcs3)*1e6
let settle_up1ms_us = ready_up1ms_us - 900
if settle_up1ms_us < 0
  let settle_up1ms_us = 0
end
print ibpd_up1ms_ua ibcs_up1ms_ua iref_up1ms_ua ready_up1ms_us settle_up1ms_us
.endc
.end
