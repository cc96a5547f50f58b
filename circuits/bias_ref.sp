* Constant-gm bias reference with enable and pmos mirror outputs
.subckt bias_ref VDD VSS EN IBPD IBCS

* enable buffer
* minimum-size inverters, the loads are gates only
xmbufp1 enb EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xmbufn1 enb EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmbufp2 enon enb VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xmbufn2 enon enb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* beta multiplier
* pmos pair at L = 2 um, 8 um fingers, 10 uA per finger
xmp1 pg pg VDD VDD sg13_hv_pmos w=40u l=2u ng=5
xmp2 ng pg VDD VDD sg13_hv_pmos w=40u l=2u ng=5
* nmos diode, 10 x 1 um
xmn1 ng ng VSS VSS sg13_hv_nmos w=10u l=1u ng=2
* four times the diode, so that R sets about 50 uA
xmn2 pg ng rs VSS sg13_hv_nmos w=40u l=1u ng=8
* 2.6 kohm nominal with its heads, reference current is v(rs)/2.6k
xrs rs VSS VSS rppd w=2u l=19.9u

* Keep this 250 kohm leak on ng (about 4 uA when running). It holds the
* loop at zero when nothing lifts it, so only the start-up device starts it.
* Without it the models self-start on the supply ramp and hide a dead start-up.
xrleak ng VSS VSS rppd w=0.5u l=480u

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

* outputs
* 200 uA, 20 fingers of the pmos pair
xmpd IBPD pg VDD VDD sg13_hv_pmos w=160u l=2u ng=20
* 140 uA, 14 fingers
xmcs IBCS pg VDD VDD sg13_hv_pmos w=112u l=2u ng=14

* wire loads
xcwpg pg VSS cparasitic c=50f
xcwpd IBPD VSS cparasitic c=30f
xcwcs IBCS VSS cparasitic c=30f
.ends bias_ref
