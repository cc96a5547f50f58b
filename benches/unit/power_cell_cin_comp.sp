Power cell CS gate effective capacitance with the gate-cap compensation candidate
.include circuits/power_cell.sp
.include circuits/balun_out.sp
.include circuits/bias_ref.sp
.include benches/unit/cs_comp_candidate.inc

* reference on its own supply, so that i(vsupply) stays the cell's
vrefsupply vddref 0 {vdd}
ven en 0 {vdd}
xbias vddref 0 en ibpd ibref bias_ref
xmpd ibpd ibpd 0 0 sg13_hv_nmos w=5.7u l=0.45u ng=1
xmcs ibref ibref 0 0 sg13_hv_nmos w=15u l=0.45u ng=2

* compensation
* One more 10 uA finger of the reference's pmos pair. bias_ref has no such
* output, so the bench reaches its gate line by the flattened node name.
xmcomp vcompin xbias.pg vddref vddref sg13_hv_pmos w=8u l=2u ng=1
vcompmeas vcompin vcomp 0
xcomp inp inn vcomp 0 cs_comp

.control
set probe = vcomp
op
let comp_ua = 1e6*i(vcompmeas)
let vcomp_v = v(vcomp)
if (comp_ua > 5) & (comp_ua < 20)
  echo "comp comp_ua = $&comp_ua vcomp_v = $&vcomp_v"
else
  echo "error: compensation bias gave comp_ua = $&comp_ua vcomp_v = $&vcomp_v"
end
.endc

.include benches/unit/power_cell_cin_sweep.inc
.end
