power_cell CW drive into balun_out, split and tied
.include circuits/power_cell.sp
.include circuits/balun_out.sp

.param tie=0

* supplies and bias
vsupply vdd 0 {vdd}
ibias vdd ibcs 140u
icompsrc vdd icomp 10u
vbias1 cg1 0 {vdd-0.6}
vbias2 cg2 0 {vdd-0.9+0.3*tie}
rcg1 cg1 vcg1 1k
ccg1 vcg1 0 10p
rcg2 cg2 vcg2 1k
ccg2 vcg2 0 10p

* drive levels
* Differential peak amplitude in volts, 1 dB apart, 43 periods a level.
* Each step falls on a zero crossing of the carrier.
vlevel level 0 pwl(
+ 0 0  1.000000e-07 0  1.000010e-07 0.141254  1.505882e-07 0.141254
+ 1.505892e-07 0.158489  2.011765e-07 0.158489  2.011775e-07 0.177828  2.517647e-07 0.177828
+ 2.517657e-07 0.199526  3.023529e-07 0.199526  3.023539e-07 0.223872  3.529412e-07 0.223872
+ 3.529422e-07 0.251189  4.035294e-07 0.251189  4.035304e-07 0.281838  4.541176e-07 0.281838
+ 4.541186e-07 0.316228  5.047059e-07 0.316228  5.047069e-07 0.354813  5.552941e-07 0.354813
+ 5.552951e-07 0.398107  6.058824e-07 0.398107  6.058834e-07 0.446684  6.564706e-07 0.446684
+ 6.564716e-07 0.501187  7.070588e-07 0.501187  7.070598e-07 0.562341  7.576471e-07 0.562341
+ 7.576481e-07 0.630957  8.082353e-07 0.630957  8.082363e-07 0.707946  8.588235e-07 0.707946
+ 8.588245e-07 0.794328  9.094118e-07 0.794328  9.094128e-07 0.891251  9.600000e-07 0.891251
+ 9.600010e-07 1  1.010588e-06 1  1.010589e-06 1.12202  1.061176e-06 1.12202
+ 1.061177e-06 1.25893  1.111765e-06 1.25893  1.111766e-06 1.41254  1.162353e-06 1.41254
+ 1.162354e-06 1.58489  1.212941e-06 1.58489  1.212942e-06 1.77828  1.263529e-06 1.77828
+ 1.263530e-06 1.99526  1.314118e-06 1.99526  1.314119e-06 2.23872  1.364706e-06 2.23872
+ 1.364707e-06 2.51189  1.415294e-06 2.51189)
bsrcp srcp 0 v = 0.5*v(level)*sin(2*pi*0.85e9*time)
bsrcn srcn 0 v = -0.5*v(level)*sin(2*pi*0.85e9*time)

* 6 pF coupling caps of the pre-driver
xccp srcp inp cap_cmim w=63.2u l=63.2u
xccn srcn inn cap_cmim w=63.2u l=63.2u

xpc inp inn outp outn vcg1 vcg2 ibcs icomp 0 power_cell
xbo outp outn vdd rfout 0 0 balun_out
rload rfout 0 50

.options method=gear reltol=1e-4
.control
save v(level) v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn) v(rfout) v(vcg1) v(vcg2) v(xpc.csdp) v(xpc.csdn) i(vsupply)
+ @n.xpc.xm1.nsg13_hv_nmos[ids] @n.xpc.xm3.nsg13_hv_nmos[ids] @n.xpc.xm5.nsg13_hv_nmos[ids]

* split; linearize keeps the 48-point grid of tstep while the step itself
* stays under 8 ps, where the phase has converged
op
let idle_op_ma = -1000*i(vsupply)
print idle_op_ma v(inp) v(xpc.csdp) v(outp) v(vcg1) v(vcg2)
tran 24.5098ps 1415.2941ns 0 8ps
linearize
wrdata power_cell_drive_split.txt v(level) v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn) v(rfout) v(vcg1) v(vcg2) v(xpc.csdp) v(xpc.csdn) i(vsupply)
* drain currents of CS, CG1 and CG2, for sizing the drawn cell's wires
wrdata power_cell_drive_currents.txt v(level) @n.xpc.xm1.nsg13_hv_nmos[ids] @n.xpc.xm3.nsg13_hv_nmos[ids] @n.xpc.xm5.nsg13_hv_nmos[ids]

* tied
alterparam tie=1
reset
op
print v(vcg1) v(vcg2)
tran 24.5098ps 1415.2941ns 0 8ps
linearize
wrdata power_cell_drive_tied.txt v(level) v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn) v(rfout) v(vcg1) v(vcg2) v(xpc.csdp) v(xpc.csdn) i(vsupply)
.endc
.end
