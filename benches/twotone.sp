PA driver two-tone bench: two tones about 850 MHz, 2 MHz apart unless make twotone sets another spacing, CG biases split
.include circuits/pa_driver.sp
.include benches/board.inc
.include benches/nodeset.inc
.include benches/twotone_tone.inc

* tone spacing; make twotone TWOTONE_SPACING=10e6 rewrites it in its copy
.param tone_spacing=2e6
.csparam spacing_hz={tone_spacing}

* open-circuit peak of each tone from its available power into 50 ohm
.param tone_amp={sqrt(0.4*pwr(10, tone_dbm/10))}

* supplies and controls
vsup_vdd vdd_src 0 {vdd}
vsup_vddpa vddpa_src 0 {vdd}
ven en_src 0 {vdd}
vtie tie_src 0 0

* Tones idle for 150 ns, then rise on a 50 ns raised cosine, so that the switch-on
* leaves no step for the record. 250 ns of settling precede the recorded 1 us, which
* is one period of the two-tone envelope and holds whole periods of every tone and product.
bamp ampctl 0 v={tone_amp}*(time < 150n ? 0 : time < 200n ? 0.5 - 0.5*cos(3.14159265358979*(time - 150n)/50n) : 1)

* RF source and load
brf rf_src 0 v=v(ampctl)*(sin(2*3.14159265358979*(850e6-tone_spacing/2)*time)
+ + sin(2*3.14159265358979*(850e6+tone_spacing/2)*time))
rsrc rf_src rfin_pad 50
rload rfout_pad 0 50

* The step is 8 ps, because at 25 ps the third-order products come out about
* 8 dB low while the tones agree. 8 and 4 ps agree within 0.05 dB.
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ampctl) v(rfout_pad) i(vsup_vdd) i(vsup_vddpa) v(vss_pad) v(xdut.xbias.rs)
+ v(xdut.pcgp) v(xdut.pcgn) v(xdut.drp) v(xdut.drn)
tran 8p 1450n 0 8p
echo "spacing_hz = $&spacing_hz" > spacing.txt
wrdata twotone.txt v(ampctl) v(rfout_pad) i(vsup_vdd) i(vsup_vddpa) v(vss_pad) v(xdut.xbias.rs)
+ v(xdut.pcgp) v(xdut.pcgn) v(xdut.drp) v(xdut.drn)
.endc
.end
