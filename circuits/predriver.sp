* Class-A differential cascode pre-driver with tuned load and replica gate bias
.subckt predriver INP INN OUTP OUTN CT VDD VSS IBPD IBCAS

* common source pair
* 150 um a side at 5 mA, which buys back the gain that the gate compensation costs
xm1 pdp INP VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=30 as=1.0p ad=0.95p ps=5.73u pd=5.38u
xm2 pdn INN VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=30 as=1.0p ad=0.95p ps=5.73u pd=5.38u

* cascode
* The cascode holds the pair's drains near 0.8 V whatever VDD does, so the
* pair's current no longer follows the supply and the replica sees nearly the
* same drain voltage as the devices it copies.
* 150 um a side, the pair's width
xmc1 tankp casg pdp VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=30 as=1.0p ad=0.95p ps=5.73u pd=5.38u
xmc2 tankn casg pdn VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=30 as=1.0p ad=0.95p ps=5.73u pd=5.38u

* tank
* 38 nH end to end resonates with the compensated power-cell gates
xl tankp tankn VDD VSS ind_ct l=38n
* 0.12 pF across the tank trims its centre
xct tankp tankn cap_cmim w=9u l=9u
* The cascode raises the tank's Q, which steepens its phase against the gate
* capacitance, so 1.9 kohm shunts take it back down and trade the spare gain.
xrtp tankp VDD VSS rppd w=2u l=15u
xrtn tankn VDD VSS rppd w=2u l=15u

* coupling to the power cell gates
* 6.1 pF a side loses 1.8 to 2.3 dB against the compensated gate over the
* corners. 12 pF gained 0.8 dB here but lost as much in the tank, which then
* sees more gate capacitance.
xccp OUTP tankp cap_cmim w=64u l=64u
xccn OUTN tankn cap_cmim w=64u l=64u

* input shunt
* 210 ohm sets the 200 ohm differential gate load of the balun
xrin INP INN VSS rppd w=4u l=3u

* replica gate bias
* 1/25 of a side, so 200 uA sets 5 mA per side
xmr IBPD IBPD VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
* 2 kohm with 5 pF filters the gate bias near 10 ns
xrct IBPD CT VSS rppd w=1u l=7.7u
* 5 pF filter cap on the centre tap
xcct CT VSS cap_cmim w=58u l=58u

* cascode gate bias
* two diodes at 10 uA from the reference, about 1.7 V at tt, a supply-free level
xmcs1 IBCAS IBCAS cmid VSS sg13_hv_nmos w=1u l=0.45u ng=1
* lower diode, as the upper
xmcs2 cmid cmid VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* 2 kohm and 2.4 pF keep the tank's common mode off the cascode gates
xrcas IBCAS casg VSS rppd w=1u l=7.7u
xccas casg VSS cap_cmim w=40u l=40u

* wire loads
xcw1 tankp VSS cparasitic c=30f
xcw2 tankn VSS cparasitic c=30f
xcw3 OUTP VSS cparasitic c=20f
xcw4 OUTN VSS cparasitic c=20f
.ends predriver
