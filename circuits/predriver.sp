* Class-A differential pre-driver with tuned load and replica gate bias
.subckt predriver INP INN OUTP OUTN CT VDD VSS IBPD

* common source pair
* 150 um at 5 mA, which buys back the gain that the gate compensation costs
xm1 tankp INP VSS VSS sg13_hv_nmos w=150u l=0.45u ng=30
* 150 um at 5 mA, as on the other side
xm2 tankn INN VSS VSS sg13_hv_nmos w=150u l=0.45u ng=30

* tank
* 38 nH end to end resonates with the compensated power-cell gates
xl tankp tankn VDD VSS ind_ct l=38n
* 0.12 pF across the tank trims its centre
xct tankp tankn cap_cmim w=9u l=9u
* No shunt resistor: the gate compensation, the 3 kohm gate feeds and the
* inductor already load each side enough to keep the band flat.

* coupling to the power cell gates
* 6.1 pF keeps the divider loss against the gate near 1 dB
xccp OUTP tankp cap_cmim w=64u l=64u
* 6.1 pF keeps the divider loss against the gate near 1 dB
xccn OUTN tankn cap_cmim w=64u l=64u

* input shunt
* 210 ohm sets the 200 ohm differential gate load of the balun
xrin INP INN VSS rppd w=4u l=3u

* replica gate bias
* The replica is 7.8 um rather than 1/25 of a side (6 um), because its drain
* sits 2 V below the CS drains and channel-length modulation adds 20%.
xmr IBPD IBPD VSS VSS sg13_hv_nmos w=7.8u l=0.45u ng=1
* 2 kohm with 5 pF filters the gate bias near 10 ns
xrct IBPD CT VSS rppd w=1u l=7.7u
* 5 pF filter cap on the centre tap
xcct CT VSS cap_cmim w=58u l=58u

* wire loads
xcw1 tankp VSS cparasitic c=30f
xcw2 tankn VSS cparasitic c=30f
xcw3 OUTP VSS cparasitic c=20f
xcw4 OUTN VSS cparasitic c=20f
.ends predriver
