* Split-cascode power cell with class-AB replica bias and gate-capacitance compensation
.subckt power_cell INP INN OUTP OUTN VCG1 VCG2 IBCS ICOMP VSS

* common source
* 639 um a side for about 13.4 dB from gate to drain at 7 mA (13.5 dB budget)
xm1 csdp INP VSS VSS sg13_hv_nmos w=7.1u l=0.45u ng=1 m=90 as=1.42p ad=1.42p ps=7.97u pd=7.97u
xm2 csdn INN VSS VSS sg13_hv_nmos w=7.1u l=0.45u ng=1 m=90 as=1.42p ad=1.42p ps=7.97u pd=7.97u

* common gate, high bias
* 480 um a side, CG1 + CG2 at 1.5x the CS, carries the idle current
xm3 OUTP cg1p csdp VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=48 as=2.275p ad=1.9p ps=12.96u pd=10.38u
xm4 OUTN cg1n csdn VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=48 as=2.275p ad=1.9p ps=12.96u pd=10.38u

* common gate, low bias
* 480 um a side, same as CG1, turns on near the current peak
xm5 OUTP cg2p csdp VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=48 as=2.275p ad=1.9p ps=12.96u pd=10.38u
xm6 OUTN cg2n csdn VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=48 as=2.275p ad=1.9p ps=12.96u pd=10.38u

* CG gate networks, one a CG a side
* Each CG gate sits on its own node with its own RF ground. The two sides never
* share a gate node, which also damps the drain's negative conductance from the
* CG's drain-to-source wiring.
* 5 kohm feed from the level behind the changeover
xrf1p VCG1 cg1p VSS rppd w=1u l=19.2u
xrf1n VCG1 cg1n VSS rppd w=1u l=19.2u
xrf2p VCG2 cg2p VSS rppd w=1u l=19.2u
xrf2n VCG2 cg2n VSS rppd w=1u l=19.2u
* CG1: 3.3 pF behind 45 ohm, a firm ground, so the cascode node keeps its
* headroom at the current peak at ss_cold. The series resistance keeps the
* network lossy, which flattens AM-PM at ff_cold. A firmer ground costs OP1dB at
* the band edges at ss_hot, a looser one AM-PM at ss_cold.
xrs1p cg1p cg1pm VSS rppd w=4.4u l=0.5u
xcs1p cg1pm VSS cap_cmim w=46.5u l=46.5u
xrs1n cg1n cg1nm VSS rppd w=4.4u l=0.5u
xcs1n cg1nm VSS cap_cmim w=46.5u l=46.5u
* CG2: 1.35 pF behind 70 ohm, a looser ground, so its gate follows part of its drain
xrs2p cg2p cg2pm VSS rppd w=2.8u l=0.5u
xcs2p cg2pm VSS cap_cmim w=29.3u l=29.3u
xrs2n cg2n cg2nm VSS rppd w=2.8u l=0.5u
xcs2n cg2nm VSS cap_cmim w=29.3u l=29.3u
* No drain MIM: the CG's own Cgd already couples the gate to its drain, and a
* drain MIM made ss_cold worse.

* replica bias
* two CS fingers, drawn between dummies in a diffusion like a CS unit's, so
* 1/45 of the CS and 140 uA sets about 7 mA per side. More idle current
* flattens the cell's phase at the cold corners but costs quiescent current
* at tt.
xmb IBCS IBCS VSS VSS sg13_hv_nmos w=7.1u l=0.45u ng=1 m=2 as=1.349p ad=1.349p ps=7.48u pd=7.48u
* 2 pF holds the replica gate quiet against even-order gate current
xcb IBCS VSS cap_cmim w=36.5u l=36.5u
* 3 kohm against about 7.5 pF gives near 22 ns, and loads the pre-driver tank
* half as much as 1.5 kohm did
xrbp IBCS INP VSS rppd w=1u l=11.2u
xrbn IBCS INN VSS rppd w=1u l=11.2u

* gate-capacitance compensation
* Each CS gate's capacitance falls by about 70 to 110 fF as its swing grows to
* the P1dB level, which lifts the pre-driver tank's phase. A pmos on each gate,
* with source, drain and well on ICOMP, inverts on the low part of the swing,
* so its capacitance grows as the CS's falls. It also takes most of the gate's
* second and third harmonic, which the CS would otherwise turn into phase.
* L = 0.5 um, since the models run quasi-static and a long channel would
* look as good in simulation and fall short in silicon.
* 350 um a gate, 70 fingers of 5 um, sized on the whole chain's AM-PM over the corners
xmcp ICOMP INP ICOMP ICOMP sg13_hv_pmos w=5u l=0.5u ng=1 m=70 as=0.97p ad=0.97p ps=5.53u pd=5.53u
xmcn ICOMP INN ICOMP ICOMP sg13_hv_pmos w=5u l=0.5u ng=1 m=70 as=0.97p ad=0.97p ps=5.53u pd=5.53u

* compensation bias
* ICOMP sits on a pmos diode over an nmos diode, so it tracks Vtn + |Vtp| and the
* pmos starts to invert at the same gate swing at every corner.
* 5 kohm adds 50 mV at the 10 uA fed into ICOMP
xrcomp ICOMP cstack VSS rppd w=1u l=19.2u
* 40 um at 10 uA sits just above threshold
xmcdp cmid cmid cstack cstack sg13_hv_pmos w=40u l=0.5u ng=4
* 40 um at 10 uA, as the pmos
xmcdn cmid cmid VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4
* 4 pF takes the gate caps' even-order current
xccomp ICOMP VSS cap_cmim w=52u l=52u

.ends power_cell
