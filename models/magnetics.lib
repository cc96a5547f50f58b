* Lumped inductor and transformer models for the PA driver
*
* The kit has no inductor model, so every winding is a series L with the
* R that gives Q = 10 at 0.85 GHz, plus an oxide C and substrate R to VSS
* at each end. Values:
*   Q          10 at 0.85 GHz for a whole winding, R = 2*pi*0.85G*L/10
*   oxide C    6 fF per nH of winding, spread over its ends and centre tap
*   substrate  600 ohm behind each end's oxide C
*   coupling   k = 0.75 between the two windings of a transformer
*
* A centre-tapped winding is two halves coupled to each other by khalf = 0.5,
* as in a drawn symmetric spiral whose turns interleave. The whole winding
* (end to end) is then 2*lh*(1 + khalf), and the common mode from the centre
* tap sees only lh*(1 - khalf) per side. Each half couples to the other
* winding by k*sqrt((1 + khalf)/2), about 0.65, so that the whole winding sees k.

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

* centre-tapped inductor of l end to end, halves coupled
.subckt ind_ct a b ct vss l=50n khalf=0.5
.param lh={l/(2*(1+khalf))}
.param rh={2*3.14159265*0.85e9*l/10/2}
.param cox={6e-6*l}
lwa a mida {lh}
rwa mida ct {rh}
lwb ct midb {lh}
rwb midb b {rh}
kab lwa lwb {khalf}
cox1 a sub1 {cox/4}
rsub1 sub1 vss 600
cox2 b sub2 {cox/4}
rsub2 sub2 vss 600
cox3 ct sub3 {cox/2}
rsub3 sub3 vss 300
.ends ind_ct

* transformer: centre-tapped winding a-ct-b (lct end to end), plain winding c-d (lw)
.subckt xfmr_ct a b ct c d vss lct=10n lw=2.5n k=0.75 khalf=0.5
.param lh={lct/(2*(1+khalf))}
.param rh={2*3.14159265*0.85e9*lct/10/2}
.param rw={2*3.14159265*0.85e9*lw/10}
.param kx={k*sqrt((1+khalf)/2)}
.param coxct={6e-6*lct}
.param coxw={6e-6*lw}
lha a mida {lh}
rha mida ct {rh}
lhb ct midb {lh}
rhb midb b {rh}
lpw c midw {lw}
rpw midw d {rw}
kab lha lhb {khalf}
kaw lha lpw {kx}
kbw lhb lpw {kx}
cox1 a sub1 {coxct/4}
rsub1 sub1 vss 600
cox2 b sub2 {coxct/4}
rsub2 sub2 vss 600
cox5 ct sub5 {coxct/2}
rsub5 sub5 vss 300
cox3 c sub3 {coxw/2}
rsub3 sub3 vss 600
cox4 d sub4 {coxw/2}
rsub4 sub4 vss 600
.ends xfmr_ct
