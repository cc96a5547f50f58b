* Constant-gm bias reference with enable and pmos mirror outputs
.subckt bias_ref VDD VSS EN IBPD IBCS ICOMP IBCAS

* enable buffer
* minimum-size inverters, the loads are gates only
xmbufp1 enb EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xmbufn1 enb EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmbufp2 enon enb VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xmbufn2 enon enb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* beta multiplier
* pmos pair at L = 2 um, 8 um fingers, 10 uA per finger
xmp1 p1 pg VDD VDD sg13_hv_pmos w=40u l=2u ng=5
xmp2 p2 pg VDD VDD sg13_hv_pmos w=40u l=2u ng=5
* pmos cascodes at L = 1 um, for a low saturation voltage
xmpc1 pg vcp p1 VDD sg13_hv_pmos w=40u l=1u ng=5
xmpc2 ng vcp p2 VDD sg13_hv_pmos w=40u l=1u ng=5
* nmos diode, 10 x 1 um
xmn1 n1 ng VSS VSS sg13_hv_nmos w=10u l=1u ng=2
* four times the diode, so that R sets about 50 uA
xmn2 n2 ng rs VSS sg13_hv_nmos w=40u l=1u ng=8
* nmos cascodes at twice the diode's width, for a low saturation voltage
xmnc1 ng vcn n1 VSS sg13_hv_nmos w=20u l=1u ng=4
xmnc2 pg vcn n2 VSS sg13_hv_nmos w=20u l=1u ng=4
* 2.643 kohm with its heads, trimmed for 50 uA at tt
xrs rs VSS VSS rppd w=2u l=20.09u

* cascode gate biases
* We feed them from the supply-sensing branch below, not from the loop,
* because loop-fed cascode biases gave the loop dead states of their own.
* one finger of the sensing diode, 10 uA
xmn4 vcp sub2 VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* eight times the pmos pair's current density, which leaves the pair 0.2 V or
* more above saturation and the cascodes as much
xmpb vcp vcp VDD VDD sg13_hv_pmos w=1u l=2u ng=1
* copies the 10 uA into the nmos side
xmp3 vcn vcp VDD VDD sg13_hv_pmos w=1u l=2u ng=1
* eight times the nmos diode's current density, as on the pmos side
xmnb vcn vcn VSS VSS sg13_hv_nmos w=1u l=4u ng=1

* start-up
* weak pull-up, a few uA while the loop runs
xmsup sense enb VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1
* pulls sense low once ng has risen
xmsdn sense ng VSS VSS sg13_hv_nmos w=2u l=1u ng=1
* holds sense low while disabled
xmsoff sense enb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* injects from pg into ng only while sense is high
xmstart pg sense ng VSS sg13_hv_nmos w=2u l=1u ng=1

* power-down clamps
xmpgoff pg enon VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xmngoff ng enb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* supply sensing
* 122 kohm from VDD, 20 uA at tt, rising about 12% over the top 9.5% of VDD
xrsense VDD sub1 VSS rppd w=0.5u l=235u
* enable switch, it drops a few mV at 20 uA
xmsubsw sub1 enon sub2 VSS sg13_hv_nmos w=2u l=0.45u ng=1
* two 4 um fingers, the unit of the sinks below
xmsubd sub2 sub2 VSS VSS sg13_hv_nmos w=8u l=2u ng=2

* outputs
* IBPD's mirror gives its 200 uA plus what the sink below takes, one 8 um
* finger (10 uA) for every sink finger: 20 + 8 fingers.
xmpd opd pg VDD VDD sg13_hv_pmos w=224u l=2u ng=28
xmpdc IBPD vcp opd VDD sg13_hv_pmos w=224u l=1u ng=28
* 220 uA, 22 fingers, less the 80 uA that xmvs sinks: 140 uA at tt
xmcs ocs pg VDD VDD sg13_hv_pmos w=176u l=2u ng=22
xmcsc IBCS vcp ocs VDD sg13_hv_pmos w=176u l=1u ng=22
* 10 uA, one finger, for the power cell's compensation bias
xmcomp ocomp pg VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xmcompc ICOMP vcp ocomp VDD sg13_hv_pmos w=8u l=1u ng=1
* 10 uA, one finger, for the pre-driver's cascode gate bias
xmcas ocas pg VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xmcasc IBCAS vcp ocas VDD sg13_hv_pmos w=8u l=1u ng=1

* supply trim
* The sink takes from IBPD a current that follows VDD, against the
* channel-length modulation of the pre-driver and power-cell CS devices. Its
* strength is its finger count (10 uA a finger at tt), matched by the same
* count of extra fingers in the IBPD mirror. Retrim both on the measured
* iq_supply_pct whenever the stages change.
* IBCS has no supply-following sink, because one lowers the power cell's idle
* current at ff_cold and raises it at ss_hot, which costs vds_peak there and
* op1db_band at ss_hot.
xmsubpd IBPD sub2 VSS VSS sg13_hv_nmos w=32u l=2u ng=8

* IBCS corner flattening
* The loop's current goes as 1/(mu R^2), so a plain copy of it idles the
* class-AB cell 18% high at 85 C and 36% high at fast-hot with low resistors,
* where the cell compresses below 13 dBm at 3.0 V, and 26% low at slow-cold,
* where its cascode node runs out of headroom. Here a wide diode takes 60 uA
* less what 22 kohm draws at its near-threshold 0.73 V, and three times its
* current is sunk from IBCS. The share of IBCS that follows Vth/R falls with
* temperature, so IBCS runs from 127 uA at ss_cold to 159 uA at ff_hot_3v0.
* The leg is kept narrow on pg, whose gate load slows the loop's start.
* 60 uA, 6 fingers
xmvd ovd pg VDD VDD sg13_hv_pmos w=48u l=2u ng=6
xmvdc vd vcp ovd VDD sg13_hv_pmos w=48u l=1u ng=6
* 32 um at L = 1 um, in weak inversion, so its gate sits near threshold
xmvn vd vd VSS VSS sg13_hv_nmos w=32u l=1u ng=2
* 22 kohm draws 33 uA at tt
xrv vd VSS VSS rppd w=1u l=83.5u
* three times xmvn, sinks 80 uA from IBCS
xmvs IBCS vd VSS VSS sg13_hv_nmos w=96u l=1u ng=6

* wire loads
xcwpg pg VSS cparasitic c=50f
xcwpd IBPD VSS cparasitic c=30f
xcwcs IBCS VSS cparasitic c=30f
xcwcomp ICOMP VSS cparasitic c=30f
xcwcas IBCAS VSS cparasitic c=30f
xcwvd vd VSS cparasitic c=30f
.ends bias_ref
