* Gate drive, drain load and measurement shared by the power_cell_cin decks

* supplies and bias
vsupply vdd 0 {vdd}
ibias vdd ibcs 140u
vbias1 cg1 0 {vdd-0.6}
vbias2 cg2 0 {vdd-0.9}
rcg1 cg1 vcg1 1k
ccg1 vcg1 0 10p
rcg2 cg2 vcg2 1k
ccg2 vcg2 0 10p

* drive levels
* Peak source amplitude per side, 26 periods a level after 17 idle periods.
* Each step falls on a zero crossing of the carrier.
vlevel level 0 pwl(
+ 0 0 2.000000e-08 0 2.000100e-08 0.05 5.058824e-08 0.05 5.058924e-08 0.1
+ 8.117647e-08 0.1 8.117747e-08 0.2 1.117647e-07 0.2 1.117657e-07 0.3
+ 1.423529e-07 0.3 1.423539e-07 0.4 1.729412e-07 0.4 1.729422e-07 0.5
+ 2.035294e-07 0.5 2.035304e-07 0.6 2.341176e-07 0.6 2.341186e-07 0.65
+ 2.647059e-07 0.65 2.647069e-07 0.7 2.952941e-07 0.7 2.952951e-07 0.75
+ 3.258824e-07 0.75 3.258834e-07 0.8 3.564706e-07 0.8 3.564716e-07 0.85
+ 3.870588e-07 0.85 3.870598e-07 0.9 4.176471e-07 0.9 4.176481e-07 0.95
+ 4.482353e-07 0.95 4.482363e-07 1.0 4.788235e-07 1.0)
bsrcp srcp 0 v = v(level)*sin(2*pi*0.85e9*time)
bsrcn srcn 0 v = -v(level)*sin(2*pi*0.85e9*time)

* 6.1 pF coupling caps of the pre-driver
xccp srcp capp cap_cmim w=64u l=64u
xccn srcn capn cap_cmim w=64u l=64u

* The 0 V sources read the whole current into each gate node, which takes in
* the 3 kohm feed and anything else hung on the gate.
vgatep capp inp 0
vgaten capn inn 0

* cell and load
xpc inp inn outp outn vcg1 vcg2 ibcs icomp 0 power_cell
xbo outp outn vdd rfout 0 0 balun_out
rload rfout 0 50

* Extra gate caps can throw the operating point off, so it starts near the replica.
.nodeset v(ibcs)=0.87 v(inp)=0.87 v(inn)=0.87

.control
* A deck may name one more node to follow, with set probe = NODE in a
* control block ahead of this one.
set waves = ( v(inp) v(inn) i(vgatep) i(vgaten) i(vsupply) )
if $?probe
  set waves = ( $waves v($probe) )
end
save $waves
op
let gate_op_v = v(inp)
let idle_op_ma = -1000*i(vsupply)
if (gate_op_v > 0.5) & (gate_op_v < 1.2) & (idle_op_ma > 10)
  echo "idle gate_op_v = $&gate_op_v idle_op_ma = $&idle_op_ma"
else
  echo "error: operating point gave gate_op_v = $&gate_op_v idle_op_ma = $&idle_op_ma"
end

tran 24.5098ps 478.8235ns 0 24.5098ps
linearize $waves

* fundamental by I/Q over whole periods
* The grid holds 48 points a period from t = 0, so each window is an exact
* number of periods and the plain mean is the integral.
let w = 2*pi*0.85e9
let vdiff = v(inp) - v(inn)
let idiff = i(vgatep) - i(vgaten)
let vdc = vdiff*cos(w*time)
let vds = vdiff*sin(w*time)
let idc = idiff*cos(w*time)
let ids = idiff*sin(w*time)
let vmean = (v(inp) + v(inn))/2
let isupply = -1000*i(vsupply)

* per level, last 8 periods
* The 8 periods before them give settle_ff, the drift of cin_ff. With a probe,
* probe_v is that node's mean over the same window.
compose source values 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
let cin_min = 1e6
let cin_max = 0
let cin_dev = 0
let j = 0
while j < length(source)
  let k1 = 48*(17 + 26*(j + 1)) - 1
  let k0 = k1 - 383
  let vc = 2*mean(vdc[k0,k1])
  let vs = 2*mean(vds[k0,k1])
  let ic = 2*mean(idc[k0,k1])
  let is = 2*mean(ids[k0,k1])
  let vsq = vc*vc + vs*vs
  let source_v = source[j]
  let gate_v = sqrt(vsq)/2
  let gate_wave = v(inp)[k0,k1]
  let gate_pk_v = (vecmax(gate_wave) - vecmin(gate_wave))/2
  let gate_dc_v = mean(vmean[k0,k1])
  let cin_ff = 1e15*(ic*vs - is*vc)/vsq/w
  let gin_ms = 1000*(ic*vc + is*vs)/vsq
  let cell_ma = mean(isupply[k0,k1])
  if $?probe
    let probe_wave = v($probe)[k0,k1]
    let probe_v = mean(probe_wave)
  end
  let k0 = k0 - 384
  let k1 = k1 - 384
  let vc = 2*mean(vdc[k0,k1])
  let vs = 2*mean(vds[k0,k1])
  let ic = 2*mean(idc[k0,k1])
  let is = 2*mean(ids[k0,k1])
  let settle_ff = cin_ff - 1e15*(ic*vs - is*vc)/(vc*vc + vs*vs)/w
  if (cin_ff > 0) & (cin_ff < 5000) & (gate_v > 0) & (gate_v < 2)
    if $?probe
      echo "gate source_v = $&source_v gate_v = $&gate_v gate_pk_v = $&gate_pk_v cin_ff = $&cin_ff gin_ms = $&gin_ms gate_dc_v = $&gate_dc_v cell_ma = $&cell_ma settle_ff = $&settle_ff probe_v = $&probe_v"
    else
      echo "gate source_v = $&source_v gate_v = $&gate_v gate_pk_v = $&gate_pk_v cin_ff = $&cin_ff gin_ms = $&gin_ms gate_dc_v = $&gate_dc_v cell_ma = $&cell_ma settle_ff = $&settle_ff"
    end
  else
    echo "error: level $&source_v gave gate_v = $&gate_v cin_ff = $&cin_ff"
  end
  if j = 0
    let cin_first = cin_ff
  end
  if gate_v <= 0.7
    if abs(cin_ff - cin_first) > cin_dev
      let cin_dev = abs(cin_ff - cin_first)
    end
    if cin_ff < cin_min
      let cin_min = cin_ff
    end
    if cin_ff > cin_max
      let cin_max = cin_ff
    end
  end
  let j = j + 1
end

* spread up to the P1dB swing of 0.69 V, and the largest change from the first level
let cin_span_ff = cin_max - cin_min
if cin_span_ff >= 0
  echo "summary cin_first_ff = $&cin_first cin_min_ff = $&cin_min cin_max_ff = $&cin_max cin_span_ff = $&cin_span_ff cin_dev_ff = $&cin_dev"
else
  echo "error: no level at or under 0.7 V"
end
.endc
