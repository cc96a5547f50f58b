* Input balun, 50 ohm single-ended to 200 ohm differential
.subckt balun_in IN GND CT OUTP OUTN VSS

* transformer
* 12 nH primary and 22 nH secondary give the 50 to 200 ohm step with k = 0.75
xt OUTP OUTN CT primary GND VSS xfmr_ct lct=22n lw=12n k=0.75

* primary tuning
* 5 pF series cancels the leakage inductance and keeps RFIN DC isolated
xcs IN primary cap_cmim w=57.7u l=57.7u
* 1 pF shunt trims S11 across the band
xcp IN GND cap_cmim w=25.8u l=25.8u

* secondary tuning
* 1.2 pF across the gates tunes the secondary a little below the tank, to offset its low-band droop
xcg OUTP OUTN cap_cmim w=28u l=28u

* wire loads
xcw1 IN VSS cparasitic c=20f
xcw2 OUTP VSS cparasitic c=20f
xcw3 OUTN VSS cparasitic c=20f
.ends balun_in
