* AC of balun_in and predriver into the power cell gates
.include circuits/balun_in.sp
.include circuits/predriver.sp

* supply and bias
vdd vdd 0 {vdd}
ibpd 0 ibpd {ibpd}
ibcas vdd ibcas 10u

* 50 ohm port
vs src 0 dc 0 ac 1
rs src rfin 50

xbal rfin 0 ct gp gn 0 balun_in
* sense the gate current for the balun loss
vip gp gpi 0
vin gn gni 0
xpd gpi gni outp outn ct vdd 0 ibpd ibcas predriver

* power cell as the load, with its own bias and output balun
.include circuits/power_cell.sp
.include circuits/balun_out.sp
* on a supply of its own, so that i(vdd) stays the pre-driver's
vddpc vddpc 0 {vdd}
ibcs vddpc bcs 140u
icomp vddpc comp 10u
vcg1 vcg1 0 {vdd-0.6}
vcg2 vcg2 0 {vdd-0.9}
xpc outp outn dp dn vcg1 vcg2 bcs comp 0 power_cell
xbo dp dn vddpc rfout 0 0 balun_out
rload rfout 0 50

.control
op
let pd_supply_ma = -1000*i(vdd)
echo "pd_supply_ma = $&pd_supply_ma"
echo "ct_v = $&v(ct)"
echo "gate_v = $&v(gp)"
echo "tank_v = $&v(xpd.tankp)"
echo "cs_gate_v = $&v(outp)"

ac lin 501 0.6e9 1.1e9
let gate = v(gp,gn)
let tank = v(xpd.tankp,xpd.tankn)
let load = v(outp,outn)
let pd_db = db(tank/gate)
let cpl_db = db(load/tank)
let total_db = vdb(outp,outn)
let s11_db = db(2*v(rfin)-1)
let pgate = 0.5*(real(v(gp))*real(i(vip))+imag(v(gp))*imag(i(vip))+real(v(gn))*real(i(vin))+imag(v(gn))*imag(i(vin)))
let balun_db = 10*log10(pgate*8*50)
let slope = deriv(mag(tank/gate))
meas ac tank_f0_hz when slope=0
meas ac pd_gain_755_db find pd_db at=755e6
meas ac pd_gain_850_db find pd_db at=850e6
meas ac pd_gain_928_db find pd_db at=928e6
meas ac cpl_gain_755_db find cpl_db at=755e6
meas ac cpl_gain_850_db find cpl_db at=850e6
meas ac cpl_gain_928_db find cpl_db at=928e6
meas ac total_gain_755_db find total_db at=755e6
meas ac total_gain_850_db find total_db at=850e6
meas ac total_gain_928_db find total_db at=928e6
meas ac s11_755_db find s11_db at=755e6
meas ac s11_850_db find s11_db at=850e6
meas ac s11_928_db find s11_db at=928e6
meas ac s11_max_db max s11_db from=755e6 to=928e6
meas ac balun_850_db find balun_db at=850e6
.endc
