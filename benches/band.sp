PA driver band bench: stepped CW at 755 MHz, then at 928 MHz, CG biases split
.include circuits/pa_driver.sp
.include benches/board.inc
.include benches/nodeset.inc
.include benches/band_levels.inc


* supplies and controls
vsup_vdd vdd_src 0 {vdd}
vsup_vddpa vddpa_src 0 {vdd}
ven en_src 0 {vdd}
vtie tie_src 0 0

* RF source and load
* the carrier changes between the sweeps, while the amplitude is zero
brf rf_src 0 v=v(ampctl)*(v(fsel) < 0.5 ? sin(2*3.14159265358979*755e6*time) : sin(2*3.14159265358979*928e6*time))
rsrc rf_src rfin_pad 50
rload rfout_pad 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ampctl) v(fsel) v(rfout_pad) i(vsup_vdd) i(vsup_vddpa) v(vss_pad)
+ v(xdut.drp) v(xdut.drn) v(xdut.xpc.csdp) v(xdut.xpc.csdn) v(xdut.pcgp) v(xdut.pcgn)
+ v(xdut.vcg1) v(xdut.vcg2) v(xdut.xbias.rs)
+ @n.xdut.xpd.xm1.nsg13_hv_nmos[ids] @n.xdut.xpd.xm2.nsg13_hv_nmos[ids]
* the drive bench's 8 ps ceiling, so that both sweeps are integrated alike
tran 8p $&sweep_end 0 8p
wrdata band.txt v(ampctl) v(fsel) v(rfout_pad) i(vsup_vdd) i(vsup_vddpa) v(vss_pad)
+ v(xdut.drp) v(xdut.drn) v(xdut.xpc.csdp) v(xdut.xpc.csdn) v(xdut.pcgp) v(xdut.pcgn)
+ v(xdut.vcg1) v(xdut.vcg2) v(xdut.xbias.rs)
+ @n.xdut.xpd.xm1.nsg13_hv_nmos[ids] @n.xdut.xpd.xm2.nsg13_hv_nmos[ids]
.endc
.end
