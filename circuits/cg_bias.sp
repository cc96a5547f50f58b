* CG gate bias ladder with TIE changeover and enable
.subckt cg_bias VDD VSS EN TIE VCG1 VCG2

* enable and tie buffers
* minimum-size inverters, the loads are gates only
xmenp1 enb EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xmenn1 enb EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmenp2 enon enb VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xmenn2 enon enb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmtiep1 tieb TIE VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xmtien1 tieb TIE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmtiep2 tieon tieb VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xmtien2 tieon tieb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* ladder
* The ladder sets its own current from VDD, so the tap drops follow the
* resistor ratio and VDD rather than the reference current.
* 4 um wide for 0.5 mA, 1.1 kohm for 0.55 V. VCG1 sits a little higher than
* the first 0.6 V, which keeps the CG drain-source peak at ff_cold under 5.3 V.
xrtop VDD tap1 VSS rppd w=4u l=17u
* 0.6 kohm for the next 0.3 V
xrmid tap1 tap2 VSS rppd w=4u l=9.1u
* sets 0.5 mA with the diode below
xrlow tap2 bot VSS rppd w=4u l=39.5u
* enable switch, wide so that it drops tens of mV
xmsw bot enon dio VSS sg13_hv_nmos w=20u l=0.45u ng=2
* diode takes up the threshold
xmdio dio dio VSS VSS sg13_hv_nmos w=40u l=1u ng=4

* tie changeover
* pmos wide, since the nmos has under 1 V of gate drive at the taps
* VCG1 tap to VCG2 feed while TIE is high
xmtn1 tap1 tieon feed2 VSS sg13_hv_nmos w=4u l=0.45u ng=1
xmtp1 tap1 tieb feed2 VDD sg13_hv_pmos w=16u l=0.45u ng=2
* VCG2 tap to VCG2 feed while TIE is low
xmtn2 tap2 tieb feed2 VSS sg13_hv_nmos w=4u l=0.45u ng=1
xmtp2 tap2 tieon feed2 VDD sg13_hv_pmos w=16u l=0.45u ng=2

* output filters
* 1 kohm and 10 pF at each pin
xrcg1 tap1 VCG1 VSS rppd w=2u l=7.56u
* The CG gates showed a negative real part near 0.9 GHz against a bare MIM,
* so a few ohms in series with each bypass keep the node passive.
xrdamp1 VCG1 vcg1d VSS rppd w=30u l=0.4u
xccg1a vcg1d VSS cap_cmim w=57.7u l=57.7u
xccg1b vcg1d VSS cap_cmim w=57.7u l=57.7u
xrcg2 feed2 VCG2 VSS rppd w=2u l=7.56u
* few ohms of damping, as on VCG1
xrdamp2 VCG2 vcg2d VSS rppd w=30u l=0.4u
xccg2a vcg2d VSS cap_cmim w=57.7u l=57.7u
xccg2b vcg2d VSS cap_cmim w=57.7u l=57.7u

* standby pull-ups
* hold both CG gates at VDD while disabled
xmoff1 VCG1 enon VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xmoff2 VCG2 enon VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* wire loads
xcwcg1 VCG1 VSS cparasitic c=50f
xcwcg2 VCG2 VSS cparasitic c=50f
xcwfeed feed2 VSS cparasitic c=30f
.ends cg_bias
