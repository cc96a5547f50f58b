* Candidate gate-capacitance compensation for the power cell's CS gates
.subckt cs_comp INP INN VCOMP VSS wcap=200u

* gate caps
* Source, drain and well sit on VCOMP, so each pmos inverts on the low part of
* the gate swing and its capacitance grows with swing as the CS's own falls.
* L is kept at 0.5 um on purpose. The models are quasi-static, so a longer
* channel looks as good in simulation but cannot charge in time at 0.85 GHz.
xcp VCOMP INP VCOMP VCOMP sg13_hv_pmos w={wcap} l=0.5u ng={floor(wcap/5e-6 + 0.5)}
xcn VCOMP INN VCOMP VCOMP sg13_hv_pmos w={wcap} l=0.5u ng={floor(wcap/5e-6 + 0.5)}

* bias stack, Vtn + |Vtp| plus 50 mV
* about 10 uA comes in at VCOMP from a pmos mirror output of bias_ref
xrs VCOMP stack VSS rppd w=1u l=19.2u
xdp mid mid stack stack sg13_hv_pmos w=40u l=0.5u ng=4
xdn mid mid VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4

* bypass
* 4 pF takes the even-order current of both gate caps. VCOMP settles slowly
* behind the stack's 10 kohm or so, but it moves by only a few mV with drive.
xcb VCOMP VSS cap_cmim w=52u l=52u

* wire loads
xcw1 VCOMP VSS cparasitic c=30f
.ends cs_comp
