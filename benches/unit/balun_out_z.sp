balun_out differential load at the power cell drains
.include circuits/power_cell.sp
.include circuits/balun_out.sp

* supplies and bias
vsupply vdd 0 {vdd}
ibias vdd ibcs 140u
icompsrc vdd icomp 10u
vbias1 cg1 0 {vdd-0.6}
vbias2 cg2 0 {vdd-0.9}
rcg1 cg1 vcg1 1k
ccg1 vcg1 0 10p
rcg2 cg2 vcg2 1k
ccg2 vcg2 0 10p

* biased power cell, gates held by the coupling caps
ccp inp 0 6p
ccn inn 0 6p
xpc inp inn outp outn vcg1 vcg2 ibcs icomp 0 power_cell

* balun into 50 ohm, sensed at its inputs
vsp outp bp 0
vsn outn bn 0
xbo bp bn vdd rfout 0 0 balun_out
rload rfout 0 50

* test currents, differential then common mode
itest outn outp dc 0 ac 1
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0

.options method=gear reltol=1e-4
.control
op
let idle_ma = -1000*i(vsupply)
print idle_ma v(outp) v(xpc.csdp) v(inp) v(vcg1) v(vcg2)
ac lin 24 755e6 928e6
let zd = v(outp)-v(outn)
let zre = real(zd)
let zim = imag(zd)
let zmag = abs(zd)
let pin = 0.5*real(zd*conj(i(vsp)))
let pout = 0.5*abs(v(rfout))^2/50
let loss_db = -10*log10(pout/pin)
print zmag loss_db
meas ac z755_re find zre at=755e6
meas ac z755_im find zim at=755e6
meas ac z755_mag find zmag at=755e6
meas ac z850_re find zre at=850e6
meas ac z850_im find zim at=850e6
meas ac z850_mag find zmag at=850e6
meas ac z928_re find zre at=927.99e6
meas ac z928_im find zim at=927.99e6
meas ac z928_mag find zmag at=927.99e6
meas ac loss850_db find loss_db at=850e6
meas ac zmag_max max zmag
meas ac zmag_min min zmag
let flat_db = 20*log10(zmag_max/zmag_min)
print flat_db

* even-harmonic common mode, per side
alter @itest[acmag]=0
alter @icmp[acmag]=1
alter @icmn[acmag]=1
ac lin 3 1.51e9 1.856e9
let zcm = v(outp)
print real(zcm) imag(zcm) abs(zcm)
.endc
.end
