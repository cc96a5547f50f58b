cg_bias levels split, tied and disabled, with TIE and EN steps
.include circuits/cg_bias.sp
.options method=gear reltol=1e-4

* split, tied and disabled, each on its own supply
vdds vdds 0 {vdd}
xs vdds 0 vdds 0 cg1s cg2s cg_bias
vddt vddt 0 {vdd}
xt vddt 0 vddt vddt cg1t cg2t cg_bias
vddo vddo 0 {vdd}
xo vddo 0 0 0 cg1o cg2o cg_bias

* TIE and EN stepped high at 100 ns through 1 kohm with 10 ns edges
vddc vddc 0 {vdd}
vtiec tiec 0 pwl(0 0 100n 0 110n {vdd})
rtiec tiec tiecp 1k
xc vddc 0 vddc tiecp cg1c cg2c cg_bias
vdde vdde 0 {vdd}
vene ene 0 pwl(0 0 100n 0 110n {vdd})
rene ene enep 1k
xe vdde 0 enep 0 cg1e cg2e cg_bias

* CG gate loads
cls1 cg1s 0 2p
cls2 cg2s 0 2p
clt1 cg1t 0 2p
clt2 cg2t 0 2p
clo1 cg1o 0 2p
clo2 cg2o 0 2p
clc1 cg1c 0 2p
clc2 cg2c 0 2p
cle1 cg1e 0 2p
cle2 cg2e 0 2p

.control
op
let vcg1_split_v = v(cg1s)
let vcg2_split_v = v(cg2s)
let vcg1_tied_v = v(cg1t)
let vcg2_tied_v = v(cg2t)
let vcg1_drop_v = v(vdds) - v(cg1s)
let vcg2_drop_v = v(vdds) - v(cg2s)
let tie_error_mv = abs(v(cg2t) - v(cg1s))*1e3
let ladder_ma = -i(vdds)*1e3
let vcg1_off_v = v(cg1o)
let vcg2_off_v = v(cg2o)
let off_ua = -i(vddo)*1e6
print vcg1_split_v vcg2_split_v vcg1_drop_v vcg2_drop_v ladder_ma
print vcg1_tied_v vcg2_tied_v tie_error_mv
print vcg1_off_v vcg2_off_v off_ua
tran 0.1n 600n
* settling within 10 mV of the split levels, counted from the 100 ns step
let errc = abs(v(cg2c) - v(cg1s))
let erre1 = abs(v(cg1e) - v(cg1s))
let erre2 = abs(v(cg2e) - v(cg2s))
meas tran ttie when errc=0.01 fall=last
meas tran ten1 when erre1=0.01 fall=last
meas tran ten2 when erre2=0.01 fall=last
meas tran tiestep find errc at=600n
let tie_step_error_mv = tiestep*1e3
let tie_settle_ns = (ttie - 100n)*1e9
let enable_settle_ns = (max(ten1, ten2) - 100n)*1e9
print tie_step_error_mv tie_settle_ns enable_settle_ns
.endc
.end
