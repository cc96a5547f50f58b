PA driver drive bench: stepped CW at 0.85 GHz, CG biases split then tied
.include circuits/pa_driver.sp
.include benches/board.inc
.include benches/nodeset.inc
.include benches/drive_levels.inc

.param freq=850e6

* supplies and controls
vsup_vdd vdd_src 0 {vdd}
vsup_vddpa vddpa_src 0 {vdd}
ven en_src 0 {vdd}

* RF source and load
brf rf_src 0 v=v(ampctl)*sin(2*3.14159265358979*freq*time)
rsrc rf_src rfin_pad 50
rload rfout_pad 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* [ids] of a device written with m=90 is the whole device's current, and the
* post script voids a run whose idle CS currents miss the VDDPA current. Vdsat
* for the CS and CG triode shares is PSP's own [vdss] at the running bias.
save v(ampctl) v(tie_src) v(rfout_pad) i(vsup_vdd) i(vsup_vddpa) v(vss_pad)
+ v(xdut.drp) v(xdut.drn) v(xdut.xpc.csdp) v(xdut.xpc.csdn) v(xdut.pcgp) v(xdut.pcgn)
+ v(xdut.vcg1) v(xdut.vcg2) v(xdut.xbias.rs) v(xdut.xpd.tankp) v(xdut.xpd.tankn)
+ v(xdut.xpc.cg1p) v(xdut.xpc.cg1n) v(xdut.xpc.cg2p) v(xdut.xpc.cg2n)
+ @n.xdut.xpd.xm1.nsg13_hv_nmos[ids] @n.xdut.xpd.xm2.nsg13_hv_nmos[ids]
+ @n.xdut.xpc.xm1.nsg13_hv_nmos[ids] @n.xdut.xpc.xm2.nsg13_hv_nmos[ids]
+ @n.xdut.xpc.xm3.nsg13_hv_nmos[ids] @n.xdut.xpc.xm4.nsg13_hv_nmos[ids]
+ @n.xdut.xpc.xm5.nsg13_hv_nmos[ids] @n.xdut.xpc.xm6.nsg13_hv_nmos[ids]
+ @n.xdut.xpc.xm3.nsg13_hv_nmos[vdss] @n.xdut.xpc.xm4.nsg13_hv_nmos[vdss]
+ @n.xdut.xpc.xm5.nsg13_hv_nmos[vdss] @n.xdut.xpc.xm6.nsg13_hv_nmos[vdss]
+ @n.xdut.xpc.xm1.nsg13_hv_nmos[vdss] @n.xdut.xpc.xm2.nsg13_hv_nmos[vdss]
* An 8 ps ceiling: at 25 ps the phase at low drive is off by about 3 degrees,
* which read as AM-PM. 4 ps moves the figures by under 0.2 degree.
tran 8p $&sweep_end 0 8p
wrdata drive.txt v(ampctl) v(tie_src) v(rfout_pad) i(vsup_vdd) i(vsup_vddpa) v(vss_pad)
+ v(xdut.drp) v(xdut.drn) v(xdut.xpc.csdp) v(xdut.xpc.csdn) v(xdut.pcgp) v(xdut.pcgn)
+ v(xdut.vcg1) v(xdut.vcg2) v(xdut.xbias.rs) v(xdut.xpd.tankp) v(xdut.xpd.tankn)
+ v(xdut.xpc.cg1p) v(xdut.xpc.cg1n) v(xdut.xpc.cg2p) v(xdut.xpc.cg2n)
+ @n.xdut.xpd.xm1.nsg13_hv_nmos[ids] @n.xdut.xpd.xm2.nsg13_hv_nmos[ids]
+ @n.xdut.xpc.xm1.nsg13_hv_nmos[ids] @n.xdut.xpc.xm2.nsg13_hv_nmos[ids]
+ @n.xdut.xpc.xm3.nsg13_hv_nmos[ids] @n.xdut.xpc.xm4.nsg13_hv_nmos[ids]
+ @n.xdut.xpc.xm5.nsg13_hv_nmos[ids] @n.xdut.xpc.xm6.nsg13_hv_nmos[ids]
+ @n.xdut.xpc.xm3.nsg13_hv_nmos[vdss] @n.xdut.xpc.xm4.nsg13_hv_nmos[vdss]
+ @n.xdut.xpc.xm5.nsg13_hv_nmos[vdss] @n.xdut.xpc.xm6.nsg13_hv_nmos[vdss]
+ @n.xdut.xpc.xm1.nsg13_hv_nmos[vdss] @n.xdut.xpc.xm2.nsg13_hv_nmos[vdss]
.endc
.end
