power_cell small-signal gain from CS gate to drain at 0.85 GHz into balun_out
.include circuits/power_cell.sp
.include circuits/balun_out.sp

* supplies and bias
* VCG1 and VCG2 sit at the split levels that cg_bias makes at tt.
vsupply vdd 0 {vdd}
ibias vdd ibcs 140u
icompsrc vdd icomp 10u
vbias1 cg1 0 {vdd-0.56}
vbias2 cg2 0 {vdd-0.86}
rcg1 cg1 vcg1 1k
ccg1 vcg1 0 10p
rcg2 cg2 vcg2 1k
ccg2 vcg2 0 10p
* Cold, the operating point starts with a singular matrix at ICOMP, whose
* diode stack is off at zero, so both bias nodes start near their levels.
.nodeset v(ibcs)=0.9 v(icomp)=1.4

* differential source
* 290 ohm a side stands in for the de-Q'd pre-driver tank at resonance, and
* the 6.1 pF caps are the pre-driver's coupling caps.
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
rsrcp srcp tankp 290
rsrcn srcn tankn 290
xccp tankp inp cap_cmim w=64u l=64u
xccn tankn inn cap_cmim w=64u l=64u

xpc inp inn outp outn vcg1 vcg2 ibcs icomp 0 power_cell

* output balun into 50 ohm, drain current sensed at the centre tap
vct vdd ct 0
xbo outp outn ct rfout 0 0 balun_out
rload rfout 0 50

.options method=gear reltol=1e-4
.control
save v(inp) v(inn) v(outp) v(outn) v(ibcs) v(icomp) i(vct)

* operating point
op
print v(inp) v(inn) v(outp) v(ibcs) v(icomp) i(vct)

ac lin 1 850e6 850e6
let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_db = $&gain_db"

* The idle current is read at the end of an undriven transient, since a failed
* operating point can silently turn into a transient one.
tran 1n 100n
let last = length(i(vct)) - 1
let idle_ma = 500*i(vct)[last]
echo "idle_ma = $&idle_ma"
.endc
.end
