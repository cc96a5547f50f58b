* Class-A differential pre-driver with tuned load and replica gate bias
.subckt predriver INP INN OUTP OUTN CT VDD VSS IBPD

* common source pair
* 110 um for 15.5 mS at 5 mA, 14 dB into the loaded tank
xm1 tankp INP VSS VSS sg13_hv_nmos w=110u l=0.45u ng=25
* 110 um for 15.5 mS at 5 mA, 14 dB into the loaded tank
xm2 tankn INN VSS VSS sg13_hv_nmos w=110u l=0.45u ng=25

* tank
* 50 nH end to end resonates with 1.4 pF per side
xl tankp tankn VDD VSS ind_ct l=50n
* 0.12 pF across the tank centres it near 845 MHz with the 639 um power cell gates
xct tankp tankn cap_cmim w=9u l=9u
* The power cell gate, the CS output and the inductor already load each side
* to about 340 ohm, so the shunt is only 1.9 kohm and brings it to 290 ohm.
xrtp tankp VDD VSS rppd w=2u l=15u
* 1.9 kohm, as on the other side
xrtn tankn VDD VSS rppd w=2u l=15u

* coupling to the power cell gates
* 6.1 pF keeps the divider loss against the gate near 1 dB
xccp OUTP tankp cap_cmim w=64u l=64u
* 6.1 pF keeps the divider loss against the gate near 1 dB
xccn OUTN tankn cap_cmim w=64u l=64u

* input shunt
* 210 ohm sets the 200 ohm differential gate load of the balun
xrin INP INN VSS rppd w=4u l=3u

* replica gate bias
* The replica is 5.7 um rather than 1/25 of a side (4.4 um), because its drain
* sits 2 V below the CS drains and channel-length modulation adds 20%.
xmr IBPD IBPD VSS VSS sg13_hv_nmos w=5.7u l=0.45u ng=1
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
