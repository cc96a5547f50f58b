* Pre-driver swing onto the power cell gates at 755 MHz
.include circuits/balun_in.sp
.include circuits/predriver.sp
.param amp=0.1

* supply and bias
vdd vdd 0 {vdd}
ibpd 0 ibpd {ibpd}
ibcas vdd ibcas 10u

* 50 ohm source
vs src 0 dc 0 sin(0 {amp} 755e6)
rs src rfin 50

xbal rfin 0 ct gp gn 0 balun_in
xpd gp gn outp outn ct vdd 0 ibpd ibcas predriver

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

* Each level runs 60 ns (6 bias time constants) and is measured over its
* last 4 periods. The channel current stands in for the drain current.
.control
let t1 = 60e-9
let t0 = t1 - 4/755e6
foreach a 0.05 0.2 0.3 0.4 0.5 0.6 0.7
  alterparam amp = $a
  reset
  save v(outp) v(outn) v(xpd.tankp) v(xpd.tankn) v(rfin) @n.xpd.xm1.nsg13_hv_nmos[ids] @n.xpd.xm2.nsg13_hv_nmos[ids]
  tran 10p 60n 0 10p
  let id1 = @n.xpd.xm1.nsg13_hv_nmos[ids]
  let id2 = @n.xpd.xm2.nsg13_hv_nmos[ids]
  let w = 2*pi*755e6
  let i1c = id1*cos(w*time)
  let i1s = id1*sin(w*time)
  let vgc = v(outp)*cos(w*time)
  let vgs = v(outp)*sin(w*time)
  meas tran i1c_int integ i1c from=$&t0 to=$&t1
  meas tran i1s_int integ i1s from=$&t0 to=$&t1
  meas tran i1_avg avg id1 from=$&t0 to=$&t1
  meas tran vgc_int integ vgc from=$&t0 to=$&t1
  meas tran vgs_int integ vgs from=$&t0 to=$&t1
  meas tran i1_min min id1 from=$&t0 to=$&t1
  meas tran i2_min min id2 from=$&t0 to=$&t1
  meas tran g_max max v(outp) from=$&t0 to=$&t1
  meas tran g_min min v(outp) from=$&t0 to=$&t1
  let pin_dbm = 10*log10($a*$a/(8*50)/1e-3)
  let i1_fund = 2/(t1-t0)*sqrt(i1c_int^2 + i1s_int^2)
  let cs_gate_fund_v = 2/(t1-t0)*sqrt(vgc_int^2 + vgs_int^2)
  let cs_gate_pk_v = (g_max - g_min)/2
  let pd_bias_ma = 1000*i1_avg
  let pd_fund_ma = 1000*i1_fund
  let pd_fund_ratio = i1_fund/i1_avg
  let pd_imin_ma = 1000*min(i1_min, i2_min)
  echo "level amp=$a pin_dbm = $&pin_dbm cs_gate_pk_v = $&cs_gate_pk_v cs_gate_fund_v = $&cs_gate_fund_v pd_bias_ma = $&pd_bias_ma pd_fund_ma = $&pd_fund_ma pd_fund_ratio = $&pd_fund_ratio pd_imin_ma = $&pd_imin_ma"
end
.endc
