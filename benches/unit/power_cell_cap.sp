power_cell CS and CG gate capacitances of the extracted cell beside the kit's device alone
.include build/extracted/power_cell_merged.spice

* bias as in power_cell_gain, with every port but the one measured held at AC ground
vsupply vdd 0 {vdd}
ibias vdd ibcs 140u
cibcs ibcs 0 1u
icompsrc vdd icomp 10u
cicomp icomp 0 1u
vcg1 vcg1 0 {vdd-0.56}
vcg2 vcg2 0 {vdd-0.86}
voutp vdd outp dc 0 ac 0
voutn vdd outn dc 0 ac 0
* The 3 kohm feeds carry no DC, so each gate sits at the replica's voltage.
egatep gatep 0 ibcs 0 1
egaten gaten 0 ibcs 0 1
vinp gatep inp dc 0 ac 0
vinn gaten inn dc 0 ac 0
iinj 0 xpc.csdp dc 0 ac 0
* 1 uF holds the P cascode node while a CS gate or a CG drain is driven, and 1 aF frees it
chold xpc.csdp 0 1e-18
* the cell's VSS through its own source, which reads the CS gate-source current
vvss vssc 0 0
xpc inp inn outp outn vcg1 vcg2 ibcs icomp vssc power_cell

* the kit's CS and CG1 alone, per finger as drawn, with pre_layout=1 (cs1, cg1)
* and pre_layout=0 (cs0, cg0); their biases are set from the cell's operating point
vcs_d1 cs_d1 0 dc 1 ac 0
vcs_g1 cs_g1 0 dc 1 ac 0
vcs_s1 cs_s1 0 dc 0 ac 0
xcs1 cs_d1 cs_g1 cs_s1 cs_s1 sg13_hv_nmos w=7.1u l=0.45u ng=1 m=90 as=1.42p ad=1.42p ps=7.97u pd=7.97u pre_layout=1
vcs_d0 cs_d0 0 dc 1 ac 0
vcs_g0 cs_g0 0 dc 1 ac 0
vcs_s0 cs_s0 0 dc 0 ac 0
xcs0 cs_d0 cs_g0 cs_s0 cs_s0 sg13_hv_nmos w=7.1u l=0.45u ng=1 m=90 as=1.42p ad=1.42p ps=7.97u pd=7.97u pre_layout=0
vcg_d1 cg_d1 0 dc 3 ac 0
vcg_g1 cg_g1 0 dc 2 ac 0
vcg_s1 cg_s1 0 dc 1 ac 0
xcg1 cg_d1 cg_g1 cg_s1 0 sg13_hv_nmos w=10u l=0.6u ng=1 m=48 as=2.275p ad=1.9p ps=12.96u pd=10.38u pre_layout=1
vcg_d0 cg_d0 0 dc 3 ac 0
vcg_g0 cg_g0 0 dc 2 ac 0
vcg_s0 cg_s0 0 dc 1 ac 0
xcg0 cg_d0 cg_g0 cg_s0 0 sg13_hv_nmos w=10u l=0.6u ng=1 m=48 as=2.275p ad=1.9p ps=12.96u pd=10.38u pre_layout=0

.nodeset v(ibcs)=0.9 v(icomp)=1.4
.control
option numdgt=8

* operating point of the cell, copied onto the devices alone
op
let vgs_cs = v(inp)
let vds_cs = v(xpc.csdp)
let vgs_cg = v(vcg1) - v(xpc.csdp)
let vds_cg = v(outp) - v(xpc.csdp)
let icell_ma = 1000*(i(voutp) + i(voutn))
echo "vgs_cs = $&vgs_cs"
echo "vds_cs = $&vds_cs"
echo "vds_cg = $&vds_cg"
echo "idle_ma = $&icell_ma"
let csd = v(xpc.csdp)
let gate = v(inp)
let cgg = v(vcg1)
let drain = v(outp)
alter vcs_d1 dc = $&csd
alter vcs_d0 dc = $&csd
alter vcs_g1 dc = $&gate
alter vcs_g0 dc = $&gate
alter vcg_s1 dc = $&csd
alter vcg_s0 dc = $&csd
alter vcg_g1 dc = $&cgg
alter vcg_g0 dc = $&cgg
alter vcg_d1 dc = $&drain
alter vcg_d0 dc = $&drain

* gate-drain: drive each drain, read the gate current; 5.3407e9 is omega at 850 MHz
alter iinj ac = 1
alter vcs_d1 ac = 1
alter vcs_d0 ac = 1
ac lin 1 850e6 850e6
let cgd_cs_cell = abs(imag(i(vinp)/v(xpc.csdp)))/5.3407075e9*1e15
let cgd_cs_kit = abs(imag(i(vcs_g1)))/5.3407075e9*1e15
let cgd_cs_kit0 = abs(imag(i(vcs_g0)))/5.3407075e9*1e15
echo "cgd_cs_cell_ff = $&cgd_cs_cell"
echo "cgd_cs_kit_ff = $&cgd_cs_kit"
echo "cgd_cs_kit_pre0_ff = $&cgd_cs_kit0"
alter iinj ac = 0
alter vcs_d1 ac = 0
alter vcs_d0 ac = 0
alter voutp ac = 1
alter chold capacitance = 1e-6
alter vcg_d1 ac = 1
alter vcg_d0 ac = 1
ac lin 1 850e6 850e6
let cgd_cg_cell = abs(imag(i(vcg1)/(v(outp)-v(vdd))))/5.3407075e9*1e15
let cgd_cg_kit = abs(imag(i(vcg_g1)))/5.3407075e9*1e15
let cgd_cg_kit0 = abs(imag(i(vcg_g0)))/5.3407075e9*1e15
echo "cgd_cg_cell_ff = $&cgd_cg_cell"
echo "cgd_cg_kit_ff = $&cgd_cg_kit"
echo "cgd_cg_kit_pre0_ff = $&cgd_cg_kit0"

* gate-source: drive the CS gate with the cascode node held, and inject at the
* cascode node for the CG, whose gate is held
alter voutp ac = 0
alter vcg_d1 ac = 0
alter vcg_d0 ac = 0
alter vinp ac = 1
alter chold capacitance = 1e-6
alter vcs_g1 ac = 1
alter vcs_g0 ac = 1
ac lin 1 850e6 850e6
let cgs_cs_cell = abs(imag(i(vvss)))/5.3407075e9*1e15
let cgs_cs_kit = abs(imag(i(vcs_s1)))/5.3407075e9*1e15
let cgs_cs_kit0 = abs(imag(i(vcs_s0)))/5.3407075e9*1e15
echo "cgs_cs_cell_ff = $&cgs_cs_cell"
echo "cgs_cs_kit_ff = $&cgs_cs_kit"
echo "cgs_cs_kit_pre0_ff = $&cgs_cs_kit0"
alter vinp ac = 0
alter chold capacitance = 1e-18
alter vcs_g1 ac = 0
alter vcs_g0 ac = 0
alter iinj ac = 1
alter vcg_s1 ac = 1
alter vcg_s0 ac = 1
ac lin 1 850e6 850e6
let cgs_cg_cell = abs(imag(i(vcg1)/v(xpc.csdp)))/5.3407075e9*1e15
let cgs_cg_kit = abs(imag(i(vcg_g1)))/5.3407075e9*1e15
let cgs_cg_kit0 = abs(imag(i(vcg_g0)))/5.3407075e9*1e15
echo "cgs_cg_cell_ff = $&cgs_cg_cell"
echo "cgs_cg_kit_ff = $&cgs_cg_kit"
echo "cgs_cg_kit_pre0_ff = $&cgs_cg_kit0"

.endc
.end
