* Lumped inductor and transformer models for the PA driver
*
* The kit has no inductor model, so every winding is a series L with the
* R that gives Q = 10 at 0.85 GHz, plus an oxide C and substrate R to VSS
* at each end. Values:
*   Q          10 at 0.85 GHz, so R = 2*pi*0.85G*L/10 (5.34 ohm per 10 nH)
*   oxide C    6 fF per nH of winding, half at each end
*   substrate  600 ohm behind each half of the oxide C
*   coupling   k = 0.75 between the two windings of a transformer
*
* A centre-tapped winding is two uncoupled halves, each coupled to the other
* winding by k/sqrt(2), so the whole winding sees k = 0.75. Coupling the
* halves to each other as well would make the K matrix singular at k = 0.75.

* single winding
.subckt ind_q10 a b vss l=10n
.param rser={2*3.14159265*0.85e9*l/10}
.param cox={6e-6*l}
lw a mid {l}
rw mid b {rser}
cox1 a sub1 {cox/2}
rsub1 sub1 vss 600
cox2 b sub2 {cox/2}
rsub2 sub2 vss 600
.ends ind_q10

* centre-tapped inductor: two halves of l each, uncoupled
.subckt ind_ct a b ct vss l=25n
.param rser={2*3.14159265*0.85e9*l/10}
.param cox={6e-6*l}
lwa a mida {l}
rwa mida ct {rser}
lwb ct midb {l}
rwb midb b {rser}
cox1 a sub1 {cox/2}
rsub1 sub1 vss 600
cox2 b sub2 {cox/2}
rsub2 sub2 vss 600
cox3 ct sub3 {cox}
rsub3 sub3 vss 300
.ends ind_ct

* transformer: centre-tapped winding a-ct-b (total lct), plain winding c-d (lw)
.subckt xfmr_ct a b ct c d vss lct=10n lw=2.5n k=0.75
.param rct={2*3.14159265*0.85e9*lct/2/10}
.param rw={2*3.14159265*0.85e9*lw/10}
.param coxct={6e-6*lct}
.param coxw={6e-6*lw}
lha a mida {lct/2}
rha mida ct {rct}
lhb ct midb {lct/2}
rhb midb b {rct}
lpw c midw {lw}
rpw midw d {rw}
kaw lha lpw {k/sqrt(2)}
kbw lhb lpw {k/sqrt(2)}
cox1 a sub1 {coxct/2}
rsub1 sub1 vss 600
cox2 b sub2 {coxct/2}
rsub2 sub2 vss 600
cox3 c sub3 {coxw/2}
rsub3 sub3 vss 600
cox4 d sub4 {coxw/2}
rsub4 sub4 vss 600
.ends xfmr_ct
