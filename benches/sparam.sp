PA driver sparam bench: S-parameters from 0.1 to 6 GHz, CG biases split and tied
.include circuits/pa_driver.sp
.include benches/board.inc
.include benches/nodeset.inc

* supplies and controls
vsup_vdd vdd_src 0 {vdd}
vsup_vddpa vddpa_src 0 {vdd}
ven en_src 0 {vdd}
vtie tie_src 0 0

* RF ports
vport1 rfin_pad 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout_pad 0 dc 0 ac 0 portnum 2 z0 50

* common-mode impedance probes, off until used
iprobe_ct 0 vddpa_pad dc 0 ac 0
iprobe_cg1 0 xdut.vcg1 dc 0 ac 0
iprobe_cg2 0 xdut.vcg2 dc 0 ac 0

* CG gate node impedance probes, off until used
iprobe_cg1p 0 xdut.xpc.cg1p dc 0 ac 0
iprobe_cg1n 0 xdut.xpc.cg1n dc 0 ac 0
iprobe_cg2p 0 xdut.xpc.cg2p dc 0 ac 0
iprobe_cg2n 0 xdut.xpc.cg2n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* split
op
print i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs) v(xdut.vcg1) v(xdut.vcg2)
+ v(xdut.xpc.cg1p) v(xdut.xpc.cg1n) v(xdut.xpc.cg2p) v(xdut.xpc.cg2n) > op_split.txt
sp lin 5901 0.1e9 6e9
wrdata sp_split.txt S_1_1 S_1_2 S_2_1 S_2_2
ac lin 174 755e6 928e6
wrdata stages_split.txt v(rfin_pad) v(xdut.pdgp) v(xdut.pdgn) v(xdut.xpd.tankp) v(xdut.xpd.tankn)
+ v(xdut.pcgp) v(xdut.pcgn) v(xdut.drp) v(xdut.drn) v(rfout_pad)

* common-mode impedance, one probe at a time with the RF ports terminated
alter vport1 ac=0
alter iprobe_ct ac=1
ac lin 291 0.1e9 3e9
wrdata zcm_ct.txt v(vddpa_pad)
alter iprobe_ct ac=0
alter iprobe_cg1 ac=1
ac lin 291 0.1e9 3e9
wrdata zcm_cg1.txt v(xdut.vcg1)
alter iprobe_cg1 ac=0
alter iprobe_cg2 ac=1
ac lin 291 0.1e9 3e9
wrdata zcm_cg2.txt v(xdut.vcg2)
alter iprobe_cg2 ac=0

* gate node impedance, the same way
foreach node cg1p cg1n cg2p cg2n
  alter iprobe_{$node} ac=1
  ac lin 1181 0.1e9 6e9
  wrdata zgate_split_{$node}.txt v(xdut.xpc.{$node})
  alter iprobe_{$node} ac=0
end
alter vport1 ac=1

* tied
alter vtie dc=$&vdd_tie
op
print i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs) v(xdut.vcg1) v(xdut.vcg2)
+ v(xdut.xpc.cg1p) v(xdut.xpc.cg1n) v(xdut.xpc.cg2p) v(xdut.xpc.cg2n) > op_tied.txt
sp lin 5901 0.1e9 6e9
wrdata sp_tied.txt S_1_1 S_1_2 S_2_1 S_2_2

* gate node impedance, tied
alter vport1 ac=0
foreach node cg1p cg1n cg2p cg2n
  alter iprobe_{$node} ac=1
  ac lin 1181 0.1e9 6e9
  wrdata zgate_tied_{$node}.txt v(xdut.xpc.{$node})
  alter iprobe_{$node} ac=0
end
.endc
.csparam vdd_tie={vdd}
.end
