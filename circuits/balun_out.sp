* Output balun, 200 ohm differential drains to 50 ohm
.subckt balun_out INP INN CT OUT GND VSS

* 27.1 nH primary, 8.4 nH secondary: 4:1 step, lowest loss for a flat 200 ohm
xt1 INP INN CT OUT GND VSS xfmr_ct lct=27.1n lw=8.4n k=0.75

* primary tuning
* Each drain gets its own cap to VSS rather than one cap across the pair.
* The half windings leave the even-harmonic common mode near 0.5 kohm at
* 1.7 GHz, and these caps pull it down so the drain stays out of the knee.
* 1.34 pF with the cell's 0.46 pF tunes each side to 0.85 GHz
xcpp INP VSS cap_cmim w=29.8u l=29.8u
* 1.34 pF with the cell's 0.46 pF tunes each side to 0.85 GHz
xcpn INN VSS cap_cmim w=29.8u l=29.8u

* secondary tuning
* 2.68 pF flattens the load across 755 to 928 MHz
xcs OUT GND cap_cmim w=42.2u l=42.2u

* wire loads
xcw1 OUT VSS cparasitic c=20f
.ends balun_out
