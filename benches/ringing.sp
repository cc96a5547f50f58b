PA driver ringing bench: undriven amplifier kicked at one drain, one CG gate and VDDPA, split then tied
.include circuits/pa_driver.sp
.include benches/board.inc
.include benches/nodeset.inc

* supplies and controls; VDDPA steps 10 mV with each kick
vsup_vdd vdd_src 0 {vdd}
vsup_vddpa vddpa_src 0 pwl(0 {vdd} 150n {vdd} 150.05n {vdd+0.01})
ven en_src 0 {vdd}
vtie tie_src 0 {tiev}
.param tiev=0

* RF ports terminated
rsrc rfin_pad 0 50
rload rfout_pad 0 50

* 200 ps, 10 mA current pulse into one drain
ikick 0 xdut.drp pulse(0 10m 150n 50p 50p 150p)

* 200 ps, 1 mA into the other side's CG1 gate at the same instant, about 0.1 V
* on the gate, as much as the drain kick couples onto its own side's gates. The
* charge drains into the VCG filters and settles there with about 36 ns, so a
* larger kick shows up in ring_late_uv as a bias tail.
ikick_gate 0 xdut.xpc.cg1n pulse(0 1m 150n 50p 50p 150p)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
option method=trap
save v(rfout_pad) v(xdut.drp) v(xdut.drn) v(vddpa_pad) v(xdut.vcg1) v(xdut.vcg2)
+ v(xdut.xpc.cg1p) v(xdut.xpc.cg1n) v(xdut.xpc.cg2p) v(xdut.xpc.cg2n)
+ i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs)

* split, then tied, each from its own operating point; 10 ps steps give ten
* points a period at 10 GHz, well above where the cascode could ring
tran 10p 550n 0 10p
wrdata ringing_split.txt v(rfout_pad) v(xdut.drp) v(xdut.drn) v(vddpa_pad) v(xdut.vcg1) v(xdut.vcg2)
+ v(xdut.xpc.cg1p) v(xdut.xpc.cg1n) v(xdut.xpc.cg2p) v(xdut.xpc.cg2n)
+ i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs)
* A plain alter of TIE let the second operating point land on a state with
* the drains below ground, so the tied run starts over from a reset circuit.
alterparam tiev=$&vdd_tie
reset
option method=trap
save v(rfout_pad) v(xdut.drp) v(xdut.drn) v(vddpa_pad) v(xdut.vcg1) v(xdut.vcg2)
+ v(xdut.xpc.cg1p) v(xdut.xpc.cg1n) v(xdut.xpc.cg2p) v(xdut.xpc.cg2n)
+ i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs)
tran 10p 550n 0 10p
wrdata ringing_tied.txt v(rfout_pad) v(xdut.drp) v(xdut.drn) v(vddpa_pad) v(xdut.vcg1) v(xdut.vcg2)
+ v(xdut.xpc.cg1p) v(xdut.xpc.cg1n) v(xdut.xpc.cg2p) v(xdut.xpc.cg2n)
+ i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs)
.endc
.csparam vdd_tie={vdd}
.end
