PA driver model bench: stepped CW at 0.85 GHz, CG biases split, for the envelope model
* benches/model.py puts the corner's header, the cells and the pa_driver wiring above these lines
.include benches/board.inc
.include benches/nodeset.inc
.include benches/model_levels.inc

.param freq=850e6

* supplies and controls
vsup_vdd vdd_src 0 {vdd}
vsup_vddpa vddpa_src 0 {vdd}
ven en_src 0 {vdd}
vtie tie_src 0 0

* RF source and load
brf rf_src 0 v=v(ampctl)*sin(2*3.14159265358979*freq*time)
rsrc rf_src rfin_pad 50
rload rfout_pad 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ampctl) v(rfout_pad) i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs) v(xdut.pcgp)
* An 8 ps ceiling: at 25 ps the phase at low drive is off by about 3 degrees and
* the IM3 of a two-tone run by 8 dB. 4 ps moves neither.
tran 8p $&sweep_end 0 8p
wrdata model.txt v(ampctl) v(rfout_pad) i(vsup_vdd) i(vsup_vddpa) v(xdut.xbias.rs) v(xdut.pcgp)
.endc
.end
