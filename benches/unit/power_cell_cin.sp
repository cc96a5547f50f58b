Power cell CS gate effective capacitance against gate swing
.include circuits/power_cell.sp
.include circuits/balun_out.sp
.include circuits/bias_ref.sp

* reference on its own supply, so that i(vsupply) stays the cell's; only its
* compensation output is used
vrefsupply vddref 0 {vdd}
ven en 0 {vdd}
xbias vddref 0 en ibpd ibref icomp ibcas bias_ref
xmcas ibcas ibcas 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xmpd ibpd ibpd 0 0 sg13_hv_nmos w=6u l=0.45u ng=1
xmcs ibref ibref 0 0 sg13_hv_nmos w=14u l=0.45u ng=2

.include benches/unit/power_cell_cin_sweep.inc
.end
